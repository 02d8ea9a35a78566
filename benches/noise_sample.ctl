* Stored noise of one sample, from the noise analysis that has just run
*
* Include right after `noise v(STORED) SOURCE dec N FSTART FSTOP`, with these variables set:
*   noise_gm     gm of the sampling memory transistor, S
*   noise_span   the span that the result is given in, A (S1)
*   noise_lag    time from this sample to the other cell's sample of the same clock, s
*   noise_label  name of the sample in the printed lines
* It prints s_LABEL and s_unweighted_LABEL, and leaves the same two numbers in the variables
* noise_s and noise_s_flat, or -1 in both when an input is missing or wrong, with a reason.
*
* The variance of the stored voltage is the integral of the output spectrum, taken in ln f by
* trapezoids, which is exact for a spectrum that falls as 1/f. The weighted figure keeps what the
* integrator does not cancel within a clock: noise that both samples of a clock see alike (the J
* source's and the references' slow noise, and each copier's flicker noise, which it stores and
* then gives back) drops out of their difference, so each bin is weighted by the mean over the
* bin of 1 - cos(2 pi f lag), the power of the difference of two samples lag apart over twice the
* power of one. Noise that changes faster than the lag keeps its full weight (the weight's mean
* over many periods is 1), and for a single-pole process of time constant tau the weighted
* variance is kT/C (1 - exp(-lag/tau)).
* The figure is the stored current, gm times the rms voltage, over the span.

set noise_s = -1
set noise_s_flat = -1
set noise_good = 1
if $?noise_gm
else
  echo "noise: no gm of the sampling memory transistor, so no figure"
  set noise_good = 0
end
if $?noise_span
else
  echo "noise: no span S1, so no figure"
  set noise_good = 0
end
if $?noise_lag
else
  echo "noise: no lag between the samples of a clock, so no figure"
  set noise_good = 0
end
if $?noise_label
else
  set noise_label = sample
end

* The spectrum is in the plot before the integrated one that the noise analysis leaves current
set noise_total = -1
if $noise_good = 1
  let noise_in_total = -1
  let noise_in_total = onoise_total
  set noise_total = "$&noise_in_total"
  setplot previous
  * A failed let keeps an old vector, so each starts at -1
  let noise_in_total = -1
  let noise_in_gm = -1
  let noise_in_span = -1
  let noise_in_lag = -1
  let noise_in_total = $noise_total
  let noise_in_gm = $noise_gm
  let noise_in_span = $noise_span
  let noise_in_lag = $noise_lag
  if noise_in_gm > 0
  else
    echo "noise: gm $noise_gm is not positive, so no figure"
    set noise_good = 0
  end
  if noise_in_span > 0
  else
    echo "noise: span $noise_span is not positive, so no figure"
    set noise_good = 0
  end
  if noise_in_lag > 0
  else
    echo "noise: lag $noise_lag is not positive, so no figure"
    set noise_good = 0
  end
  if noise_in_total > 0
  else
    echo "noise: no integrated noise from the simulator, so no figure"
    set noise_good = 0
  end
end

if $noise_good = 1
  let noise_f = 0
  let noise_p = 0
  let noise_f = frequency
  let noise_p = onoise_spectrum^2
  let noise_n = length(noise_f)
  set noise_good = 0
  if noise_n >= 20
    if length(noise_p) = noise_n
      set noise_good = 1
    end
  end
  if $noise_good = 0
    echo "noise: no spectrum of at least 20 points, so no figure"
  end
end

if $noise_good = 1
  let noise_top = noise_n - 1
  let noise_below = noise_n - 2
  let noise_f0 = noise_f[0,$&noise_below]
  let noise_f1 = noise_f[1,$&noise_top]
  let noise_g = noise_p*noise_f
  let noise_g0 = noise_g[0,$&noise_below]
  let noise_g1 = noise_g[1,$&noise_top]
  if vecmin(noise_f1 - noise_f0) > 0
  else
    echo "noise: the frequencies do not rise, so no figure"
    set noise_good = 0
  end
  if vecmin(noise_f0) > 0
  else
    echo "noise: the sweep starts at 0 Hz, so no figure"
    set noise_good = 0
  end
  if vecmin(noise_p) >= 0
  else
    echo "noise: the spectrum holds a negative or undefined value, so no figure"
    set noise_good = 0
  end
end

if $noise_good = 1
  let noise_bins = (noise_g0 + noise_g1)/2*(ln(noise_f1) - ln(noise_f0))
  let noise_arg0 = 2*pi*noise_in_lag*noise_f0
  let noise_arg1 = 2*pi*noise_in_lag*noise_f1
  let noise_weight = 1 - (sin(noise_arg1) - sin(noise_arg0))/(noise_arg1 - noise_arg0)
  let noise_weighted = noise_bins*noise_weight
  let noise_count = length(noise_bins)
  let noise_var = mean(noise_weighted)*noise_count
  let noise_var_flat = mean(noise_bins)*noise_count

  * The weighted integral must have converged at both ends: the lowest and the highest decade
  * of the sweep each hold at most 1 % of it
  let noise_low_edge = 10*noise_f[0]
  let noise_high_edge = noise_f[$&noise_top]/10
  let noise_low_part = mean(noise_weighted*(noise_f1 le noise_low_edge))*noise_count
  let noise_high_part = mean(noise_weighted*(noise_f0 ge noise_high_edge))*noise_count
  if noise_var > 0
  else
    echo "noise: the weighted variance is not positive, so no figure"
    set noise_good = 0
  end
end

if $noise_good = 1
  if noise_low_part > 0.01*noise_var
    echo "noise: the lowest decade holds more than 1 % of the weighted noise, so no figure"
    set noise_good = 0
  end
  if noise_high_part > 0.01*noise_var
    echo "noise: the highest decade holds more than 1 % of the weighted noise, so no figure"
    set noise_good = 0
  end
  * The unweighted integral must agree with the simulator's own within 2 %
  if abs(sqrt(noise_var_flat)/noise_in_total - 1) > 0.02
    echo "noise: the integral of the spectrum departs from the simulator's total, so no figure"
    set noise_good = 0
  end
end

if $noise_good = 1
  let noise_v_rms = sqrt(noise_var)
  let noise_v_flat = sqrt(noise_var_flat)
  let noise_result = noise_in_gm*noise_v_rms/noise_in_span
  let noise_result_flat = noise_in_gm*noise_v_flat/noise_in_span
  let noise_uv = 1e6*noise_v_rms
  let noise_uv_flat = 1e6*noise_v_flat
  echo "v_{$noise_label}_uv = $&noise_uv"
  echo "v_unweighted_{$noise_label}_uv = $&noise_uv_flat"
  echo "s_{$noise_label} = $&noise_result"
  echo "s_unweighted_{$noise_label} = $&noise_result_flat"
  set noise_s = "$&noise_result"
  set noise_s_flat = "$&noise_result_flat"
end
