* noise measure: a span of 0, so no figure
vin in 0 dc 0 ac 1
r1 in stored 1meg
c1 stored 0 1p
.control
set num_threads=1
noise v(stored) vin dec 20 1 100g
set noise_gm = 50e-6
set noise_span = 0
set noise_lag = 0.5e-6
set noise_label = slow
.include ROOT/benches/noise_sample.ctl
quit
.endc
.end
