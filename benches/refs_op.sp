AUBSIT reference blocks operating point and trim taps

.param trim_code=32
.param bit0={floor(trim_code/1)-2*floor(trim_code/2)}
.param bit1={floor(trim_code/2)-2*floor(trim_code/4)}
.param bit2={floor(trim_code/4)-2*floor(trim_code/8)}
.param bit3={floor(trim_code/8)-2*floor(trim_code/16)}
.param bit4={floor(trim_code/16)-2*floor(trim_code/32)}
.param bit5={floor(trim_code/32)-2*floor(trim_code/64)}

* Supply each block on its own so that its current shows
vsupply_ptat vdd_ptat 0 {vdd}
vsupply_vber vdd_vber 0 {vdd}
vsupply_bias vdd_bias 0 {vdd}
vsupply vdd 0 {vdd}

xptat vdd_ptat 0 vpb vpbc aubsit_ptat
xvber vdd_vber 0 vpb vpbc trim0 trim1 trim2 trim3 trim4 trim5 vnc vncc aubsit_vber
xbias vdd_bias 0 vpb vpbc vnc vncc vbpj vbpc vbnc aubsit_bias

* Drive the trim pins from CMOS levels through 10 kOhm
vcode0 code0 0 {bit0*vdd}
vcode1 code1 0 {bit1*vdd}
vcode2 code2 0 {bit2*vdd}
vcode3 code3 0 {bit3*vdd}
vcode4 code4 0 {bit4*vdd}
vcode5 code5 0 {bit5*vdd}
rtrim0 code0 trim0 10k
rtrim1 code1 trim1 10k
rtrim2 code2 trim2 10k
rtrim3 code3 trim3 10k
rtrim4 code4 trim4 10k
rtrim5 code5 trim5 10k

* Unit copies, each into a fixed drain level
xcopy_p copy_p_mid vpb vdd vdd sg13_lv_pmos w=8u l=2u ng=1
xcopy_pc copy_p vpbc copy_p_mid vdd sg13_lv_pmos w=8u l=1u ng=1
vdrain_p copy_p 0 0.6
xcopy_c copy_c_mid vnc 0 0 sg13_lv_nmos w=8u l=8u ng=1
xcopy_cc copy_c vncc copy_c_mid 0 sg13_lv_nmos w=8u l=4u ng=1
vdrain_c copy_c 0 0.6
xcopy_j copy_j_mid vbpj vdd vdd sg13_lv_pmos w=16u l=2u ng=2
xcopy_jc copy_j vbpc copy_j_mid vdd sg13_lv_pmos w=16u l=0.5u ng=2
vdrain_j copy_j 0 0.6

* Integrator NMOS cascodes at the ends of their current range
xcascode_low vdd vbnc cascode_low 0 sg13_lv_nmos w=4u l=0.5u ng=1
icascode_low cascode_low 0 2u
xcascode_high vdd vbnc cascode_high 0 sg13_lv_nmos w=4u l=0.5u ng=1
icascode_high cascode_high 0 25u

* Start the operating point near the solution, give every node a 1 TOhm path, and go to source
* stepping at once, since gmin stepping fails on these blocks and costs seconds a point.
.option rshunt=1e12 gminsteps=0
* Guess each node from the supply, which tells the three corners apart. Each guess is the parabola
* through the solutions at code 32 at the slow, typical and fast corners. Fixed guesses made the
* slow corner fall back on source stepping at every point.
* Guess the PTAT core
.nodeset v(vpb)={0.762+1.879*(vdd-1.2)+1.39*(vdd-1.2)**2}
.nodeset v(vpbc)={0.513+1.384*(vdd-1.2)+3.07*(vdd-1.2)**2}
.nodeset v(xptat.a)={0.624-1.110*(vdd-1.2)-5.15*(vdd-1.2)**2}
.nodeset v(xptat.b)={0.624-1.111*(vdd-1.2)-5.15*(vdd-1.2)**2} v(xptat.start)=0
.nodeset v(xptat.startb)={1.200+0.997*(vdd-1.2)-0.05*(vdd-1.2)**2}
* Guess the bias block and the cascode loads
.nodeset v(cascode_high)={0.327+0.186*(vdd-1.2)+0.80*(vdd-1.2)**2}
.nodeset v(cascode_low)={0.455+0.425*(vdd-1.2)+2.03*(vdd-1.2)**2}
.nodeset v(vbnc)={0.749-0.922*(vdd-1.2)-0.32*(vdd-1.2)**2}
.nodeset v(vbpc)={0.583+1.760*(vdd-1.2)+2.13*(vdd-1.2)**2}
.nodeset v(vbpj)={0.749+1.987*(vdd-1.2)+2.09*(vdd-1.2)**2}
.nodeset v(xbias.jm)={1.005+0.697*(vdd-1.2)-0.41*(vdd-1.2)**2}
.nodeset v(xbias.jm2)={1.005+0.659*(vdd-1.2)-0.46*(vdd-1.2)**2}
.nodeset v(xbias.ncm)={0.197+0.338*(vdd-1.2)+1.37*(vdd-1.2)**2}
.nodeset v(xbias.nt)={0.273-0.553*(vdd-1.2)-0.02*(vdd-1.2)**2}
.nodeset v(xbias.ntm)={0.195-0.098*(vdd-1.2)-2.17*(vdd-1.2)**2}
.nodeset v(xbias.ntm2)={0.212+0.187*(vdd-1.2)+0.20*(vdd-1.2)**2}
.nodeset v(xbias.vs)={0.387+0.237*(vdd-1.2)+1.14*(vdd-1.2)**2}
* Guess the vber loop, its output and the fine reference
.nodeset v(vnc)={0.295-0.773*(vdd-1.2)-1.74*(vdd-1.2)**2}
.nodeset v(vncc)={0.473-0.588*(vdd-1.2)-0.55*(vdd-1.2)**2}
.nodeset v(xvber.cl0)={0.948-0.027*(vdd-1.2)-1.19*(vdd-1.2)**2}
.nodeset v(xvber.cl1)={0.948-0.027*(vdd-1.2)-1.19*(vdd-1.2)**2}
.nodeset v(xvber.cpc)={0.963+0.292*(vdd-1.2)-0.17*(vdd-1.2)**2}
.nodeset v(xvber.cpf)={0.972+0.417*(vdd-1.2)+0.83*(vdd-1.2)**2}
.nodeset v(xvber.cpo)={0.970+0.350*(vdd-1.2)+0.01*(vdd-1.2)**2}
.nodeset v(xvber.drive)={0.699-1.806*(vdd-1.2)-4.74*(vdd-1.2)**2}
.nodeset v(xvber.e3)={0.643-1.064*(vdd-1.2)-4.92*(vdd-1.2)**2}
.nodeset v(xvber.ls0)={0.400-1.287*(vdd-1.2)-4.30*(vdd-1.2)**2}
.nodeset v(xvber.ls1)={0.421-1.238*(vdd-1.2)-4.11*(vdd-1.2)**2}
.nodeset v(xvber.nr)={0.305-0.758*(vdd-1.2)-1.89*(vdd-1.2)**2}
.nodeset v(xvber.nrc)={0.588-1.877*(vdd-1.2)-4.54*(vdd-1.2)**2}
.nodeset v(xvber.nxm)={0.308-0.653*(vdd-1.2)-1.72*(vdd-1.2)**2}
.nodeset v(xvber.pf)={0.737+2.472*(vdd-1.2)+4.22*(vdd-1.2)**2}
.nodeset v(xvber.sense)={0.643-1.062*(vdd-1.2)-4.92*(vdd-1.2)**2}
* Guess the taps near their mid-code levels and the tree near VBE3
.nodeset v(xvber.t0)=0.690 v(xvber.t1)=0.684 v(xvber.t2)=0.678 v(xvber.t3)=0.672 v(xvber.t4)=0.666
.nodeset v(xvber.t5)=0.660 v(xvber.t6)=0.655 v(xvber.t7)=0.649 v(xvber.t8)=0.643 v(xvber.t9)=0.637
.nodeset v(xvber.t10)=0.632 v(xvber.t11)=0.626 v(xvber.t12)=0.621 v(xvber.t13)=0.615
.nodeset v(xvber.t14)=0.610 v(xvber.t15)=0.604 v(xvber.s1_0)=0.64 v(xvber.s1_1)=0.64
.nodeset v(xvber.s1_2)=0.64 v(xvber.s1_3)=0.64 v(xvber.s1_4)=0.64 v(xvber.s1_5)=0.64
.nodeset v(xvber.s1_6)=0.64 v(xvber.s1_7)=0.64 v(xvber.s2_0)=0.64 v(xvber.s2_1)=0.64
.nodeset v(xvber.s2_2)=0.64 v(xvber.s2_3)=0.64 v(xvber.s3_0)=0.64 v(xvber.s3_1)=0.64

.control
set num_threads=1

* Operating point at the given code
op
let ip_ua = 1e6*i(vdrain_p)
let ic_ua = -1e6*i(vdrain_c)
let j_ua = 1e6*i(vdrain_j)
let mu = ip_ua/(ip_ua + ic_ua)
let vbnc_source_2ua_v = v(cascode_low)
let vbnc_source_25ua_v = v(cascode_high)
let idd_ptat_ua = -1e6*i(vsupply_ptat)
let idd_vber_ua = -1e6*i(vsupply_vber)
let idd_bias_ua = -1e6*i(vsupply_bias)
let vbe3_v = v(xvber.e3)
let dvbe_mv = 1e3*(v(xptat.a) - v(xptat.e2))
let ptat_input_uv = 1e6*(v(xptat.b) - v(xptat.a))
let vber_input_uv = 1e6*(v(xvber.sense) - v(xvber.e3))
echo "ip_ua = $&ip_ua"
echo "ic_ua = $&ic_ua"
echo "j_ua = $&j_ua"
echo "mu = $&mu"
echo "vbnc_source_2ua_v = $&vbnc_source_2ua_v"
echo "vbnc_source_25ua_v = $&vbnc_source_25ua_v"
echo "idd_ptat_ua = $&idd_ptat_ua"
echo "idd_vber_ua = $&idd_vber_ua"
echo "idd_bias_ua = $&idd_bias_ua"
echo "vbe3_v = $&vbe3_v"
echo "dvbe_mv = $&dvbe_mv"
echo "ptat_input_uv = $&ptat_input_uv"
echo "vber_input_uv = $&vber_input_uv"

* Keep what later plots need in variables, since each analysis starts a new plot
let supply_now = v(vdd)
set supply_nominal = "$&supply_now"
set ip_nominal = "$&ip_ua"
set ic_nominal = "$&ic_ua"
set j_nominal = "$&j_ua"

* Move each copy over the supply range and its drain range, then over the supply alone
set p_low = 2
set p_high = 0
set c_low = 2
set c_high = 0
set j_low = 2
set j_high = 0
foreach supply 1.14 1.26
  alter vsupply_ptat dc = $supply
  alter vsupply_vber dc = $supply
  alter vsupply_bias dc = $supply
  alter vsupply dc = $supply
  foreach drain_end 1 2 3
    if $drain_end = 1
      alter vdrain_p dc = 0.35
      alter vdrain_j dc = 0.35
      alter vdrain_c dc = 0.35
    end
    if $drain_end = 2
      alter vdrain_p dc = 0.8
      alter vdrain_j dc = 0.8
      alter vdrain_c dc = 0.9
    end
    if $drain_end = 3
      alter vdrain_p dc = 0.6
      alter vdrain_j dc = 0.6
      alter vdrain_c dc = 0.6
    end
    op
    let ratio_p = 1e6*i(vdrain_p)/$ip_nominal
    let ratio_c = -1e6*i(vdrain_c)/$ic_nominal
    let ratio_j = 1e6*i(vdrain_j)/$j_nominal
    if ratio_p < $p_low
      set p_low = "$&ratio_p"
    end
    if ratio_p > $p_high
      set p_high = "$&ratio_p"
    end
    if ratio_c < $c_low
      set c_low = "$&ratio_c"
    end
    if ratio_c > $c_high
      set c_high = "$&ratio_c"
    end
    if ratio_j < $j_low
      set j_low = "$&ratio_j"
    end
    if ratio_j > $j_high
      set j_high = "$&ratio_j"
    end
    if $drain_end = 3
      if $supply < 1.2
        set p_supply_low = "$&ratio_p"
        set c_supply_low = "$&ratio_c"
      else
        set p_supply_high = "$&ratio_p"
        set c_supply_high = "$&ratio_c"
      end
    end
  end
end
let ip_move_pct = 100*($p_high - $p_low)
let ic_move_pct = 100*($c_high - $c_low)
let j_move_pct = 100*($j_high - $j_low)
echo "ip_move_pct = $&ip_move_pct"
echo "ic_move_pct = $&ic_move_pct"
echo "j_move_pct = $&j_move_pct"
* Supply alone, drains at 0.6 V
let ip_supply_pct = 100*abs($p_supply_high - $p_supply_low)
let ic_supply_pct = 100*abs($c_supply_high - $c_supply_low)
echo "ip_supply_pct = $&ip_supply_pct"
echo "ic_supply_pct = $&ic_supply_pct"
alter vsupply_ptat dc = $supply_nominal
alter vsupply_vber dc = $supply_nominal
alter vsupply_bias dc = $supply_nominal
alter vsupply dc = $supply_nominal
alter vdrain_p dc = 0.6
alter vdrain_c dc = 0.6
alter vdrain_j dc = 0.6

* Step through the 64 codes in one run, so that every code sees the same mismatch draw
set code = 0
set before = 0
set step_max = 0
set step_min = 100
while $code < 64
  alterparam trim_code = $code
  reset
  op
  let tap_ua = -1e6*i(vdrain_c)
  set tap = "$&tap_ua"
  echo "tap $code ic_ua $tap"
  if $code = 0
    set ic_code0 = $tap
  end
  if $code = 32
    set ic_code32 = $tap
  end
  if $code = 63
    set ic_code63 = $tap
  end
  if $code > 0
    let step = 100*($tap/$before - 1)
    if step > $step_max
      set step_max = "$&step"
    end
    if step < $step_min
      set step_min = "$&step"
    end
    if $code = 1
      set step_code0 = "$&step"
    end
    if $code = 33
      set step_code32 = "$&step"
    end
    if $code = 63
      set step_code63 = "$&step"
    end
  end
  set before = $tap
  let next = $code + 1
  set code = "$&next"
end
echo "ic_code0_ua = $ic_code0"
echo "ic_code32_ua = $ic_code32"
echo "ic_code63_ua = $ic_code63"
echo "step_code0_pct = $step_code0"
echo "step_code32_pct = $step_code32"
echo "step_code63_pct = $step_code63"
echo "step_max_pct = $step_max"
echo "step_min_pct = $step_min"

* Time 100 us of the three blocks at rest, the share of a conversion that they cost
alterparam trim_code = 32
reset
tran 100n 100u
rusage trantime
quit
.endc
.end
