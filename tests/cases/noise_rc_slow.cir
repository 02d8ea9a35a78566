* noise measure: RC of 1 us against a lag of 0.5 us
* Unweighted, kT/C (64.37 uV at 27 C); weighted, kT/C (1 - exp(-0.5)), 40.38 uV.
* With gm 50 uS over a span of 5 uA, s = 10 V^-1 times the rms voltage.
* A noiseless resistor of 1 GOhm beside the capacitor leaves the answer within 0.1 %.
vin in 0 dc 0 ac 1
r1 in stored 1meg
c1 stored 0 1p
rhold stored 0 1g noisy=0
.control
set num_threads=1
noise v(stored) vin dec 20 1 100g
set noise_gm = 50e-6
set noise_span = 5e-6
set noise_lag = 0.5e-6
set noise_label = slow
.include ROOT/benches/noise_sample.ctl
quit
.endc
.end
