* loop probe: no probe resistor between driver and load, which the probe must refuse
* A gain stage of 1000 with three poles drives the load through 10 kOhm and the probe resistor, and
* the load (10 kOhm with 10 pF) feeds the gain stage back, inverted. The break is the bench's own.
e1 n1 0 load 0 -1000
r1 n1 p1 1k
c1 p1 0 159.155n
e2 q1 0 p1 0 1
r2 q1 p2 1k
c2 p2 0 159.155p
e3 q2 0 p2 0 1
r3 q2 p3 1k
c3 p3 0 15.9155p
e4 q3 0 p3 0 1
rsource q3 amp 10k
* no probe resistor here
rload load 0 10k
cload load 0 10p
.include ROOT/build/tests/loops/probe_break.cir
.control
set probe_nominal = 2000
set loop = probe
op
.include ROOT/benches/loop_probe.ctl
if probe_ok = 1
  .include ROOT/benches/loop_margin.ctl
end
quit
.endc
.end
