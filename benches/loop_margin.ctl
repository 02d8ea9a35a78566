* Measure one loop by double injection
* The loop named by the variable loop is broken by vinj_<loop> (positive node on the loop input,
* the load side x, negative node on the driving side y) and fed by iinj_<loop> into x. Both sources
* have dc 0 and ac 0 until this measures them.
alter vinj_{$loop} acmag = 1
ac dec 20 1 10g
set voltage_plot = "$curplot"
alter vinj_{$loop} acmag = 0
alter iinj_{$loop} acmag = 1
ac dec 20 1 10g
alter iinj_{$loop} acmag = 0
let tv = -{$voltage_plot}.v(loop_{$loop}_y)/{$voltage_plot}.v(loop_{$loop}_x)
* Keep Ti = a/b as a fraction, since b is zero for an ideal driver
let loop_a = i(vinj_{$loop})
let loop_b = 1 - loop_a
let loop_gain = (tv*loop_a - loop_b)/(tv*loop_b + loop_a + 2*loop_b)
.include loop_figures.ctl
