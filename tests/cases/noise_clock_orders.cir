* noise per clock: the same samples in every order, a pick that differs from the sum of the larger samples, and inputs that fail
vsupply vdd 0 1.2
rload vdd 0 1k
.control
* Decision 1 holds the larger clock: sqrt(6^2 + 1^2) = 6.083 against sqrt(3^2 + 4^2) = 5
set clock_name = first
set clock_a0 = 3e-4
set clock_b0 = 4e-4
set clock_a1 = 6e-4
set clock_b1 = 1e-4
.include ROOT/benches/noise_clock.ctl
* The phases swapped
set clock_name = phases
set clock_a0 = 4e-4
set clock_b0 = 3e-4
set clock_a1 = 1e-4
set clock_b1 = 6e-4
.include ROOT/benches/noise_clock.ctl
* The decisions swapped
set clock_name = decisions
set clock_a0 = 6e-4
set clock_b0 = 1e-4
set clock_a1 = 3e-4
set clock_b1 = 4e-4
.include ROOT/benches/noise_clock.ctl
* Decision 0 holds the larger clock (7.071) though decision 1 holds the larger sample of A;
* the sum of the phases' larger samples, sqrt(6.5^2 + 5^2) = 8.2, is no clock
set clock_name = mixed
set clock_a0 = 5e-4
set clock_b0 = 5e-4
set clock_a1 = 6.5e-4
set clock_b1 = 1e-4
.include ROOT/benches/noise_clock.ctl
* A sample that failed
set clock_name = failed
set clock_a0 = 5e-4
set clock_b0 = -1
set clock_a1 = 6.5e-4
set clock_b1 = 1e-4
.include ROOT/benches/noise_clock.ctl
* A sample that is not given
unset clock_a1
set clock_name = missing
set clock_a0 = 5e-4
set clock_b0 = 5e-4
set clock_b1 = 1e-4
.include ROOT/benches/noise_clock.ctl
* A sample that is no number
set clock_name = garbled
set clock_a0 = 5e-4
set clock_b0 = 5e-4
set clock_a1 = lots
set clock_b1 = 1e-4
.include ROOT/benches/noise_clock.ctl
quit
.endc
.end
