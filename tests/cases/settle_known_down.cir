* settle measure: error 0.4 % down and 0.1 % up, margins 8 ns and 3 ns, dump offsets 20 mV and 30 mV, non-overlap 2.5, 5.5, 3.5 and 2 ns
vsupply vdd 0 1.2
* Phases: PH1 rises at 4.5 us (down step) and 9 us (up step) and ends at 7.5, 8.5, 12 and 13 us,
* PH2 falls at 3.5 us and 9 us
vph1 ph1 0 pwl(0 0 4.5u 0 4.501u 1.2 7.5u 1.2 7.501u 0 8u 0 8.001u 1.2 8.5u 1.2 8.501u 0
+ 9u 0 9.001u 1.2 12u 1.2 12.001u 0 12.5u 0 12.501u 1.2 13u 1.2 13.001u 0)
vph2 ph2 0 pwl(0 1.2 3.5u 1.2 3.501u 0 8.5u 0 8.501u 1.2 8.99u 1.2 8.991u 0)
vph1d ph1d 0 pwl(0 0 3.515u 0 3.5151u 1.2 4.0u 1.2 4.0001u 0 9.014u 0 9.0141u 1.2 12.01u 1.2 12.0101u 0)
vd d 0 pwl(0 0 3.505u 0 3.5051u 1.2 9.009u 1.2 9.0091u 0)
vdb db 0 pwl(0 1.2 3.507u 1.2 3.5071u 0 9.011u 0 9.0111u 1.2)
xint1 probe_first
xint2 probe_second
.subckt probe_first
vsa sample_a 0 pwl(0 0 4.5u 0 4.501u 1.2 7.5u 1.2 7.501u 0 7.9555u 0 7.9565u 1.2)
vsb sample_b 0 pwl(0 0 7.5025u 0 7.5035u 1.2 7.95u 1.2 7.951u 0)
vgate gate_a 0 pwl(0 0.5 4.5u 0.5 4.95u 0.4004 5.5u 0.4 8.9u 0.4 9u 0.4 9.45u 0.44995 10u 0.45 13u 0.45)
vnode node 0 0.5
vdump dump 0 pwl(0 0.5 7.2u 0.5 7.201u 0.51 7.8u 0.51 7.801u 0.5 8.2u 0.5 8.201u 0.48 8.8u 0.48 8.801u 0.5 11.7u 0.5 11.701u 0.505 12.3u 0.505 12.301u 0.5 12.7u 0.5 12.701u 0.515 13.3u 0.515 13.301u 0.5 13.5u 0.5)
.ends
.subckt probe_second
vsa sample_a 0 pwl(0 0 4.5u 0 4.501u 1.2 7.5u 1.2 7.501u 0 7.952u 0 7.953u 1.2)
vsb sample_b 0 pwl(0 0 7.5035u 0 7.5045u 1.2 7.95u 1.2 7.951u 0)
vnode node 0 0.4
vdump dump 0 pwl(0 0.4 7.2u 0.4 7.201u 0.43 7.8u 0.43 7.801u 0.4 8.2u 0.4 8.201u 0.404 8.8u 0.404 8.801u 0.4 11.7u 0.4 11.701u 0.392 12.3u 0.392 12.301u 0.4 12.7u 0.4 12.701u 0.412 13.3u 0.412 13.301u 0.4 13.5u 0.4)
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
