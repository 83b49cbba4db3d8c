MEELO pfd lost reference: the charge that leaves the filter when the reference stops in lock (R-10)
* Three copies of pfd + cp + lf on transistors in one transient, each with its own reference: the pump
* at trim code 15 (~40 uA, the largest current; fast = 0), its output through a 0 V ammeter into the
* loop filter (blocks/lf.sp, C_tot 641 pF, started at 0.575 V). locked = 1 throughout. ib: the
* transistor bias block's ib_cp at the corner into a replica of the pump's reference diode, copied by
* F sources; vmid: the bias block's. ref and fb reach each PFD through kit gates (sg13g2_and2_1, for
* the held-high reference sg13g2_or2_1), as from the reference buffer and the divider's retiming cell.
* Lock: ref edges t_k = 5 ns + k T (T = 13.3333 ns), fb edges at t_k + ofs, the pump's static offset
* at code 15 (ofs ~ -2 ps at tt: the cycle's net charge ~0, printed as lock_cycle_fc_*); rst high for
* k = 0, 1, released at 25 ns between edge pairs; fb keeps running, as the free-running VCO's divider
* does.
*   copy l  the reference stops low after its last rising edge t_6 = 85 ns (and its fall at t_6 + T/2)
*   copy h  the reference stops high at t_6 (no falling edge after it)
*   copy s  one reference edge missing (t_7), the reference back from t_8 on
* The run ends twin after t_6 (100 ns: the logic's lost-reference path holds the pump ~55-80 ns after
* the last edge; a shortened run may set twin lower).
* Printed (charge in fC, positive out of the filter; times in ns):
*   lock_cycle_fc_X     net charge out of the filter over cycle 6 (t_6 -+ T/2): the lock's residual
*   lost_charge_fc_X    charge out of the filter from t_6 + T/2 (after the last reference cycle) to
*                       the run's end (copy s: to t_8 + T/2, the held pulse and the return cycle)
*   stop_delay_ns_X     from the held fb edge (t_7 + ofs, at the PFD's fb input) to dn falling (the
*                       pump's out-side switch opening), at vdd/2; a dn that does not fall prints the
*                       run's end and pump_stopped_X = 0
*   held_dn_ns_X        the held dn pulse's width at vdd/2 (the pulse that the hold ends; in lock no
*                       pulse is longer than ~1.2 ns, and pulses up to ~2.5 ns must pass: benches/pfd.sp)
*   rearm_max_fc        copy s: the largest net charge of a cycle after the return (t_9 ... the run's
*                       end, whole cycles): ~lock_cycle_fc when the PFD runs on after one missing edge
*   lost_55ns_fc_X, lost_80ns_fc_X   copies l, h: the charge out of the filter by t_6 + 55 ns and
*                       t_6 + 80 ns, when the logic would hold the pump (printed when twin covers them)
*   lost_charge_fc, stop_delay_ns   the larger of copies l and h; held_dn_ns the smaller
*   lost_ppm            lost_charge_fc as the LO's step once the filter settles: 1e6 (Q / C_tot) K / f,
*                       C_tot = 641 pF, K = 80 MHz/V (the VCO's local gain) over f = 3.74 GHz (the
*                       VCO at the LO's 1.87 GHz, the band's bottom: the largest step in ppm);
*                       the lost-reference return's budget is < 5 ppm
.param tp = 13.3333n
.param ofs = -2p
.param twin = 100n
.param tstop = {5e-9 + 6*tp + twin}
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
* ---- bias block at the corner, its ib_cp into a replica of the pump's reference diode ----
xbias hi ibcp ibvco ibc0 ibc1 ibc2 ibc3 ibc4 vmid vdd 0 bias
vsib ibcp ibr 0
xmr ibr ibr 0 0 sg13_lv_nmos w=2u l=2u m=8
fl vdd ibl vsib 1
fh vdd ibh vsib 1
fs vdd ibs vsib 1
* ---- stimulus: ideal edges into kit gates ----
vref refi 0 pulse(0 {vdd} 5n 50p 50p {tp/2 - 50p} {tp})
vfb fbi 0 pulse(0 {vdd} {5n + ofs} 50p 50p {tp/2 - 50p} {tp})
vrst rst 0 pwl(0 {vdd} 25n {vdd} 25.05n 0)
* enables: l closes after ref_6's fall; h opens (or2) while ref_6 is high; s drops ref_7 only
venl enl 0 pwl(0 {vdd} 95n {vdd} 95.05n 0)
venh enh 0 pwl(0 0 88n 0 88.05n {vdd})
vens ens 0 pwl(0 {vdd} 95n {vdd} 95.05n 0 107n 0 107.05n {vdd})
xgrl refl refi enl vdd 0 sg13g2_and2_1
xgrh refh refi enh vdd 0 sg13g2_or2_1
xgrs refs refi ens vdd 0 sg13g2_and2_1
xgfl fbl fbi hi vdd 0 sg13g2_and2_1
xgfh fbh fbi hi vdd 0 sg13g2_and2_1
xgfs fbs fbi hi vdd 0 sg13g2_and2_1
* ---- copy l: reference stopped low ----
xpl refl fbl rst hi upl upbl dnl dnbl winl vdd 0 pfd
xcl upl upbl dnl dnbl ibl hi hi hi hi lo lo lo vmid cpl vtll vthl vdd 0 cp
vcl cpl lfl 0
xll lfl lo vtl vdd 0 lf
* ---- copy h: reference stopped high ----
xph refh fbh rst hi uph upbh dnh dnbh winh vdd 0 pfd
xch uph upbh dnh dnbh ibh hi hi hi hi lo lo lo vmid cph vtlh vthh vdd 0 cp
vch cph lfh 0
xlh lfh lo vth vdd 0 lf
* ---- copy s: one reference edge missing ----
xps refs fbs rst hi ups upbs dns dnbs wins vdd 0 pfd
xcs ups upbs dns dnbs ibs hi hi hi hi lo lo lo vmid cps vtls vths vdd 0 cp
vcs cps lfs 0
xls lfs lo vts vdd 0 lf
cwl winl 0 5f
cwh winh 0 5f
cws wins 0 5f
* the filters start at 0.575 V (the window's middle) on every node
.ic v(lfl)=0.575 v(xll.m1)=0.575 v(xll.c1t)=0.575 v(vtl)=0.575
+ v(lfh)=0.575 v(xlh.m1)=0.575 v(xlh.c1t)=0.575 v(vth)=0.575
+ v(lfs)=0.575 v(xls.m1)=0.575 v(xls.c1t)=0.575 v(vts)=0.575
.tran 10p {tstop} 0 20p
.control
run
let half = v(vdd)[0]/2
let tp = 13.3333e-9
let t6 = 5e-9 + 6*tp
let t7 = 5e-9 + 7*tp
let tend = time[length(time) - 1]
let a0 = t6 - tp/2
let a1 = t6 + tp/2
let a55 = t6 + 55e-9
let a80 = t6 + 80e-9
let tfrom = t7 - 2e-9
* -- lock residual and lost charge (out of the filter: minus the current into it) --
meas tran ql0 INTEG i(vcl) FROM=$&a0 TO=$&a1 > /dev/null
meas tran qh0 INTEG i(vch) FROM=$&a0 TO=$&a1 > /dev/null
meas tran qs0 INTEG i(vcs) FROM=$&a0 TO=$&a1 > /dev/null
let a = -ql0*1e15
echo "lock_cycle_fc_l = $&a"
let a = -qh0*1e15
echo "lock_cycle_fc_h = $&a"
let a = -qs0*1e15
echo "lock_cycle_fc_s = $&a"
meas tran ql INTEG i(vcl) FROM=$&a1 TO=$&tend > /dev/null
meas tran qh INTEG i(vch) FROM=$&a1 TO=$&tend > /dev/null
let lql = -ql*1e15
let lqh = -qh*1e15
echo "lost_charge_fc_l = $&lql"
echo "lost_charge_fc_h = $&lqh"
if tend gt (a55 + 1e-12)
  meas tran q55l INTEG i(vcl) FROM=$&a1 TO=$&a55 > /dev/null
  meas tran q55h INTEG i(vch) FROM=$&a1 TO=$&a55 > /dev/null
  let a = -q55l*1e15
  echo "lost_55ns_fc_l = $&a"
  let a = -q55h*1e15
  echo "lost_55ns_fc_h = $&a"
end
if tend gt (a80 + 1e-12)
  meas tran q80l INTEG i(vcl) FROM=$&a1 TO=$&a80 > /dev/null
  meas tran q80h INTEG i(vch) FROM=$&a1 TO=$&a80 > /dev/null
  let a = -q80l*1e15
  echo "lost_80ns_fc_l = $&a"
  let a = -q80h*1e15
  echo "lost_80ns_fc_h = $&a"
end
* -- stop delays: the held fb edge to dn's fall; dn still high at the end reads the end --
meas tran tfl WHEN v(fbl)=$&half RISE=1 FROM=$&tfrom > /dev/null
meas tran tfh WHEN v(fbh)=$&half RISE=1 FROM=$&tfrom > /dev/null
meas tran tfs WHEN v(fbs)=$&half RISE=1 FROM=$&tfrom > /dev/null
let dl = v(dnl)
let dh = v(dnh)
let ds = v(dns)
let sl = (dl[length(dl) - 1] lt half)
let sh = (dh[length(dh) - 1] lt half)
let ss = (ds[length(ds) - 1] lt half)
let tdl = tend
let tdh = tend
let tds = tend
if sl
  meas tran tdl WHEN v(dnl)=$&half FALL=1 FROM=$&tfl > /dev/null
end
if sh
  meas tran tdh WHEN v(dnh)=$&half FALL=1 FROM=$&tfh > /dev/null
end
meas tran tds WHEN v(dns)=$&half FALL=1 FROM=$&tfs > /dev/null
let sdl = (tdl - tfl)*1e9
let sdh = (tdh - tfh)*1e9
let sds = (tds - tfs)*1e9
echo "pump_stopped_l = $&sl"
echo "pump_stopped_h = $&sh"
echo "stop_delay_ns_l = $&sdl"
echo "stop_delay_ns_h = $&sdh"
echo "stop_delay_ns_s = $&sds"
meas tran trl WHEN v(dnl)=$&half RISE=1 FROM=$&tfl > /dev/null
meas tran trh WHEN v(dnh)=$&half RISE=1 FROM=$&tfh > /dev/null
meas tran trs WHEN v(dns)=$&half RISE=1 FROM=$&tfs > /dev/null
let hwl = (tdl - trl)*1e9
let hwh = (tdh - trh)*1e9
let hws = (tds - trs)*1e9
echo "held_dn_ns_l = $&hwl"
echo "held_dn_ns_h = $&hwh"
echo "held_dn_ns_s = $&hws"
* -- copy s: the held pulse with the return cycle, then every whole cycle after --
let b1 = 5e-9 + 8*tp + tp/2
meas tran qs1 INTEG i(vcs) FROM=$&a1 TO=$&b1 > /dev/null
let a = -qs1*1e15
echo "lost_charge_fc_s = $&a"
let rmax = 0
let k = 9
while (5e-9 + k*tp + tp/2) le tend
  let c0 = 5e-9 + k*tp - tp/2
  let c1 = c0 + tp
  meas tran qsk INTEG i(vcs) FROM=$&c0 TO=$&c1 > /dev/null
  let a = abs(qsk)*1e15
  if a gt rmax
    let rmax = a
  end
  let k = k + 1
end
if k gt 9
  echo "rearm_max_fc = $&rmax"
end
* -- the larger of the two stopped references, and its step in ppm --
let q = (lql gt lqh)*lql + (lql le lqh)*lqh
let d = (sdl gt sdh)*sdl + (sdl le sdh)*sdh
echo "lost_charge_fc = $&q"
echo "stop_delay_ns = $&d"
let a = (hwl lt hwh)*hwl + (hwl ge hwh)*hwh
echo "held_dn_ns = $&a"
let ppm = 1e6*(q*1e-15/641e-12)*80e6/3.74e9
echo "lost_ppm = $&ppm"
.endc
.end
