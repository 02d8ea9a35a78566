AUBSIT conversion at mid-code
.include $ROOT/benches/conversion.cir
.control
set num_threads=1
save v(reading) v(done) v(supply_ua) v(bs) v(rsti) v(xafe.d) v(xafe.ph1)
run
rusage traniter
rusage tranpoints

* Find the end of the first PH1 after the integrators are released
meas tran release when v(rsti)=0.6 fall=1
let release_time = release
meas tran first_end when v(xafe.ph1)=0.6 fall=1 td=$&release_time

* Weigh the decisions that the DACs apply, as the decimator should
* Each sample is taken 10 ns before the end of PH1, where cell A of int1 samples. A sample that
* fails leaves -1, so that the count is refused rather than taken from a stale value.
let count = 0
let ones = 0
let broken = 0
let k = 0
while k < 128
  let sample_time = first_end - 10e-9 + k*1e-6
  let decision = -1
  meas tran decision find v(xafe.d) at=$&sample_time
  if decision lt 0
    let broken = 1
  end
  let bit = decision gt 0.6
  let count = count + (128 - k)*bit
  let ones = ones + bit
  let k = k + 1
end
if broken gt 0
  let count = -1
end
let applied_count = count
let applied_density = ones/128
print applied_count applied_density
quit
.endc
.end
