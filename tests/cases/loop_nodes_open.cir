* loop nodes: the path back from b to a is missing, so there is no loop and no margin to print
ra loop_open_a 0 1k
ca loop_open_a 0 159.155n
rb loop_open_b 0 1k
cb loop_open_b 0 159.155p
gforward loop_open_b 0 loop_open_a 0 0.1
inode_open_a 0 loop_open_a dc 0 ac 0
inode_open_b 0 loop_open_b dc 0 ac 0
.control
set loop = open
op
.include ROOT/benches/loop_nodes.ctl
quit
.endc
.end
