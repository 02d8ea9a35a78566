* loop nodes: T(s) = 100/(1 + s/w1)^3 with f1 = 100 kHz, the third pole inside the path back
* Every node holds 1 kOhm and 1.59155 nF. The path from a to b inverts with 1 mS, and the path
* back runs through node c with 1 mS and 100 mS, so T(0) = 1e-3 x 1e-3 x 0.1 x 1e9 = 100.
ra loop_three_a 0 1k
ca loop_three_a 0 1.59155n
rb loop_three_b 0 1k
cb loop_three_b 0 1.59155n
rc inner 0 1k
cc inner 0 1.59155n
gforward loop_three_b 0 loop_three_a 0 1m
gback1 0 inner loop_three_b 0 1m
gback2 0 loop_three_a inner 0 0.1
inode_three_a 0 loop_three_a dc 0 ac 0
inode_three_b 0 loop_three_b dc 0 ac 0
.control
set loop = three
op
.include ROOT/benches/loop_nodes.ctl
quit
.endc
.end
