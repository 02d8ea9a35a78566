* noise measure: RC of 10 ns, far faster than the lag, so both figures are kT/C (64.37 uV at 27 C)
* With gm 100 uS over a span of 10 uA, s = 10 V^-1 times the rms voltage = 6.437e-4.
vin in 0 dc 0 ac 1
r1 in stored 10k
c1 stored 0 1p
.control
set num_threads=1
noise v(stored) vin dec 20 1 100g
set noise_gm = 100e-6
set noise_span = 10e-6
set noise_lag = 0.5e-6
set noise_label = fast
.include ROOT/benches/noise_sample.ctl
echo "kept_s = $noise_s"
echo "kept_s_flat = $noise_s_flat"
quit
.endc
.end
