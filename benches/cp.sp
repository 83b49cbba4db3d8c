MEELO cp bench: Icp up/dn and mismatch over the window, fast, hold leakage, force, vt trip points
* Each instance has its own 10 uA into ib (as the bias block's PMOS output) and its own 0 V sense
* source in series with out; every out is held at vo by one ideal source, swept 0.25-0.95 V.
*   xu0/xd0: up on / dn on, trim code 0 (PFD levels: up = vdd, upb = 0 or dn = vdd, dnb = 0)
*   xu7/xd7: the same at code 7;  xuf/xdf: code 0 with fast = 1
*   xh0: hold = 1, up = dn = 0 (PFD held in rst);  xh1: hold = 1, up = dn = 1 (out switches on)
*   xf: force = 1, up = dn = 0;  comparator trip points read on xu0, their hold levels on xh0
*   xt: a short transient, out at 0.575 V, up and dn pulsed together as the PFD does in lock
*       (0.35 ns, 75 MHz, 60 ps edges): net charge into out per cycle and the static phase offset
*       the loop needs to cancel it (q / Icp)
* Figures: icp_up_V_ua, icp_dn_V_ua, mismatch_V_pct (V = 030, 0575, 085; 100 (up - dn)/dn),
* icp_code7_ua, mismatch_code7_030_pct .. _085_pct, icp_fast_up_ua, icp_fast_dn_ua, leak_hold_pa,
* leak_hold_on_pa (into out, at the corner's temperature), force_ron_030_ohm, force_ron_085_ohm,
* vt_lo_trip_v, vt_hi_trip_v, vt_lo_hold_030_v, vt_hi_hold_085_v, idd_hold_ua (xh0), idd_idle_ua (xf: force on, up = dn = 0), qnet_fc,
* offset_ps.
.include tmax.inc
.csparam tmax = {tmax}
vdd vdd 0 {vdd}
vmid vmid 0 0.575
vo out 0 0.575
vhi hi 0 {vdd}
vlo lo 0 0
* ---- DC instances ----
xu0 hi lo lo hi ib1 lo lo lo lo lo lo vmid o1 l1 h1 vdd 0 cp
xd0 lo hi hi lo ib2 lo lo lo lo lo lo vmid o2 l2 h2 vdd 0 cp
xu7 hi lo lo hi ib3 hi hi hi lo lo lo vmid o3 l3 h3 vdd 0 cp
xd7 lo hi hi lo ib4 hi hi hi lo lo lo vmid o4 l4 h4 vdd 0 cp
xuf hi lo lo hi ib5 lo lo lo hi lo lo vmid o5 l5 h5 vdd 0 cp
xdf lo hi hi lo ib6 lo lo lo hi lo lo vmid o6 l6 h6 vdd 0 cp
xh0 lo hi lo hi ib7 lo lo lo lo hi lo vmid o7 vtlo vthi vddh 0 cp
vddh vddh 0 {vdd}
xh1 hi lo hi lo ib8 lo lo lo lo hi lo vmid o8 l8 h8 vdd 0 cp
xf lo hi lo hi ib9 lo lo lo lo lo hi vmid o9 l9 h9 vddf 0 cp
vddf vddf 0 {vdd}
i1 vdd ib1 10u
i2 vdd ib2 10u
i3 vdd ib3 10u
i4 vdd ib4 10u
i5 vdd ib5 10u
i6 vdd ib6 10u
i7 vdd ib7 10u
i8 vdd ib8 10u
i9 vdd ib9 10u
* sense sources: current from the cp into out (positive = charging out)
vs1 o1 out 0
vs2 o2 out 0
vs3 o3 out 0
vs4 o4 out 0
vs5 o5 out 0
vs6 o6 out 0
vs7 o7 out 0
vs8 o8 out 0
vs9 o9 out 0
* ---- transient instance: its own out source at 0.575 V ----
xt upt upbt dnt dnbt ibt lo lo lo lo lo lo vmid ot lt ht vdd 0 cp
it vdd ibt 10u
vst ot 0 0.575
vupt upt 0 pulse(0 {vdd} 2n 60p 60p 0.29n 13.333n)
vupbt upbt 0 pulse({vdd} 0 2n 60p 60p 0.29n 13.333n)
vdnt dnt 0 pulse(0 {vdd} 2n 60p 60p 0.29n 13.333n)
vdnbt dnbt 0 pulse({vdd} 0 2n 60p 60p 0.29n 13.333n)
.control
dc vo 0.25 0.95 0.0025
* index of 0.30 V = 20, 0.575 V = 130, 0.85 V = 240
let iu = i(vs1)
let id = -i(vs2)
let iu7 = i(vs3)
let id7 = -i(vs4)
let mm = 100*(iu-id)/id
let mm7 = 100*(iu7-id7)/id7
let a = iu[20]*1e6
echo "icp_up_030_ua = $&a"
let a = id[20]*1e6
echo "icp_dn_030_ua = $&a"
let a = mm[20]
echo "mismatch_030_pct = $&a"
let a = iu[130]*1e6
echo "icp_up_0575_ua = $&a"
let a = id[130]*1e6
echo "icp_dn_0575_ua = $&a"
let a = mm[130]
echo "mismatch_0575_pct = $&a"
let a = iu[240]*1e6
echo "icp_up_085_ua = $&a"
let a = id[240]*1e6
echo "icp_dn_085_ua = $&a"
let a = mm[240]
echo "mismatch_085_pct = $&a"
let a = iu7[130]*1e6
echo "icp_code7_ua = $&a"
let a = mm7[20]
echo "mismatch_code7_030_pct = $&a"
let a = mm7[130]
echo "mismatch_code7_0575_pct = $&a"
let a = mm7[240]
echo "mismatch_code7_085_pct = $&a"
let a = i(vs5)[130]*1e6
echo "icp_fast_up_ua = $&a"
let a = -i(vs6)[130]*1e6
echo "icp_fast_dn_ua = $&a"
let a = i(vs7)[130]*1e12
echo "leak_hold_pa = $&a"
let a = i(vs8)[130]*1e12
echo "leak_hold_on_pa = $&a"
* force: current out of out into vmid at out = 0.30 and 0.85 V (vmid = 0.575 V)
let a = abs((0.3-0.575)/i(vs9)[20])
echo "force_ron_030_ohm = $&a"
let a = abs((0.85-0.575)/i(vs9)[240])
echo "force_ron_085_ohm = $&a"
* supply current from the cp's vdd pin (the 10 uA into ib comes from the bias block on top)
let a = -i(vddh)[130]*1e6
echo "idd_hold_ua = $&a"
let a = -i(vddf)[130]*1e6
echo "idd_idle_ua = $&a"
meas dc vt_lo_trip_v WHEN v(l1)=0.6 FALL=1
meas dc vt_hi_trip_v WHEN v(h1)=0.6 RISE=1
* comparator outputs in hold, at out = 0.30 and 0.85 V (both off: expected 0)
let a = v(vtlo)[20]
echo "vt_lo_hold_030_v = $&a"
let a = v(vthi)[240]
echo "vt_hi_hold_085_v = $&a"
tran 2p 42n 0 $&tmax
* charge into out over the third cycle (28.67-42 ns), net of up and dn
meas tran qnet_c INTEG i(vst) FROM=28.6667n TO=42n
let a = -qnet_c*1e15
* (i(vst) is the current into ot through vst from the cp side: charge into out = -integral)
echo "qnet_fc = $&a"
let b = -qnet_c/21e-6*1e12
echo "offset_ps = $&b"
.endc
.end
