* settle measure: error 0.1 % down and 0.4 % up, margins 2 ns and 6 ns, dump offsets 40 mV and 25 mV, non-overlap 1.5, 4, 3 and 2.5 ns
vsupply vdd 0 1.2
* Phases: PH1 rises at 4.5 us (down step) and 9 us (up step) and ends at 7.5, 8.5, 12 and 13 us,
* PH2 falls at 3.5 us and 9 us
vph1 ph1 0 pwl(0 0 4.5u 0 4.501u 1.2 7.5u 1.2 7.501u 0 8u 0 8.001u 1.2 8.5u 1.2 8.501u 0
+ 9u 0 9.001u 1.2 12u 1.2 12.001u 0 12.5u 0 12.501u 1.2 13u 1.2 13.001u 0)
vph2 ph2 0 pwl(0 1.2 3.5u 1.2 3.501u 0 8.5u 0 8.501u 1.2 8.99u 1.2 8.991u 0)
vph1d ph1d 0 pwl(0 0 3.508u 0 3.5081u 1.2 4.0u 1.2 4.0001u 0 9.013u 0 9.0131u 1.2 12.01u 1.2 12.0101u 0)
vd d 0 pwl(0 0 3.505u 0 3.5051u 1.2 9.005u 1.2 9.0051u 0)
vdb db 0 pwl(0 1.2 3.506u 1.2 3.5061u 0 9.007u 0 9.0071u 1.2)
xint1 probe_first
xint2 probe_second
.subckt probe_first
vsa sample_a 0 pwl(0 0 4.5u 0 4.501u 1.2 7.5u 1.2 7.501u 0 7.954u 0 7.955u 1.2)
vsb sample_b 0 pwl(0 0 7.5015u 0 7.5025u 1.2 7.95u 1.2 7.951u 0)
vgate gate_a 0 pwl(0 0.5 4.5u 0.5 4.95u 0.4001 5.5u 0.4 8.9u 0.4 9u 0.4 9.45u 0.4498 10u 0.45 13u 0.45)
vnode node 0 0.5
vdump dump 0 pwl(0 0.5 7.2u 0.5 7.201u 0.512 7.8u 0.512 7.801u 0.5 8.2u 0.5 8.201u 0.506 8.8u 0.506 8.801u 0.5 11.7u 0.5 11.701u 0.497 12.3u 0.497 12.301u 0.5 12.7u 0.5 12.701u 0.46 13.3u 0.46 13.301u 0.5 13.5u 0.5)
.ends
.subckt probe_second
vsa sample_a 0 pwl(0 0 4.5u 0 4.501u 1.2 7.5u 1.2 7.501u 0 7.9525u 0 7.9535u 1.2)
vsb sample_b 0 pwl(0 0 7.503u 0 7.504u 1.2 7.95u 1.2 7.951u 0)
vnode node 0 0.4
vdump dump 0 pwl(0 0.4 7.2u 0.4 7.201u 0.391 7.8u 0.391 7.801u 0.4 8.2u 0.4 8.201u 0.402 8.8u 0.402 8.801u 0.4 11.7u 0.4 11.701u 0.425 12.3u 0.425 12.301u 0.4 12.7u 0.4 12.701u 0.411 13.3u 0.411 13.301u 0.4 13.5u 0.4)
.ends
.control
set num_threads=1
tran 10n 13.5u
let step_down_after = 4.3e-6
let step_up_after = 8.8e-6
let decide_rise_after = 3.2e-6
let decide_fall_after = 8.7e-6
.include ROOT/benches/settle_measure.ctl
quit
.endc
.end
