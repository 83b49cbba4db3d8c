MEELO lobuf bench: ideal CML I/Q at 1.94 GHz into lobuf, 16 um switch-gate loads, en toggled
* Inputs at the contract's least swing: cm vdd - 0.2 V, 0.2 V peak a side, Q lags I by 90 deg (as div2
* makes it), at the top of the LO range; ib an ideal 10 uA.
* en: on at 0.1 ns, steady window 62-70 periods (32.0-36.1 ns: duty, edges, power, I/Q; power includes
* ib), three of rc's ~10 ns time constants after en rises, as the footer's gate follows rc (at 30-38
* periods the duty still read 3-4 % high at ss); then off, on, a blip off, off again, at other LO
* phases (see the pwl). Prints duty_*_pct, their least and largest and duty_dev_pct (largest
* |duty - 50|), gates_switched (outputs that go under 0.2 vdd and over 0.8 vdd in the window, of 4),
* iq_out_deg (Q's lag less 90 deg from the outputs' fundamentals, loip - loin against loqp - loqn:
* the buffer's own I/Q error), rise/fall 10-90 % (ps) of loip (0 where it does not switch), power_mw,
* pin_load_ratio (ip's LO-frequency current over a 4 um NMOS gate's), and min_pulse_pct: the
* shortest pulse of any output over the run, gating on and off included.
* short = 1 ends the run after the steady window (rows lobuf_duty and lobuf_swing, 30 mismatch samples
* at ss); min_pulse_pct then covers the turn-on alone.
.include tmax.inc
.param f = 1.94e9 per = {1/f}
.param short = 0
.csparam fc = {f}
vsup vdd 0 {vdd}
iib vdd ib 10u
vip ip 0 sin({vdd-0.2} 0.2 {f} 0 0 0)
vin in 0 sin({vdd-0.2} 0.2 {f} 0 0 180)
vqp qp 0 sin({vdd-0.2} 0.2 {f} 0 0 -90)
vqn qn 0 sin({vdd-0.2} 0.2 {f} 0 0 90)
* en edges (LO phase in periods T from t = 0): on at 0.1 ns; off at 80.30 T; on at 110.55 T; off at 140.80 T;
* on again at 148.05 T (a 3.7 ns blip, the gates just closing); off at 180.425 T. Edge phases 0.30, 0.55,
* 0.80, 0.05, 0.425 of a period.
ven en 0 pwl(0 0 0.1n 0 0.12n {vdd} {80.3*per} {vdd} {80.3*per+20p} 0 {110.55*per} 0 {110.55*per+20p} {vdd}
+ {140.8*per} {vdd} {140.8*per+20p} 0 {148.05*per} 0 {148.05*per+20p} {vdd} {180.425*per} {vdd} {180.425*per+20p} 0)
xdut ip in qp qn en ib loip loin loqp loqn vdd 0 lobuf
* mixer-switch gates (as in pll.sp)
xsip 0 loip 0 0 sg13_lv_nmos w=16u l=0.13u
xsin 0 loin 0 0 sg13_lv_nmos w=16u l=0.13u
xsqp 0 loqp 0 0 sg13_lv_nmos w=16u l=0.13u
xsqn 0 loqn 0 0 sg13_lv_nmos w=16u l=0.13u
* reference for the pin load: the largest allowed load, a 4 um NMOS gate (S/D at a CML tail level)
vref rf 0 sin({vdd-0.2} 0.2 {f} 0 0 0)
vtl tl 0 0.45
xref tl rf tl 0 sg13_lv_nmos w=4u l=0.13u
.tran 1p {short > 0.5 ? 70.5*per : 215*per} 0 {tmax}
.control
run
let per = 1/fc
let vd = v(vdd)[0]
let th = 0.5*vd
let vlo = 0.1*vd
let vhi = 0.9*vd
* steady window: 8 whole periods, 62 T to 70 T
let t0 = 62*per
let t1 = 70*per
let hip = v(loip) gt th
let hin = v(loin) gt th
let hqp = v(loqp) gt th
let hqn = v(loqn) gt th
meas tran m_ip avg hip from=$&t0 to=$&t1
meas tran m_in avg hin from=$&t0 to=$&t1
meas tran m_qp avg hqp from=$&t0 to=$&t1
meas tran m_qn avg hqn from=$&t0 to=$&t1
let psup = -v(vdd)*i(vsup)
meas tran m_p avg psup from=$&t0 to=$&t1
* loip's edges, preset: an output that does not cross 10 % and 90 % of vdd prints rise_ps / fall_ps 0
let m_r1 = 0
let m_r2 = 0
let m_f1 = 0
let m_f2 = 0
meas tran m_r1 when v(loip)=$&vlo rise=1 td=$&t0
if m_r1 gt 0
  meas tran m_r2 when v(loip)=$&vhi rise=1 td=$&m_r1
end
meas tran m_f1 when v(loip)=$&vhi fall=1 td=$&t0
if m_f1 gt 0
  meas tran m_f2 when v(loip)=$&vlo fall=1 td=$&m_f1
end
* pin load: the LO-frequency component of ip's current against that of a 4 um NMOS gate
let wt = 2*pi*fc*time
let ps = i(vip)*sin(wt)
let pc = i(vip)*cos(wt)
let rs = i(vref)*sin(wt)
let rc = i(vref)*cos(wt)
meas tran m_ps avg ps from=$&t0 to=$&t1
meas tran m_pc avg pc from=$&t0 to=$&t1
meas tran m_rs avg rs from=$&t0 to=$&t1
meas tran m_rc avg rc from=$&t0 to=$&t1
let duty_loip_pct = 100*m_ip
let duty_loin_pct = 100*m_in
let duty_loqp_pct = 100*m_qp
let duty_loqn_pct = 100*m_qn
let rise_ps = 0
if m_r2 gt m_r1
  let rise_ps = 1e12*(m_r2-m_r1)
end
let fall_ps = 0
if m_f2 gt m_f1
  let fall_ps = 1e12*(m_f2-m_f1)
end
let power_mw = 1e3*m_p
let pin_load_ratio = sqrt(m_ps^2+m_pc^2)/sqrt(m_rs^2+m_rc^2)
print duty_loip_pct duty_loin_pct duty_loqp_pct duty_loqn_pct rise_ps fall_ps power_mw pin_load_ratio
* the four outputs in the window: duty extremes (of the duties above), full swing, and the I/Q of
* their fundamentals
let dmin = duty_loip_pct
let dmax = duty_loip_pct
foreach du duty_loin_pct duty_loqp_pct duty_loqn_pct
  if $du lt dmin
    let dmin = $du
  end
  if $du gt dmax
    let dmax = $du
  end
end
let nsw = 0
foreach o loip loin loqp loqn
  meas tran m_mx max v($o) from=$&t0 to=$&t1
  meas tran m_mn min v($o) from=$&t0 to=$&t1
  if (m_mx gt 0.8*vd) & (m_mn lt 0.2*vd)
    let nsw = nsw + 1
  end
end
let duty_min_pct = dmin
let duty_max_pct = dmax
let duty_dev_pct = abs(dmin - 50)
if abs(dmax - 50) gt duty_dev_pct
  let duty_dev_pct = abs(dmax - 50)
end
let gates_switched = nsw
let li = v(loip) - v(loin)
let lq = v(loqp) - v(loqn)
let ci = li*cos(wt)
let si = li*sin(wt)
let cq = lq*cos(wt)
let sq = lq*sin(wt)
meas tran m_ci avg ci from=$&t0 to=$&t1
meas tran m_si avg si from=$&t0 to=$&t1
meas tran m_cq avg cq from=$&t0 to=$&t1
meas tran m_sq avg sq from=$&t0 to=$&t1
let xi = m_ci - j(m_si)
let xq = m_cq - j(m_sq)
let iq_out_deg = ph(xi/xq)*180/pi - 90
print duty_min_pct duty_max_pct duty_dev_pct gates_switched iq_out_deg
* shortest pulse: each rise to the next fall of each output over the whole run (outputs start low, so
* rise k and fall k bound pulse k); the pulses counted are those that end, by the falls in the sampled
* waveform (a short run ends with the outputs running)
let minw = 1
let npulse = 0
let n = length(time)
foreach o loip loin loqp loqn
  let h = v($o) gt th
  let dh = h[1,n-1] - h[0,n-2]
  let nr = mean(dh lt 0)*(n-1)
  let k = 1
  while k le nr
    meas tran m_w trig v($o) val=$&th rise=$&k targ v($o) val=$&th fall=$&k
    if m_w/per lt minw
      let minw = m_w/per
    end
    let npulse = npulse + 1
    let k = k + 1
  end
end
let min_pulse_pct = 100*minw
print npulse min_pulse_pct
.endc
.end
