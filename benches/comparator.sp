AUBSIT comparator bench

* supplies: the comparator alone on vddc
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}

* bias stand-in: the bias block's reference devices fed by currents, with the wire loads of bias
* lines across the macro
* VBPJ comes from one cascoded J unit at 4.5 uA and VBPC from a long diode at half a w I_C copy, as in
* the bias block, so that the comparator's J device of the same unit carries 4.5 uA.
ibj vbpj 0 4.5u
xmbj jm vbpj vdd vdd sg13_lv_pmos w=16u l=2u ng=2
xmbjc vbpj vbpc jm vdd sg13_lv_pmos w=16u l=0.5u ng=2
ibc vbpc 0 1.25u
xmbc vbpc vbpc vdd vdd sg13_lv_pmos w=2u l=6u ng=1
ibn vdd vbnc 1u
xmbn vbnc vbnc 0 0 sg13_lv_nmos w=0.15u l=8u ng=1
cvbpj vbpj 0 50f
cvbpc vbpc 0 50f
cvbnc vbnc 0 50f

* clock pin through 1 kOhm with 2 ns edges, phases from the clock generator
vclk clksrc 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
rclk clksrc clk 1k
cclkpin clk 0 20f
xclk vdd 0 clk ph1 ph1b ph2 ph2b ph1d ph2d aubsit_clkgen
cph1 ph1 0 150f
cph1b ph1b 0 150f
cph2 ph2 0 150f
cph2b ph2b 0 150f
cph1d ph1d 0 150f
cph2d ph2d 0 150f

* RSTI through a kit buffer, released four ways after two cycles each
* It rises 2 ns after the CLK edge at 56 us and falls 2 ns after the edge at 58 us, as the decimator
* drives it. It rises and falls with the CLK edges at 60 us and 62 us, before PH2 falls. It falls
* late in PH1 at 66.3 us, just before the falling edge of CLK, and during PH2 at 70.7 us, just after
* one. The latch must stay cleared until the first falling edge after each release.
vrst rstsrc 0 pwl(0 0 56.002u 0 56.0025u {vdd} 58.002u {vdd} 58.0025u 0
+ 60u 0 60.0005u {vdd} 62u {vdd} 62.0005u 0
+ 64.002u 0 64.0025u {vdd} 66.3u {vdd} 66.3005u 0
+ 68.002u 0 68.0025u {vdd} 70.7u {vdd} 70.7005u 0)
xrbuf rsti rstsrc vdd 0 sg13g2_buf_2
crsti rsti 0 50f

* int2 stand-in: cascoded PMOS source minus cascoded NMOS sink, both high-swing mirrors
* The PMOS reference is 4.5 uA plus the signal into Y2. Each known case holds the opposite extreme
* during PH1 where a case allows it, the ramp runs from +100 nA at 14 us to -100 nA at 54 us, and
* every PH2 around the resets draws 4 uA out of Y2, which asks for d = 1. The small cases of 60 nA
* lie beyond the 50 nA that the offset may take.
* Steps take 40 ns, about the settling of int2's output copy.
* itrim is set from the operating point so that the stand-in delivers no current at zero signal.
iref_p ap 0 pwl(
+ 0u 4.5u 0.04u 4.5u 0.49u 4.5u 0.53u 0.5u 1u 0.5u 1.04u 0.5u 1.49u 0.5u 1.53u 8.5u 2u 8.5u
+ 2.04u 8.5u 2.49u 8.5u 2.53u 0.5u 3u 0.5u 3.04u 0.5u 3.49u 0.5u 3.53u 4.56u 4u 4.56u 4.04u 8.5u
+ 4.49u 8.5u 4.53u 4.44u 5u 4.44u 5.04u 0.5u 5.49u 0.5u 5.53u 4.56u 6u 4.56u 6.04u 8.5u
+ 6.49u 8.5u 6.53u 4.44u 7u 4.44u 7.04u 0.5u 7.49u 0.5u 7.53u 8.5u 8u 8.5u 8.04u 8.5u 8.49u 8.5u
+ 8.53u 0.5u 9u 0.5u 9.04u 0.5u 9.49u 0.5u 9.53u 4.56u 10u 4.56u 10.04u 8.5u 10.49u 8.5u
+ 10.53u 4.44u 11u 4.44u 11.04u 4.5u 11.49u 4.5u 11.53u 4.56u 12u 4.56u 12.04u 4.5u 12.49u 4.5u
+ 12.53u 4.44u 13u 4.44u 13.04u 4.5u 13.49u 4.5u 13.53u 4.5u 14u 4.5u 14.04u 4.6u 54u 4.4u
+ 54.04u 8.5u 54.49u 8.5u 54.53u 0.5u 55u 0.5u 55.04u 8.5u 55.49u 8.5u 55.53u 0.5u 56u 0.5u
+ 56.04u 8.5u 56.49u 8.5u 56.53u 0.5u 57u 0.5u 57.04u 8.5u 57.49u 8.5u 57.53u 0.5u 58u 0.5u
+ 58.04u 8.5u 58.49u 8.5u 58.53u 0.5u 59u 0.5u 59.04u 8.5u 59.49u 8.5u 59.53u 0.5u 60u 0.5u
+ 60.04u 8.5u 60.49u 8.5u 60.53u 0.5u 61u 0.5u 61.04u 8.5u 61.49u 8.5u 61.53u 0.5u 62u 0.5u
+ 62.04u 8.5u 62.49u 8.5u 62.53u 0.5u 63u 0.5u 63.04u 8.5u 63.49u 8.5u 63.53u 0.5u 64u 0.5u
+ 64.04u 8.5u 64.49u 8.5u 64.53u 0.5u 65u 0.5u 65.04u 8.5u 65.49u 8.5u 65.53u 0.5u 66u 0.5u
+ 66.04u 8.5u 66.49u 8.5u 66.53u 0.5u 67u 0.5u 67.04u 8.5u 67.49u 8.5u 67.53u 0.5u 68u 0.5u
+ 68.04u 8.5u 68.49u 8.5u 68.53u 0.5u 69u 0.5u 69.04u 8.5u 69.49u 8.5u 69.53u 0.5u 70u 0.5u
+ 70.04u 8.5u 70.49u 8.5u 70.53u 0.5u 71u 0.5u 71.04u 8.5u 71.49u 8.5u 71.53u 0.5u 72u 0.5u
+ 72.04u 0.5u 72.49u 0.5u 72.53u 8.5u 73u 8.5u 73.04u 4.5u 73.49u 4.5u 73.53u 4.5u 74u 4.5u )
vcp vdd vcp 0.75
xmpr bp ap vdd vdd sg13_lv_pmos w=4u l=2u ng=1
xmprc ap vcp bp vdd sg13_lv_pmos w=4u l=1u ng=1
xmpo bpo ap vdd vdd sg13_lv_pmos w=4u l=2u ng=1
xmpoc y2src vcp bpo vdd sg13_lv_pmos w=4u l=1u ng=1
iref_n vdd an 4.5u
itrim ap 0 dc 0
xmnr bn an 0 0 sg13_lv_nmos w=0.5u l=4u ng=1
xmnrc an vbnc bn 0 sg13_lv_nmos w=2u l=1u ng=1
xmno bno an 0 0 sg13_lv_nmos w=0.5u l=4u ng=1
xmnoc y2src vbnc bno 0 sg13_lv_nmos w=2u l=1u ng=1
cy2src y2src 0 100f
vy2 y2src y2 0
cy2 y2 0 50f

xdut vddc 0 vbpj vbpc vbnc y2 ph1 ph1b ph2 ph2b rsti d db bs aubsit_comparator

* loads: DAC switches of two integrators and wires; BS into a flip-flop and a bridge
cd d 0 100f
cdb db 0 100f
xbsff bsq bsqn clk bs vdd vdd 0 sg13g2_dfrbp_1
cbs bs 0 20f

* Step gmin again, which the sign-off options turn off for the PTAT core: this bench has no core,
* and its operating point fails by source stepping alone.
.options method=gear reltol=1e-4 trtol=1 gminsteps=1
* Start the phases where CLK at 0 V puts them, since at the slow corner the operating point of the
* gate-delay clock generator failed from a start at 0 V.
.nodeset v(ph1)=0 v(ph1b)={vdd} v(ph2)={vdd} v(ph2b)=0 v(ph1d)=0 v(ph2d)={vdd}
.control
set num_threads=1
save v(vdd) v(d) v(db) v(ph1) v(ph1d) v(rsti) v(y2) i(vy2) i(vddc)

* Trim the stand-in, whose two mirrors differ by about 0.3 percent of 4.5 uA
op
let correction = -i(vy2)
alter itrim = $&correction
echo "stand-in error at zero signal: $&correction A"
tran 10n 74u 0 5n

* measure begin
meas tran vsupply avg v(vdd) from=1u to=2u
let half = vsupply / 2
let low = vsupply * 0.1
let high = vsupply * 0.9

* Check each known decision twice, just after the next PH1 rise and just before the CLK edge after it
* D is 1 when current leaves Y2. RSTI clears it from its rise, and the decision of every PH2 that
* begins before the first falling edge of CLK after RSTI falls stays 0.
compose cycles values 0 1 2 3 4 5 6 7 8 9 10 11 12 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72
compose expect values 1 0 1 0 1 0 1 0 1 0 1 0 1 1 0 0 0 1 0 0 0 1 0 0 0 1 0 0 0 0 1 0
let errors = 0
let small = 1
let n = 0
while n < length(cycles)
  let k = cycles[n]
  let early = (k + 1) * 1e-6 + 200e-9
  let late = (k + 2) * 1e-6 - 5e-9
  meas tran dearly find v(d) at=$&early
  meas tran dlate find v(d) at=$&late
  if (dearly > half) ne (expect[n] > 0.5)
    let errors = errors + 1
    echo "wrong decision of cycle $&k at $&early s"
  end
  if (dlate > half) ne (expect[n] > 0.5)
    let errors = errors + 1
    echo "wrong decision of cycle $&k at $&late s"
  end
  unlet dearly
  unlet dlate
  let n = n + 1
end

* Record the smallest current of the 60 nA cases, read just before their PH2 fall
foreach k 3 4 5 6 9 10 11 12
  let at = ($k + 1) * 1e-6 - 2e-9
  meas tran ismall find i(vy2) at=$&at
  if abs(ismall) < small
    let small = abs(ismall)
  end
  unlet ismall
end
let small_current_na = small * 1e9

* Time D and DB from the PH1 rise: D falls at 2 us and rises at 3 us, after cases of 4 uA
meas tran ph1rise when v(ph1)=$&half rise=1 td=2.9u
meas tran ph1again when v(ph1)=$&half rise=1 td=1.9u
meas tran drise when v(d)=$&high rise=1 td=2.9u
meas tran dbfall when v(db)=$&low fall=1 td=2.9u
meas tran dfall when v(d)=$&low fall=1 td=1.9u
meas tran dbrise when v(db)=$&high rise=1 td=1.9u
let settled = drise
if dbfall > settled
  let settled = dbfall
end
let settledagain = dfall
if dbrise > settledagain
  let settledagain = dbrise
end
let delay = settled - ph1rise
if settledagain - ph1again > delay
  let delay = settledagain - ph1again
end
let delay_ns = delay * 1e9

* Count a D edge that comes before PH1 rises as a wrong decision
meas tran dmidrise when v(d)=$&half rise=1 td=2.9u
meas tran dmidfall when v(d)=$&half fall=1 td=1.9u
if dmidrise < ph1rise
  let errors = errors + 1
  echo "D rose before PH1 at $&dmidrise s"
end
if dmidfall < ph1again
  let errors = errors + 1
  echo "D fell before PH1 at $&dmidfall s"
end

* Take the margin of D and DB settled before PH1D rises, when the DACs take them
meas tran ph1drise when v(ph1d)=$&half rise=1 td=2.9u
meas tran ph1dagain when v(ph1d)=$&half rise=1 td=1.9u
let margin = ph1drise - settled
if ph1dagain - settledagain < margin
  let margin = ph1dagain - settledagain
end
let ph1d_margin_ns = margin * 1e9

* Time the clearing of D by RSTI at 56 us, where D holds a 1
meas tran rstrise when v(rsti)=$&half rise=1 td=55.9u
meas tran dclear when v(d)=$&low fall=1 td=55.9u
let reset_delay_ns = (dclear - rstrise) * 1e9

* Find the threshold on the falling ramp of cycles 14 to 53, and count wrong decisions beyond 50 nA
let k = 14
let previous = 0
let flipped = 0
while k < 54
  let early = (k + 1) * 1e-6 + 200e-9
  let at = (k + 1) * 1e-6 - 2e-9
  meas tran dramp find v(d) at=$&early
  meas tran iramp find i(vy2) at=$&at
  if (dramp > half) and (flipped < 0.5)
    let offset = (previous + iramp) / 2
    let flipped = 1
  end
  if (abs(iramp) > 50e-9) and ((dramp > half) ne (iramp < 0))
    let errors = errors + 1
    echo "wrong decision on the ramp in cycle $&k"
  end
  let previous = iramp
  unlet dramp
  unlet iramp
  let k = k + 1
end
let offset_na = offset * 1e9

* Read Y2 settled at the end of every phase, and its extremes during the steps
let y2low = vsupply
let y2high = 0
let k = 1
while k < 74
  let atph1 = k * 1e-6 + 485e-9
  let atph2 = (k + 1) * 1e-6 - 2e-9
  meas tran y2ph1 find v(y2) at=$&atph1
  meas tran y2ph2 find v(y2) at=$&atph2
  if y2ph1 < y2low
    let y2low = y2ph1
  end
  if y2ph2 < y2low
    let y2low = y2ph2
  end
  if y2ph1 > y2high
    let y2high = y2ph1
  end
  if y2ph2 > y2high
    let y2high = y2ph2
  end
  unlet y2ph1
  unlet y2ph2
  let k = k + 1
end
meas tran y2transientlow min v(y2) from=1u to=74u
meas tran y2transienthigh max v(y2) from=1u to=74u

* Average the supply current over the ramp, where the input is small
meas tran isupply avg i(vddc) from=15u to=54u
let idd_ua = -isupply * 1e6

echo "errors = $&errors"
echo "delay_ns = $&delay_ns"
echo "ph1d_margin_ns = $&ph1d_margin_ns"
echo "reset_delay_ns = $&reset_delay_ns"
echo "offset_na = $&offset_na"
echo "small_current_na = $&small_current_na"
echo "y2_min_v = $&y2low"
echo "y2_max_v = $&y2high"
echo "y2_transient_min_v = $&y2transientlow"
echo "y2_transient_max_v = $&y2transienthigh"
echo "idd_ua = $&idd_ua"
* measure end
.endc
.end
