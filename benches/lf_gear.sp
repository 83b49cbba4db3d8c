MEELO lf gear bench: R1 in fast over the window, the filter's own leakage, the gear's charge step
* A design aid for blocks/lf.sp's gear (R-11): signoff sim signoff/meelo.toml lf_gear --corner tt
* (--at temp=85 for the leakage at the relock row's temperature). The lf block alone, fast driven as
* rtl/standby.sv's flop drives it: a kit cell's 50 ps edge between the rails (as benches/park.sp's
* controls).
*   1. R1, in to C1's top plate (xlf.c1t held 1 mV above in), with fast low and high at in = 0.30-0.85 V:
*      r1_off_kohm and r1_fast_kohm at 0.575 V; r1_ratio_V (R1 in fast over R1 off at the same in; R1/4
*      is 0.25) at each in, and r1_ratio_min / r1_ratio_max over the window.
*   2. The filter's own leakage with fast low: in held at v0, every other node of the filter on in
*      through R1, the leg and R3 (C1's top plate let go): leak_V_pa, positive charging the filter up,
*      at v0 = 0.35 / 0.575 / 0.80 V, and its worst magnitude leak_pa.
*   3. The gear's charge step: a second lf block, every node charged to v0 (.ic), fast 0 -> vdd at 10 ns
*      and back 8 us later (the gear's longest), 2 us after the fall for the gates to settle on C1. The
*      step is read as the filter's charge level, v_eq = (C1 v(c1t) + C2 v(in) + C3 v(vtune)) / C_tot by
*      cap_cmim area (as benches/park.sp reads it): step_rise_V_uv (at 200 ns less at 9.9 ns),
*      drift_fast_V_uv (at 8 us less at 200 ns: what leaks while fast is high, which the wide loop
*      holds), step_fall_V_uv (at 10 us less at 8 us), the worst magnitudes step_rise_uv /
*      step_fall_uv, and the gates' distance from v0 at the end, gates_end_V_mv (the larger of gp, gn).
.param v0 = 0.575 fs = 0 vin = 0.575 rc = 1e-3 tr = 10n tf = 8.01u
Vdd vdd 0 {vdd}
* ---- 1 and 2: in at vin; C1's top plate forced 1 mV above it (rc = 1 mohm) or let go (rc = 1e15) ----
Vin in 0 {vin}
Vf fast 0 {vdd*fs}
Xlf in fast vt vdd 0 lf
Vc c1f 0 {vin+1m}
Rc c1f xlf.c1t {rc}
* ---- 3: a second lf block, charged to v0, its fast on the flop's edges ----
Vg fg 0 PWL(0 0 {tr} 0 {tr+50p} {vdd} {tf} {vdd} {tf+50p} 0)
Xg gin fg gvt vdd 0 lf
* 1 Tohm to v0: a DC path for the operating point that moves < 1 fC over the run
Vg0 g0 0 {v0}
Rg0 g0 gin 1e12
.ic v(gin)={v0} v(xg.m1)={v0} v(xg.x)={v0} v(xg.c1t)={v0} v(gvt)={v0} v(xg.gp)={v0} v(xg.gn)={v0}
.control
* the filter's C1 : C2 : C3 by cap_cmim area (blocks/lf.sp)
let a1 = 639*639
let a2 = 130.4*130.4
let a3 = 40.6*40.6
let at = a1 + a2 + a3
* kept across the runs' plots
let rmin = 1
let rmax = 0
let roff = 0
let ntag = 0
let nw = 0
compose wv values 0.30 0.35 0.40 0.45 0.50 0.55 0.575 0.60 0.65 0.70 0.75 0.80 0.85
let lv = vector(3)
let lv[0] = 0.35
let lv[1] = 0.575
let lv[2] = 0.80
let lkw = 0
let srw = 0
let sfw = 0
* 1. R1 over the window
foreach tag 030 035 040 045 050 055 0575 060 065 070 075 080 085
  let vv = const.wv[const.nw]
  let const.nw = const.nw + 1
  alterparam vin = $&vv
  alterparam rc = 1e-3
  alterparam fs = 0
  reset
  op
  let const.roff = -1m/i(vc)
  alterparam fs = 1
  reset
  op
  let ron = -1m/i(vc)
  let rat = ron/const.roff
  echo "r1_ratio_{$tag} = $&rat"
  if $tag eq 0575
    let rk = const.roff/1e3
    let rfk = ron/1e3
    echo "r1_off_kohm = $&rk"
    echo "r1_fast_kohm = $&rfk"
  end
  if rat lt const.rmin
    let const.rmin = rat
  end
  if rat gt const.rmax
    let const.rmax = rat
  end
end
echo "r1_ratio_min = $&rmin"
echo "r1_ratio_max = $&rmax"
foreach tag 035 0575 080
  let vv = const.lv[const.ntag]
  let const.ntag = const.ntag + 1
  * 2. the filter's own leakage, fast low
  alterparam vin = $&vv
  alterparam v0 = $&vv
  alterparam fs = 0
  alterparam rc = 1e15
  reset
  op
  let lk = i(vin)*1e12
  echo "leak_{$tag}_pa = $&lk"
  if abs(lk) gt const.lkw
    let const.lkw = abs(lk)
  end
  * 3. the gear's charge step
  reset
  tran 5p 10.01u 0 1n
  let veq = (a1*v(xg.c1t) + a2*v(gin) + a3*v(gvt))/at
  meas tran q0 find veq at=9.9n > /dev/null
  meas tran q1 find veq at=200n > /dev/null
  meas tran q2 find veq at=8u > /dev/null
  meas tran q3 find veq at=10u > /dev/null
  meas tran gp2 find v(xg.gp) at=10u > /dev/null
  meas tran gn2 find v(xg.gn) at=10u > /dev/null
  let sr = (q1 - q0)*1e6
  let dr = (q2 - q1)*1e6
  let sf = (q3 - q2)*1e6
  let gpe = abs(gp2 - const.lv[const.ntag - 1])*1e3
  let gne = abs(gn2 - const.lv[const.ntag - 1])*1e3
  if gne gt gpe
    let gpe = gne
  end
  echo "step_rise_{$tag}_uv = $&sr"
  echo "drift_fast_{$tag}_uv = $&dr"
  echo "step_fall_{$tag}_uv = $&sf"
  echo "gates_end_{$tag}_mv = $&gpe"
  if abs(sr) gt const.srw
    let const.srw = abs(sr)
  end
  if abs(sf) gt const.sfw
    let const.sfw = abs(sf)
  end
end
echo "leak_pa = $&lkw"
echo "step_rise_uv = $&srw"
echo "step_fall_uv = $&sfw"
.endc
.end
