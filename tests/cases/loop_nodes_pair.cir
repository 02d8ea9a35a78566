* loop nodes: T(s) = 1000/((1 + s/w1)(1 + s/w2)) between two nodes with no element to break
* Node a holds 1 kOhm and a pole at 1 kHz, node b 1 kOhm and a pole at 1 MHz. The path from a to b
* inverts with 100 mS, the path back adds 10 mS, so T(0) = 0.1 x 0.01 x 1k x 1k = 1000.
ra loop_pair_a 0 1k
ca loop_pair_a 0 159.155n
rb loop_pair_b 0 1k
cb loop_pair_b 0 159.155p
gforward loop_pair_b 0 loop_pair_a 0 0.1
gback 0 loop_pair_a loop_pair_b 0 0.01
inode_pair_a 0 loop_pair_a dc 0 ac 0
inode_pair_b 0 loop_pair_b dc 0 ac 0
.control
set loop = pair
op
.include ROOT/benches/loop_nodes.ctl
quit
.endc
.end
