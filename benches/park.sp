MEELO park bench: standby entry, the parked leakage and the wake, as vtune sees them (R-9)
* vco + coil + div2 + lf + cp on transistors, fed by the bias block, at the corner's process and supply.
* Run at 85 C, the relock row's condition: signoff sim signoff/meelo.toml park --corner tt --at temp=85
* (the deck sets no temperature of its own). A design aid: `make park` runs it at tt, ss and ff at 85 C
* and holds its figures to the relock budget of architecture section 3; the relock bench runs it first.
*
* The order is rtl/standby.sv's (DR-7, R-5): lo_en falls one reference cycle before CMD_SLEEP (the LO
* buffer is not in this bench: it loads div2 only through its gates, as the 12 um loads below stand for);
* on CMD_SLEEP's reference edge hold, the PFD's rst and park rise and en_bias and en_rf fall together (the
* PFD is held in rst throughout: up = dn = 0, upb = dnb = 1, as it drives the pump). Wake (CMD_UP):
* en_bias rises first, en_rf rises and park falls T_BIAS = 19 reference cycles (253.3 ns) later; hold
* stays high (it falls only at CMD_CLOSE, after the bias and the VCO have run 0.5 us).
* Before the entry the loop is in lock: the pump idle (hold low, no pulse), the filter charged to v0 at
* every node (.ic), the VCO running on it in band 8 at the corner.
*
* Three filter levels v0: the tuning window's ends and middle, 0.35, 0.575 and 0.80 V. At each, four runs:
*   1. the running VCO on the filter at v0 and at v0 + dk (dk = 10 mV), 11 ns each at the shared TMAX: the
*      frequency over 16 periods from 6 ns and the local K = (f(v0 + dk) - f(v0)) / dk (the same start
*      and step pattern, so the transient's own frequency bias cancels in the difference);
*   2. the entry: 10 ns of the running VCO, CMD_SLEEP at 10 ns, the parked interval to 160 ns;
*   3. the wake from the parked operating point with the bias up (en_bias has run T_BIAS cycles; the
*      bias block drives nothing that reaches vtune while en_rf is low and the pump holds): en_rf up
*      and park down at 1 ns, 35 ns of the running VCO. The parked point is the state after a long
*      standby (every floating node where its leakage takes it), the filter held at v0 by .ic.
*   4. the parked operating point (bias off) with vtune held at v0 by a source: its current is the
*      leakage that the filter sees over the standby.
* Run 2 uses a 20 ps step limit: it reads charge, not frequency (the step is set by the truncation error
* while the tank swings). Run 3 keeps the shared TMAX: at ff, 85 C, v0 0.80 V the tank's start from the
* rail stopped on a step too small at 20 ps (its 1 ns and 200 ps trials too, scratch decks of the park).
* The step of vtune is read as the filter's charge level, v_eq = sum(C_i v_i) / sum(C_i) over lf's C1,
* C2 and C3 (their cap_cmim areas: every MIM of the filter moves together with the corner, so the
* area ratio is the capacitance ratio): the level that vtune settles to once R1 and R3 have spread a
* step over the filter (~2 us, against the 150 ns of the parked interval simulated here), and blind to
* the VCO's ripple on C3 (0.4 % of the weight). The pump's and the VCO's own small capacitance at the
* filter's nodes are left out (< 0.1 % of C_tot).
*
* Figures at each v0 = 035, 0575, 080 (mV of the filter's level, ppm of the LO through the local K):
*   f_vco_V_ghz        the running VCO before the entry
*   k_V_mhz_v          local K at the VCO at v0 (dk = 10 mV)
*   entry_V_mv, entry_V_ppm   filter level after the entry and the parked settling, less before it
*   wake_V_mv, wake_V_ppm     filter level 35 ns after the wake, less the parked level
*   leak_V_pa          the current into the filter at the parked operating point (vtune held at v0):
*                      positive charges it up; split as leak_pump_V_pa (the pump's out, in hold),
*                      leak_vco_V_pa (the VCO's vtune pin: varactors and the park's devices) and the
*                      filter's own (the rest: its fast switch's junctions)
*   park_idd_ua        the supply current of vco, div2, cp and bias at the parked point (v0 = 0.575 V)
* and the worst magnitude over the three levels: entry_ppm, wake_ppm, leak_pa, leak_pump_pa, leak_vco_pa.
.include benches/tmax.inc
* Each control is a level A from t = 0, B from the entry at tsl and C from the wake at trf (values 0/1 of
* vdd); the runs below set them.
.param v0 = 0.575 dk = 0 rh = 1e12
.param ebA = 1 ebB = 0 ebC = 0 erA = 1 erB = 0 erC = 0 pkA = 0 pkB = 1 pkC = 1 hdA = 0 hdB = 1
.param tsl = 10n trf = 1
* the times for the control block
.csparam tmax = {tmax}
* ---- supplies: one a block, so the parked current can be read a block at a time ----
Vdv vdd_v 0 {vdd}
Vdd vdd_d 0 {vdd}
Vdc vdd_c 0 {vdd}
Vdb vdd_b 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0
* ---- the logic's controls (edges of 50 ps, as a kit cell drives them) ----
Venb en_b 0 PWL(0 {vdd*ebA} {tsl} {vdd*ebA} {tsl+50p} {vdd*ebB} {trf} {vdd*ebB} {trf+50p} {vdd*ebC})
Venr en_r 0 PWL(0 {vdd*erA} {tsl} {vdd*erA} {tsl+50p} {vdd*erB} {trf} {vdd*erB} {trf+50p} {vdd*erC})
Vpark park 0 PWL(0 {vdd*pkA} {tsl} {vdd*pkA} {tsl+50p} {vdd*pkB} {trf} {vdd*pkB} {trf+50p} {vdd*pkC})
Vhold hold 0 PWL(0 {vdd*hdA} {tsl} {vdd*hdA} {tsl+50p} {vdd*hdB})
* band 8: the middle of the bank
Vb0 band0 0 0
Vb1 band1 0 0
Vb2 band2 0 0
Vb3 band3 0 {vdd}
* ---- bias ----
Xbias en_b ib_cp ib_vco ib_cml0 ib_cml1 ib_cml2 ib_cml3 ib_cml4 vmid vdd_b 0 bias
* bias outputs not used here end in resistors (10 uA into 50 k ~ a consumer diode's 0.5 V)
Rc1 ib_cml1 0 50k
Rc2 ib_cml2 0 50k
Rc3 ib_cml3 0 50k
Rc4 ib_cml4 0 50k
* ---- pump (trim code 5, ~21 uA: the design point), PFD held in rst; the filter; the VCO ----
Xcp lo hi lo hi ib_cp hi lo hi lo lo hold lo vmid cpo vt_lo vt_hi vdd_c 0 cp
* 0 V ammeters: the pump's current into the filter, and the filter's into the VCO's vtune pin
Vscp cpo fin 0
Xlf fin lo vtune vdd_c 0 lf
Vsvt vtune vtv 0
Xvco tp tn vtv band0 band1 band2 band3 park ib_vco en_r vdd_v 0 vco
Xl tp tn 0 coil
Xdiv2 tp tn ip in qp qn ib_cml0 en_r vdd_d 0 div2
XLip 0 ip 0 0 sg13_lv_nmos w=12u l=0.13u ng=4
XLin 0 in 0 0 sg13_lv_nmos w=12u l=0.13u ng=4
XLqp 0 qp 0 0 sg13_lv_nmos w=12u l=0.13u ng=4
XLqn 0 qn 0 0 sg13_lv_nmos w=12u l=0.13u ng=4
* ---- vtune held at v0 for the leakage point only (rh = 1 mohm there, 1 Tohm in the transients) ----
Vh vh 0 {v0}
Rh vh vtune {rh}
* ---- start kicks: a balanced simulated tank can sit still; noise starts it in silicon. The same kick
*      ~1 ns after the tank is released at the wake ----
Ik tp tn PULSE(0 1.5m 10p 10p 10p 200p)
Ikw tp tn PULSE(0 1.5m {trf+1n} 10p 10p 200p)
Ikd ip 0 PULSE(0 200u 10p 10p 10p 300p)
Ikdw ip 0 PULSE(0 200u {trf+1n} 10p 10p 300p)
* ---- the filter charged to v0 (+ dk in run 2) at every node ----
.ic v(fin)={v0+dk} v(xlf.m1)={v0+dk} v(xlf.c1t)={v0+dk} v(vtune)={v0+dk} v(cpo)={v0+dk} v(vtv)={v0+dk}
.control
* the filter's C1 : C2 : C3 by cap_cmim area (blocks/lf.sp)
let a1 = 639*639
let a2 = 130.4*130.4
let a3 = 40.6*40.6
let at = a1 + a2 + a3
let wc = vector(3)
let wc[0] = 0.35
let wc[1] = 0.575
let wc[2] = 0.80
* kept across the runs' plots (a run's own vectors vanish with its plot)
let ntag = 0
let fv = 0
let fk = 0
let ppmv = 0
let vpre = 0
let vpk = 0
let vw0 = 0
let vw1 = 0
let entry_w = 0
let wake_w = 0
let leak_w = 0
let lpump_w = 0
let lvco_w = 0
foreach tag 035 0575 080
  let vv = const.wc[const.ntag]
  let const.ntag = const.ntag + 1
  * 1. the running VCO on the filter at v0, then at v0 + dk: the local K (16 periods from 6 ns, the step
  *    of the frequency benches)
  alterparam v0 = $&vv
  alterparam dk = 0
  alterparam rh = 1e12
  alterparam tsl = 1
  alterparam trf = 2
  alterparam ebA = 1
  alterparam erA = 1
  alterparam pkA = 0
  alterparam hdA = 0
  reset
  tran 2p 11n 0 $&tmax
  let vd = v(tp) - v(tn)
  meas tran w1 when vd=0 rise=1 td=6n > /dev/null
  meas tran w2 when vd=0 rise=17 td=6n > /dev/null
  let const.fv = 16/(w2 - w1)
  let fg = const.fv/1e9
  echo "f_vco_{$tag}_ghz = $&fg"
  alterparam dk = 0.01
  reset
  tran 2p 11n 0 $&tmax
  let vd = v(tp) - v(tn)
  meas tran w1 when vd=0 rise=1 td=6n > /dev/null
  meas tran w2 when vd=0 rise=17 td=6n > /dev/null
  let const.fk = 16/(w2 - w1)
  let kv = (const.fk - const.fv)/0.01
  let kmhz = kv/1e6
  echo "k_{$tag}_mhz_v = $&kmhz"
  let const.ppmv = kv/const.fv*1e6
  * 2. the entry: 10 ns running, then CMD_SLEEP; the parked interval to 160 ns
  alterparam dk = 0
  alterparam tsl = 10n
  alterparam trf = 1
  alterparam ebB = 0
  alterparam erB = 0
  alterparam pkB = 1
  alterparam hdB = 1
  reset
  tran 2p 160n 0 20p
  let veq = (a1*v(xlf.c1t) + a2*v(fin) + a3*v(vtune))/at
  meas tran x1 find veq at=9.9n > /dev/null
  meas tran x2 find veq at=159.9n > /dev/null
  let const.vpre = x1
  let const.vpk = x2
  * 3. the wake: from the parked point with the bias up (en_bias has run T_BIAS cycles: the bias block
  *    drives nothing that reaches vtune while en_rf is low and the pump holds), en_rf up and park down
  *    at 1 ns, 35 ns of the running VCO
  alterparam tsl = 0.1n
  alterparam trf = 1n
  alterparam ebA = 1
  alterparam ebB = 1
  alterparam ebC = 1
  alterparam erA = 0
  alterparam erB = 0
  alterparam erC = 1
  alterparam pkA = 1
  alterparam pkB = 1
  alterparam pkC = 0
  alterparam hdA = 1
  alterparam hdB = 1
  reset
  tran 2p 36n 0 $&tmax
  let veq = (a1*v(xlf.c1t) + a2*v(fin) + a3*v(vtune))/at
  meas tran x1 find veq at=0.9n > /dev/null
  meas tran x2 find veq at=35.9n > /dev/null
  let const.vw0 = x1
  let const.vw1 = x2
  let em = (const.vpk - const.vpre)*1e3
  let ep = (const.vpk - const.vpre)*const.ppmv
  let wm = (const.vw1 - const.vw0)*1e3
  let wp = (const.vw1 - const.vw0)*const.ppmv
  echo "entry_{$tag}_mv = $&em"
  echo "entry_{$tag}_ppm = $&ep"
  echo "wake_{$tag}_mv = $&wm"
  echo "wake_{$tag}_ppm = $&wp"
  if abs(ep) gt const.entry_w
    let const.entry_w = abs(ep)
  end
  if abs(wp) gt const.wake_w
    let const.wake_w = abs(wp)
  end
  * 4. the parked operating point (bias off), vtune held at v0
  alterparam ebA = 0
  alterparam erA = 0
  alterparam pkA = 1
  alterparam hdA = 1
  alterparam tsl = 1
  alterparam trf = 2
  alterparam rh = 1e-3
  reset
  op
  let ltot = i(vh)*1e12
  let lp = i(vscp)*1e12
  let lv = -i(vsvt)*1e12
  echo "leak_{$tag}_pa = $&ltot"
  echo "leak_pump_{$tag}_pa = $&lp"
  echo "leak_vco_{$tag}_pa = $&lv"
  if abs(ltot) gt const.leak_w
    let const.leak_w = abs(ltot)
  end
  if abs(lp) gt const.lpump_w
    let const.lpump_w = abs(lp)
  end
  if abs(lv) gt const.lvco_w
    let const.lvco_w = abs(lv)
  end
  if const.ntag eq 2
    let idd = -(i(vdv) + i(vdd) + i(vdc) + i(vdb))*1e6
    echo "park_idd_ua = $&idd"
  end
end
echo "entry_ppm = $&entry_w"
echo "wake_ppm = $&wake_w"
echo "leak_pa = $&leak_w"
echo "leak_pump_pa = $&lpump_w"
echo "leak_vco_pa = $&lvco_w"
.endc
.end
