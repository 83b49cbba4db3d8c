MEELO lobuf bench: ideal CML I/Q at 1.9 GHz into lobuf, 16 um switch-gate loads, en toggled
* Inputs: cm vdd - 0.2 V, 0.2 V peak a side, Q lags I by 90 deg (as div2 makes it); ib an ideal 10 uA.
* en: on at 0.1 ns, steady window 15.8-20.0 ns (8 periods: duty, edges, power; power includes ib), then
* off, on, a 3.8 ns blip off, off again, at other LO phases (see the pwl). Prints duty_*_pct, rise/fall
* 10-90 % (ps) of loip, power_mw, pin_load_ratio (ip's 1.9 GHz current over a 4 um NMOS gate's),
* and min_pulse_pct: the shortest pulse of any output over the whole run, gating on and off included.
.include tmax.inc
.param f = 1.9e9 per = {1/f}
vsup vdd 0 {vdd}
iib vdd ib 10u
vip ip 0 sin({vdd-0.2} 0.2 {f} 0 0 0)
vin in 0 sin({vdd-0.2} 0.2 {f} 0 0 180)
vqp qp 0 sin({vdd-0.2} 0.2 {f} 0 0 -90)
vqn qn 0 sin({vdd-0.2} 0.2 {f} 0 0 90)
* en edges (LO phase in periods T from t = 0): on at 0.1 ns; off at 40.30 T; on at 70.55 T; off at 100.80 T;
* on again at 108.05 T (a 3.8 ns blip, the gates just closing); off at 140.425 T. Edge phases 0.30, 0.55,
* 0.80, 0.05, 0.425 of a period.
ven en 0 pwl(0 0 0.1n 0 0.12n {vdd} {40.3*per} {vdd} {40.3*per+20p} 0 {70.55*per} 0 {70.55*per+20p} {vdd}
+ {100.8*per} {vdd} {100.8*per+20p} 0 {108.05*per} 0 {108.05*per+20p} {vdd} {140.425*per} {vdd} {140.425*per+20p} 0)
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
.tran 1p {175*per} 0 {tmax}
.control
run
let per = 1/1.9e9
let vd = v(vdd)[0]
let th = 0.5*vd
let vlo = 0.1*vd
let vhi = 0.9*vd
* steady window: 8 whole periods, 30 T to 38 T
let t0 = 30*per
let t1 = 38*per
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
meas tran m_r1 when v(loip)=$&vlo rise=1 td=$&t0
meas tran m_r2 when v(loip)=$&vhi rise=1 td=$&m_r1
meas tran m_f1 when v(loip)=$&vhi fall=1 td=$&t0
meas tran m_f2 when v(loip)=$&vlo fall=1 td=$&m_f1
* pin load: 1.9 GHz component of ip's current against that of a 4 um NMOS gate
let wt = 2*pi*1.9e9*time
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
let rise_ps = 1e12*(m_r2-m_r1)
let fall_ps = 1e12*(m_f2-m_f1)
let power_mw = 1e3*m_p
let pin_load_ratio = sqrt(m_ps^2+m_pc^2)/sqrt(m_rs^2+m_rc^2)
print duty_loip_pct duty_loin_pct duty_loqp_pct duty_loqn_pct rise_ps fall_ps power_mw pin_load_ratio
* shortest pulse: each rise to the next fall of each output over the whole run (outputs start and end
* low, so rise k and fall k bound pulse k); the number of rises comes from the sampled waveform
let minw = 1
let npulse = 0
let n = length(time)
foreach o loip loin loqp loqn
  let h = v($o) gt th
  let dh = h[1,n-1] - h[0,n-2]
  let nr = mean(dh gt 0)*(n-1)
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
