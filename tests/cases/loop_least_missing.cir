* loop least: three loops expected and two measured, which must print no least margins
* Loop first is 1000/((1 + s/w1)(1 + s/w2)(1 + s/w3)) with poles at 1 kHz, 300 kHz and 100 MHz, and
* loop second is 3/(1 + s/w0)^3 with w0 at 100 kHz, so first has the smaller phase margin and second
* the smaller gain margin. Both have ideal drivers and loads.
e1 a1 0 loop_first_x 0 -1000
ra1 a1 a2 1k
ca2 a2 0 159.155n
ea2 a3 0 a2 0 1
ra3 a3 a4 1k
ca4 a4 0 530.516p
ea4 a5 0 a4 0 1
ra5 a5 a6 1k
ca6 a6 0 1.59155p
ea6 loop_first_y 0 a6 0 1
vinj_first loop_first_x loop_first_y dc 0 ac 0
iinj_first 0 loop_first_x dc 0 ac 0
rload_first loop_first_x 0 1g
e2 b1 0 loop_second_x 0 -3
rb1 b1 b2 1k
cb2 b2 0 1.59155n
eb2 b3 0 b2 0 1
rb3 b3 b4 1k
cb4 b4 0 1.59155n
eb4 b5 0 b4 0 1
rb5 b5 b6 1k
cb6 b6 0 1.59155n
eb6 loop_second_y 0 b6 0 1
vinj_second loop_second_x loop_second_y dc 0 ac 0
iinj_second 0 loop_second_x dc 0 ac 0
rload_second loop_second_x 0 1g
.control
set pm_least = 1000
set gm_least = 1000
set loops_measured = 0
set loops_expected = 3
op
foreach loop first second
  .include ROOT/benches/loop_margin.ctl
  .include ROOT/benches/loop_least.ctl
end
quit
.endc
.end
