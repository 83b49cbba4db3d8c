MEELO cp bench: Icp at every code, up/dn mismatch over the window, fast, the dummy node, hold, force, vt trip points
* DC only. Every pump instance has its own out sense source (vs_NAME, current from the pump into out
* positive) into one node out, held at vo, swept 0.25-0.95 V. Each instance's ib is the transistor
* bias block's ib_cp current at the corner (into a replica of the pump's reference diode, copied by an
* F source); vmid is the bias block's (the force instance has its own 0.575 V, since it ties out to it).
* Instances (pump inputs as the PFD drives them: up on = up 1, upb 0; dn on = dn 1, dnb 0):
*   uC      up on, code C = 0..15 (code = 8 trim3 + 4 trim2 + 2 trim1 + trim0)
*   dC      dn on, codes 0, 7, 15;   ufC, dfC  up on / dn on with fast, codes 0 and 15
*   idle    up = dn = 0, code 5;  h0  hold = 1, up = dn = 0 (the PFD held in rst), own supply
*   h1      hold = 1 with up = dn = 1 (out switches closed): the case the hold-leakage figure must
*           flag (it reads nA)
*   f       force = 1, up = dn = 0, own supply
*   s       standby as the logic leaves the pump with the bias block off: hold = 1, up = dn = 0, ib fed
*           nothing, vmid at vdd (the bias block's vmid divider floats there with en low), own supply
* Figures (window indices: 0.30 V = 10, 0.575 V = 65, 0.85 V = 120):
*   icp_codeC_ua (up, at 0.575 V), icp_dn_codeC_ua, icp_fast_up_codeC_ua, icp_fast_dn_codeC_ua
*   icp_fast_ratio_codeC  icp_fast_up_codeC_ua / icp_codeC_ua at 0.575 V (the gear's x16), codes 0, 15
*   idd_fast15_ua  uf15's own supply at 0.575 V (the pump with fast at code 15, up on; the bias
*   block's 10 uA into ib on top)
*   mismatch_codeC_V_pct  100 (up - dn) / dn at V = 030, 0575, 085; mismatch_max_pct the largest
*   magnitude over 0.30-0.85 V for codes 0, 7, 15; mismatch_fast_max_pct the same with fast, codes 0, 15
*   dum_err_code15_max_mv, dum_err_fast15_max_mv  largest |v(dum) - v(out)| over 0.30-0.85 V with one
*   source alone on (its whole current through the dummy buffer), code 15 and code 15 with fast;
*   dum_idle_max_mv the same with both sources off
*   leak_hold_pa (0.575 V), leak_hold_max_pa (largest magnitude over 0.30-0.85 V), leak_hold_on_pa,
*   at the corner's temperature; idd_hold_ua, idd_idle_ua (pump's own supply, the bias block's 10 uA
*   into ib on top); force_ron_030_ohm, force_ron_085_ohm; vt_lo_trip_v, vt_hi_trip_v;
*   vt_lo_hold_030_v, vt_hi_hold_085_v (comparator outputs in hold)
*   leak_hold_85c_pa, leak_hold_85c_max_pa  the hold leakage as above, rerun at 85 C at this corner's
*   process and supply (the cp row's condition; the corner's own temperature is -40 C at ff, 27 C at tt)
*   idd_sby_ua (s's own supply, at the corner's temperature); leak_sby_85c_pa, leak_sby_85c_max_pa
*   the hold leakage of s at 85 C, as leak_hold_85c_*
vdd vdd 0 {vdd}
vddh vddh 0 {vdd}
vddi vddi 0 {vdd}
vddf vddf 0 {vdd}
vddu vddu 0 {vdd}
vdds vdds 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
vmf vmf 0 0.575
vo out 0 0.575
* ---- bias block at the corner; its ib_cp into a replica of the pump's reference diode ----
xbias hi ibcp ibvco ibc0 ibc1 ibc2 ibc3 ibc4 vmid vdd 0 bias
vsib ibcp ibr 0
xmr ibr ibr 0 0 sg13_lv_nmos w=2u l=2u m=8
xu0 hi lo lo hi ib_u0 lo lo lo lo lo lo lo vmid o_u0 vl_u0 vh_u0 vdd 0 cp
f_u0 vdd ib_u0 vsib 1
vs_u0 o_u0 out 0
xu1 hi lo lo hi ib_u1 hi lo lo lo lo lo lo vmid o_u1 vl_u1 vh_u1 vdd 0 cp
f_u1 vdd ib_u1 vsib 1
vs_u1 o_u1 out 0
xu2 hi lo lo hi ib_u2 lo hi lo lo lo lo lo vmid o_u2 vl_u2 vh_u2 vdd 0 cp
f_u2 vdd ib_u2 vsib 1
vs_u2 o_u2 out 0
xu3 hi lo lo hi ib_u3 hi hi lo lo lo lo lo vmid o_u3 vl_u3 vh_u3 vdd 0 cp
f_u3 vdd ib_u3 vsib 1
vs_u3 o_u3 out 0
xu4 hi lo lo hi ib_u4 lo lo hi lo lo lo lo vmid o_u4 vl_u4 vh_u4 vdd 0 cp
f_u4 vdd ib_u4 vsib 1
vs_u4 o_u4 out 0
xu5 hi lo lo hi ib_u5 hi lo hi lo lo lo lo vmid o_u5 vl_u5 vh_u5 vdd 0 cp
f_u5 vdd ib_u5 vsib 1
vs_u5 o_u5 out 0
xu6 hi lo lo hi ib_u6 lo hi hi lo lo lo lo vmid o_u6 vl_u6 vh_u6 vdd 0 cp
f_u6 vdd ib_u6 vsib 1
vs_u6 o_u6 out 0
xu7 hi lo lo hi ib_u7 hi hi hi lo lo lo lo vmid o_u7 vl_u7 vh_u7 vdd 0 cp
f_u7 vdd ib_u7 vsib 1
vs_u7 o_u7 out 0
xu8 hi lo lo hi ib_u8 lo lo lo hi lo lo lo vmid o_u8 vl_u8 vh_u8 vdd 0 cp
f_u8 vdd ib_u8 vsib 1
vs_u8 o_u8 out 0
xu9 hi lo lo hi ib_u9 hi lo lo hi lo lo lo vmid o_u9 vl_u9 vh_u9 vdd 0 cp
f_u9 vdd ib_u9 vsib 1
vs_u9 o_u9 out 0
xu10 hi lo lo hi ib_u10 lo hi lo hi lo lo lo vmid o_u10 vl_u10 vh_u10 vdd 0 cp
f_u10 vdd ib_u10 vsib 1
vs_u10 o_u10 out 0
xu11 hi lo lo hi ib_u11 hi hi lo hi lo lo lo vmid o_u11 vl_u11 vh_u11 vdd 0 cp
f_u11 vdd ib_u11 vsib 1
vs_u11 o_u11 out 0
xu12 hi lo lo hi ib_u12 lo lo hi hi lo lo lo vmid o_u12 vl_u12 vh_u12 vdd 0 cp
f_u12 vdd ib_u12 vsib 1
vs_u12 o_u12 out 0
xu13 hi lo lo hi ib_u13 hi lo hi hi lo lo lo vmid o_u13 vl_u13 vh_u13 vdd 0 cp
f_u13 vdd ib_u13 vsib 1
vs_u13 o_u13 out 0
xu14 hi lo lo hi ib_u14 lo hi hi hi lo lo lo vmid o_u14 vl_u14 vh_u14 vdd 0 cp
f_u14 vdd ib_u14 vsib 1
vs_u14 o_u14 out 0
xu15 hi lo lo hi ib_u15 hi hi hi hi lo lo lo vmid o_u15 vl_u15 vh_u15 vdd 0 cp
f_u15 vdd ib_u15 vsib 1
vs_u15 o_u15 out 0
xd0 lo hi hi lo ib_d0 lo lo lo lo lo lo lo vmid o_d0 vl_d0 vh_d0 vdd 0 cp
f_d0 vdd ib_d0 vsib 1
vs_d0 o_d0 out 0
xd7 lo hi hi lo ib_d7 hi hi hi lo lo lo lo vmid o_d7 vl_d7 vh_d7 vdd 0 cp
f_d7 vdd ib_d7 vsib 1
vs_d7 o_d7 out 0
xd15 lo hi hi lo ib_d15 hi hi hi hi lo lo lo vmid o_d15 vl_d15 vh_d15 vdd 0 cp
f_d15 vdd ib_d15 vsib 1
vs_d15 o_d15 out 0
xuf0 hi lo lo hi ib_uf0 lo lo lo lo hi lo lo vmid o_uf0 vl_uf0 vh_uf0 vdd 0 cp
f_uf0 vdd ib_uf0 vsib 1
vs_uf0 o_uf0 out 0
xdf0 lo hi hi lo ib_df0 lo lo lo lo hi lo lo vmid o_df0 vl_df0 vh_df0 vdd 0 cp
f_df0 vdd ib_df0 vsib 1
vs_df0 o_df0 out 0
xuf15 hi lo lo hi ib_uf15 hi hi hi hi hi lo lo vmid o_uf15 vl_uf15 vh_uf15 vddu 0 cp
f_uf15 vdd ib_uf15 vsib 1
vs_uf15 o_uf15 out 0
xdf15 lo hi hi lo ib_df15 hi hi hi hi hi lo lo vmid o_df15 vl_df15 vh_df15 vdd 0 cp
f_df15 vdd ib_df15 vsib 1
vs_df15 o_df15 out 0
xidle lo hi lo hi ib_idle hi lo hi lo lo lo lo vmid o_idle vl_idle vh_idle vddi 0 cp
f_idle vdd ib_idle vsib 1
vs_idle o_idle out 0
xh0 lo hi lo hi ib_h0 hi lo hi lo lo hi lo vmid o_h0 vl_h0 vh_h0 vddh 0 cp
f_h0 vdd ib_h0 vsib 1
vs_h0 o_h0 out 0
xh1 hi lo hi lo ib_h1 hi lo hi lo lo hi lo vmid o_h1 vl_h1 vh_h1 vdd 0 cp
f_h1 vdd ib_h1 vsib 1
vs_h1 o_h1 out 0
xf lo hi lo hi ib_f hi lo hi lo lo lo hi vmf o_f vl_f vh_f vddf 0 cp
f_f vdd ib_f vsib 1
vs_f o_f out 0
xs lo hi lo hi ib_s hi lo hi lo lo hi lo vdds o_s vl_s vh_s vdds 0 cp
vs_s o_s out 0

.control
dc vo 0.25 0.95 0.005
let vb = i(vsib)*1e6
let a = vb[65]
echo "ib_bias_ua = $&a"
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let iu = i(vs_u{$c})*1e6
  let a = iu[65]
  echo "icp_code{$c}_ua = $&a"
end
let mmax = 0
foreach c 0 7 15
  let iu = i(vs_u{$c})
  let id = -i(vs_d{$c})
  let mm = 100*(iu - id)/id
  let a = id[65]*1e6
  echo "icp_dn_code{$c}_ua = $&a"
  let a = mm[10]
  echo "mismatch_code{$c}_030_pct = $&a"
  let a = mm[65]
  echo "mismatch_code{$c}_0575_pct = $&a"
  let a = mm[120]
  echo "mismatch_code{$c}_085_pct = $&a"
  let a = vecmax(abs(mm[10,120]))
  if a gt mmax
    let mmax = a
  end
end
echo "mismatch_max_pct = $&mmax"
let mmax = 0
foreach c 0 15
  let iu = i(vs_uf{$c})
  let id = -i(vs_df{$c})
  let mm = 100*(iu - id)/id
  let a = iu[65]*1e6
  echo "icp_fast_up_code{$c}_ua = $&a"
  let iu0 = i(vs_u{$c})
  let a = iu[65]/iu0[65]
  echo "icp_fast_ratio_code{$c} = $&a"
  let a = id[65]*1e6
  echo "icp_fast_dn_code{$c}_ua = $&a"
  let a = mm[10]
  echo "mismatch_fast_code{$c}_030_pct = $&a"
  let a = mm[65]
  echo "mismatch_fast_code{$c}_0575_pct = $&a"
  let a = mm[120]
  echo "mismatch_fast_code{$c}_085_pct = $&a"
  let a = vecmax(abs(mm[10,120]))
  if a gt mmax
    let mmax = a
  end
end
echo "mismatch_fast_max_pct = $&mmax"
let vv = v(out)
let e = v(xu15.dum) - vv
let e1 = vecmax(abs(e[10,120]))
let e = v(xd15.dum) - vv
let e2 = vecmax(abs(e[10,120]))
let a = 1e3*((e1 gt e2)*e1 + (e1 le e2)*e2)
echo "dum_err_code15_max_mv = $&a"
let e = v(xuf15.dum) - vv
let e1 = vecmax(abs(e[10,120]))
let e = v(xdf15.dum) - vv
let e2 = vecmax(abs(e[10,120]))
let a = 1e3*((e1 gt e2)*e1 + (e1 le e2)*e2)
echo "dum_err_fast15_max_mv = $&a"
let e = v(xidle.dum) - vv
let a = 1e3*vecmax(abs(e[10,120]))
echo "dum_idle_max_mv = $&a"
let lk = i(vs_h0)*1e12
let a = lk[65]
echo "leak_hold_pa = $&a"
let a = vecmax(abs(lk[10,120]))
echo "leak_hold_max_pa = $&a"
let lk = i(vs_h1)*1e12
let a = lk[65]
echo "leak_hold_on_pa = $&a"
* force: current out of out into vmf at out = 0.30 and 0.85 V (vmf = 0.575 V)
let ifo = i(vs_f)
let a = abs((0.3 - 0.575)/ifo[10])
echo "force_ron_030_ohm = $&a"
let a = abs((0.85 - 0.575)/ifo[120])
echo "force_ron_085_ohm = $&a"
let ih = -i(vddh)*1e6
let a = ih[65]
echo "idd_hold_ua = $&a"
let ih = -i(vddi)*1e6
let a = ih[65]
echo "idd_idle_ua = $&a"
let ih = -i(vdds)*1e6
let a = ih[65]
echo "idd_sby_ua = $&a"
let ih = -i(vddu)*1e6
let a = ih[65]
echo "idd_fast15_ua = $&a"
meas dc vt_lo_trip_v WHEN v(vl_u0)=0.6 FALL=1
meas dc vt_hi_trip_v WHEN v(vh_u0)=0.6 RISE=1
let vh = v(vl_h0)
let a = vh[10]
echo "vt_lo_hold_030_v = $&a"
let vh = v(vh_h0)
let a = vh[120]
echo "vt_hi_hold_085_v = $&a"
* the hold leakage again at 85 C (last: the sweep replaces the vectors above)
option temp=85
dc vo 0.25 0.95 0.005
let lk = i(vs_h0)*1e12
let a = lk[65]
echo "leak_hold_85c_pa = $&a"
let a = vecmax(abs(lk[10,120]))
echo "leak_hold_85c_max_pa = $&a"
let lk = i(vs_s)*1e12
let a = lk[65]
echo "leak_sby_85c_pa = $&a"
let a = vecmax(abs(lk[10,120]))
echo "leak_sby_85c_max_pa = $&a"
.endc
.end
