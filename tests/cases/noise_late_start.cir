* noise measure: the sweep starts at 100 kHz, inside the RC of 1 us, so no figure
vin in 0 dc 0 ac 1
r1 in stored 1meg
c1 stored 0 1p
.control
set num_threads=1
noise v(stored) vin dec 20 100k 100g
set noise_gm = 50e-6
set noise_span = 5e-6
set noise_lag = 0.5e-6
set noise_label = slow
.include ROOT/benches/noise_sample.ctl
quit
.endc
.end
