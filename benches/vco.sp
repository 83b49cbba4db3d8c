MEELO vco block bench: one band (8) at vtune = vmid, tank frequency, swing, supply current, vtune's current, standby
* vco + coil, fed by the bias block (ib_vco, as in the loop) on its own supply, div2 as the tank's load
* (ib from bias ib_cml0, its own supply) with the loop's 12 um gate loads on I and Q; so idd counts the
* VCO alone.
* Figures: f_vco_ghz and f_lo_ghz (rising zero crossings over 16 VCO periods from 3 ns), amp_mv (peak
* of one tank node about its mean), vcm_v (its mean), idd_ma and power_mw (VCO supply, mean), all over
* those 16 periods; vba_v and vbb_v (the varactor slices' gate references) and ivt_op_na (the mean current that vtune's
* source delivers into the running VCO: gate oxide, channel junctions, park switches; it adds to the
* pump's leakage in lock), both over 144 whole periods from 20 ns, after the varactor gates' ~3 ns
* bias RC has settled. The varactor's channel carries ~0.7 mA at 2 f_VCO, so the mean is a small
* difference: over a part-period window it is off by ~1 uA, and 32-period means from 20, 30 and 40 ns
* differ by ~25 nA (tt), which is this figure's resolution; off_ua (VCO
* supply current with en low, park low and the bias off; operating point), and the steady state for the
* loop bench's preset at the first rising differential zero crossing after 6 ns: ic_tp_v, ic_tn_v
* (tank nodes) and ic_il_ma (coil current, from tp to tn).
* Park (standby: en low, park high, the bias off; operating points at vtune 0.35, 0.575 and 0.80 V, at
* the corner's temperature and again at 85 C at the corner's process and supply, the relock budget's
* condition, architecture section 3):
*   park_ivt_85c_035_pa, park_ivt_85c_0575_pa, park_ivt_85c_080_pa  the current that vtune's source
*       delivers into the parked VCO at 85 C (varactor gates and junctions, the copy's input gates);
*       park_ivt_85c_max_pa the largest magnitude of the three (budget 10 pA, DR-5)
*   park_ivt_na      the same at the corner's temperature, vtune 0.575 V
*   park_dv_mv       largest |varactor gate - vtune| over the four gates, the three vtunes and both
*                    temperatures (the oxide in park, <= 100 mV, DR-5)
*   park_tank_mv     largest level of a tank node in park (held at vss), over the same points
*   park_idd_ua      the VCO's largest supply current in park at 85 C over the three vtunes (the copy
*                    of vtune and leakage)
.include benches/tmax.inc
.param en_on = 1 park_on = 0
Vdd vdd 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vddb vddb 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd*en_on}
Vpark park 0 {vdd*park_on}
Vt vtune 0 0.575
Vb0 band0 0 0
Vb1 band1 0 0
Vb2 band2 0 0
Vb3 band3 0 {vdd}
Xbias en ib_cp ib_vco ib_cml0 ib_cml1 ib_cml2 ib_cml3 ib_cml4 vmid vddb vss bias
* bias outputs not used here end in resistors (10 uA into 50 k ~ a consumer diode's 0.5 V)
Rcp ib_cp vss 50k
Rc1 ib_cml1 vss 50k
Rc2 ib_cml2 vss 50k
Rc3 ib_cml3 vss 50k
Rc4 ib_cml4 vss 50k
Xvco tp tn vtune band0 band1 band2 band3 park ib_vco en vdd vss vco
Xl tp tn vss coil
Xdiv2 tp tn ip in qp qn ib_cml0 en vdd2 vss div2
XLip vss ip vss vss sg13_lv_nmos w=12u l=0.13u ng=4
XLin vss in vss vss sg13_lv_nmos w=12u l=0.13u ng=4
XLqp vss qp vss vss sg13_lv_nmos w=12u l=0.13u ng=4
XLqn vss qn vss vss sg13_lv_nmos w=12u l=0.13u ng=4
Ik tp tn PULSE(0 1.5m 10p 10p 10p 200p)
* div2 kick: 200 uA out of ip for 300 ps (~0.1 V on one load) breaks the latches' symmetric state,
* which an ideally balanced simulation can hold for many cycles (seen at ss); noise does it in silicon
Ikd ip vss PULSE(0 200u 10p 10p 10p 300p)
.tran 2p 60n 0 {tmax}
.control
run
let vd = v(tp) - v(tn)
let vi = v(ip) - v(in)
let w1 = -1
let w2 = -1
let u1 = -1
let u2 = -1
let z = -1
meas tran w1 when vd=0 rise=1 td=3n > /dev/null
meas tran w2 when vd=0 rise=17 td=3n > /dev/null
meas tran u1 when vi=0 rise=1 td=3n > /dev/null
meas tran u2 when vi=0 rise=8 td=3n > /dev/null
let za = -1
let zb = -1
meas tran za when vd=0 rise=1 td=20n > /dev/null
meas tran zb when vd=0 rise=145 td=20n > /dev/null
meas tran vmx max v(tp) from=$&w1 to=$&w2 > /dev/null
meas tran vmn min v(tp) from=$&w1 to=$&w2 > /dev/null
meas tran vav avg v(tp) from=$&w1 to=$&w2 > /dev/null
meas tran iav avg i(vdd) from=$&w1 to=$&w2 > /dev/null
meas tran vbav avg v(xvco.vba) from=$&za to=$&zb > /dev/null
meas tran vbbav avg v(xvco.vbb) from=$&za to=$&zb > /dev/null
meas tran itav avg i(vt) from=$&za to=$&zb > /dev/null
meas tran z when vd=0 rise=1 td=6n > /dev/null
if (w1 > 0) & (w2 > w1)
  let f = 16/(w2 - w1)/1e9
  echo "f_vco_ghz = $&f"
else
  echo "note: no 16 VCO periods after 3 ns"
end
if (u1 > 0) & (u2 > u1)
  let fl = 7/(u2 - u1)/1e9
  echo "f_lo_ghz = $&fl"
end
let amp = (vmx - vmn)/2*1e3
let idd = -iav*1e3
let pw = idd*mean(v(vdd))
let ivt = -itav*1e9
echo "amp_mv = $&amp"
echo "vcm_v = $&vav"
echo "idd_ma = $&idd"
echo "power_mw = $&pw"
echo "vba_v = $&vbav"
echo "vbb_v = $&vbbav"
echo "ivt_op_na = $&ivt"
if z > 0
  meas tran icp find v(tp) at=$&z > /dev/null
  meas tran icn find v(tn) at=$&z > /dev/null
  meas tran icl find i(l.xl.l1) at=$&z > /dev/null
  let icl = icl*1e3
  echo "ic_tp_v = $&icp"
  echo "ic_tn_v = $&icn"
  echo "ic_il_ma = $&icl"
end
alterparam en_on = 0
reset
op
let ioff = -i(vdd)*1e6
echo "off_ua = $&ioff"
alterparam park_on = 1
reset
* vtune at 0.35, 0.575 and 0.80 V: first at the corner's temperature
dc vt 0.35 0.80 0.225
let dv = vector(4)
let dv[0] = vecmax(abs(v(xvco.gap) - v(vtune)))
let dv[1] = vecmax(abs(v(xvco.gan) - v(vtune)))
let dv[2] = vecmax(abs(v(xvco.gbp) - v(vtune)))
let dv[3] = vecmax(abs(v(xvco.gbn) - v(vtune)))
let a = vecmax(dv)*1e3
set dvc = "$&a"
let a = max(vecmax(abs(v(tp))), vecmax(abs(v(tn))))*1e3
set tkc = "$&a"
let ivt = -i(vt)*1e9
let a = ivt[1]
echo "park_ivt_na = $&a"
* then at 85 C (the relock budget's temperature) at the corner's process and supply
option temp=85
dc vt 0.35 0.80 0.225
let ivt = -i(vt)*1e12
let a = ivt[0]
echo "park_ivt_85c_035_pa = $&a"
let a = ivt[1]
echo "park_ivt_85c_0575_pa = $&a"
let a = ivt[2]
echo "park_ivt_85c_080_pa = $&a"
let a = vecmax(abs(ivt))
echo "park_ivt_85c_max_pa = $&a"
let dv = vector(5)
let dv[0] = vecmax(abs(v(xvco.gap) - v(vtune)))*1e3
let dv[1] = vecmax(abs(v(xvco.gan) - v(vtune)))*1e3
let dv[2] = vecmax(abs(v(xvco.gbp) - v(vtune)))*1e3
let dv[3] = vecmax(abs(v(xvco.gbn) - v(vtune)))*1e3
let dv[4] = $dvc
let a = vecmax(dv)
echo "park_dv_mv = $&a"
let a = max(max(vecmax(abs(v(tp))), vecmax(abs(v(tn))))*1e3, $tkc)
echo "park_tank_mv = $&a"
let idd = -i(vdd)*1e6
let a = vecmax(idd)
echo "park_idd_ua = $&a"
.endc
.end
