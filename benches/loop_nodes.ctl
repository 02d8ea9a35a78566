* Measure one loop by current injection at two of its nodes
* The loop named by the variable loop runs from node loop_<loop>_a to node loop_<loop>_b and back,
* with no element between them where it could be broken. inode_<loop>_a and inode_<loop>_b inject
* into each node in turn, and the return ratio -Zab Zba/(Zaa Zbb) is the loop gain with the path
* from b to a broken and b loaded as before. Both sources have dc 0 and ac 0 until this measures
* them.
alter inode_{$loop}_a acmag = 1
ac dec 20 1 10g
set node_plot = "$curplot"
alter inode_{$loop}_a acmag = 0
alter inode_{$loop}_b acmag = 1
ac dec 20 1 10g
alter inode_{$loop}_b acmag = 0
let loop_forward = {$node_plot}.v(loop_{$loop}_b)/{$node_plot}.v(loop_{$loop}_a)
let loop_back = v(loop_{$loop}_a)/v(loop_{$loop}_b)
let loop_gain = -loop_forward*loop_back
.include loop_figures.ctl
