MEELO pfd bench: PFD + CP on transistors, phase offset swept through zero, every cycle reset, charge linear
* Four PFD + CP pairs run side by side in one transient, each PFD driving its own pump (trim code 5,
* ~21 uA, the first-cut design point) into out = 0.575 V held by a source; ref and fb reach each PFD
* through kit buffers (sg13g2_buf_1), as from the reference buffer and the divider's retiming cell.
* The pumps' ib copy the current of the transistor bias block at the corner (bias ib_cp into a
* replica of the pump's reference diode, copied by F sources); vmid is the bias block's.
* fb runs at a period slightly longer than ref's, so the offset o = t(fb) - t(ref) (o > 0: ref leads,
* up) steps by a fixed amount every reference cycle k (T = 13.3333 ns, ref edges at 5 ns + k T):
*   coarse pair (xpa, xca): o_k = -3.50 ns + k x 0.25 ns  (k = 2..26: -3.00 ... +3.00 ns)
*   fine pair   (xpb, xcb): o_k = -80 ps + k x 10 ps      (k = 2..26: -60 ... +180 ps; 0 and +-10 ps among them)
* Pairs a and b have locked = 0 (acquisition); pairs c and d are their copies at locked = 1 (the loop in
* lock, the PFD's missing-edge hold armed), on the same offsets.
* rst is high for cycles 0 and 1 (released at 25 ns, between edge pairs); both outputs must stay low.
* Per cycle k >= 2 it prints, named by the offset in ps (TAG: m3000 = -3000 ps, p10 = +10 ps, 0):
*   qa_fc_TAG, qb_fc_TAG  net charge into out over the cycle (t_k - T/2 ... t_k + T/2), fC (up positive)
*   upa_ns_TAG, dna_ns_TAG, rba_ns_TAG  up, dn and RESET_B-low widths at vdd/2 (coarse pair)
*   wina_TAG   win sampled at ref's falling edge (t_k + T/2)
*   qc_fc_TAG, qd_fc_TAG, winc_TAG   the same at locked = 1; upc_ns_TAG, dnc_ns_TAG, rbc_ns_TAG where
*              |o| <= 2.25 ns (pulses up to ~2.5 ns; beyond, the hold may end a pulse)
*   holdc_TAG  1 where the hold latch (the pfd's inner net h) rose in the cycle (coarse pair, locked = 1)
* Summary figures:
*   up_rst_max_v, dn_rst_max_v   outputs under rst (both ~0)
*   outputs_low_max_v   the highest up or dn anywhere between one cycle's reset and the next
*                       cycle's pulses, over every cycle of both pairs (a flop left set reads ~vdd;
*                       benches/pfd_wake.sp prints the same figure for a case that must read high)
*   reset_margin_min_ps  least time from the later flop's Q falling (the pfd's inner nets qu, qd; the
*                       outputs, gated by the reset, fall earlier) to RESET_B rising, every cycle
*   overlap_0_ps, overlap_min_ps  time both up and dn are high at o = 0, and least over the fine sweep
*   slope_coarse_ua  (q(+1 ns) - q(-1 ns)) / 2 ns;  slope_fine_ua  (q(+60 ps) - q(-60 ps)) / 120 ps
*   gain_m10_pct, gain_p10_pct  100 (q(+-10 ps) - q(0)) / (slope_coarse x (+-10 ps)): ~100 with no
*                       dead zone, ~0 inside one
*   the same with _locked: pairs c and d (locked = 1); reset_margin_min_ps_locked over pair c's cycles
*                       with pulses up to ~2.5 ns (|o| <= 2.25 ns) and pair d
*   hold_max_v_locked   the highest h of pair c over its cycles with |o| <= 2.25 ns (pulses up to
*                       ~2.5 ns) and of pair d: ~0 where the hold must not fire
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
* trim code 5 = trim0 + trim2
* ---- bias block at the corner, its ib_cp into a replica of the pump's reference diode ----
xbias hi ibcp ibvco ibc0 ibc1 ibc2 ibc3 ibc4 vmid vdd 0 bias
vsib ibcp ibr 0
xmr ibr ibr 0 0 sg13_lv_nmos w=2u l=2u m=8
fa vdd iba vsib 1
fb2 vdd ibb vsib 1
fc vdd ibc vsib 1
fd vdd ibd vsib 1
* ---- stimulus: ideal edges into kit buffers ----
vref refi 0 pulse(0 {vdd} 5n 50p 50p 6.6167n 13.3333n)
vfba fbai 0 pulse(0 {vdd} 1.5n 50p 50p 6.6167n 13.5833n)
vfbb fbbi 0 pulse(0 {vdd} 4.92n 50p 50p 6.6167n 13.3433n)
vrst rst 0 pwl(0 {vdd} 25n {vdd} 25.05n 0)
xbra refa refi vdd 0 sg13g2_buf_1
xbfa fba fbai vdd 0 sg13g2_buf_1
xbrb refb refi vdd 0 sg13g2_buf_1
xbfb fbb fbbi vdd 0 sg13g2_buf_1
xbrc refc refi vdd 0 sg13g2_buf_1
xbfc fbc fbai vdd 0 sg13g2_buf_1
xbrd refd refi vdd 0 sg13g2_buf_1
xbfd fbd fbbi vdd 0 sg13g2_buf_1
* ---- coarse pair ----
xpa refa fba rst lo upa upba dna dnba wina vdd 0 pfd
xca upa upba dna dnba iba hi lo hi lo lo lo lo vmid oa vtla vtha vdd 0 cp
voa oa 0 0.575
* ---- fine pair ----
xpb refb fbb rst lo upb upbb dnb dnbb winb vdd 0 pfd
xcb upb upbb dnb dnbb ibb hi lo hi lo lo lo lo vmid ob vtlb vthb vdd 0 cp
vob ob 0 0.575
* ---- coarse and fine pairs at locked = 1 ----
xpc refc fbc rst hi upc upbc dnc dnbc winc vdd 0 pfd
xcc upc upbc dnc dnbc ibc hi lo hi lo lo lo lo vmid oc vtlc vthc vdd 0 cp
voc oc 0 0.575
xpd refd fbd rst hi upd upbd dnd dnbd wind vdd 0 pfd
xcd upd upbd dnd dnbd ibd hi lo hi lo lo lo lo vmid od vtld vthd vdd 0 cp
vod od 0 0.575
cwa wina 0 5f
cwb winb 0 5f
cwc winc 0 5f
cwd wind 0 5f
.tran 5p 365n 0 10p
.control
run
let vdd = v(vdd)[0]
let half = vdd/2
let tp = 13.3333e-9
let t0 = 5e-9
meas tran up_rst_max_v MAX v(upa) FROM=1n TO=25n > /dev/null
meas tran dn_rst_max_v MAX v(dna) FROM=1n TO=25n > /dev/null
echo "up_rst_max_v = $&up_rst_max_v"
echo "dn_rst_max_v = $&dn_rst_max_v"
* between resets: coarse pulses end by t_k + 3.8 ns and start after t_(k+1) - 3 ns; fine ones within
* +-1 ns; each cycle's quiet window is checked on both pairs
let ph = time - t0 - tp*floor((time - t0)/tp)
let qa = (ph gt 4.0e-9) * (ph lt (tp - 3.2e-9)) * (time gt 30e-9)
let qb = (ph gt 2.0e-9) * (ph lt (tp - 2.0e-9)) * (time gt 30e-9)
let hia = vecmax(v(upa)*qa)
let a = vecmax(v(dna)*qa)
let a = (a gt hia)*a + (a le hia)*hia
let hia = vecmax(v(upb)*qb)
let a = (a gt hia)*a + (a le hia)*hia
let hia = vecmax(v(dnb)*qb)
let a = (a gt hia)*a + (a le hia)*hia
let hia = vecmax(v(upc)*qa)
let a = (a gt hia)*a + (a le hia)*hia
let hia = vecmax(v(dnc)*qa)
let a = (a gt hia)*a + (a le hia)*hia
let hia = vecmax(v(upd)*qb)
let a = (a gt hia)*a + (a le hia)*hia
let hia = vecmax(v(dnd)*qb)
let a = (a gt hia)*a + (a le hia)*hia
echo "outputs_low_max_v = $&a"
let rmin = 1
let omin = 1
let rminl = 1
let ominl = 1
let hmax = 0
let k = 2
while k le 26
  let tk = t0 + k*tp
  let oa = -3.5e-9 + k*0.25e-9
  let ob = -80e-12 + k*10e-12
  let w1 = tk - tp/2
  let w2 = tk + tp/2
  let td = tk - 4e-9
  * the offsets in ps, for the names
  let na = floor(abs(oa)*1e12 + 0.5)
  let nb = floor(abs(ob)*1e12 + 0.5)
  let sa = (oa gt 1e-13) - (oa lt -1e-13)
  let sb = (ob gt 1e-13) - (ob lt -1e-13)
  meas tran qca INTEG i(voa) FROM=$&w1 TO=$&w2 > /dev/null
  meas tran qcb INTEG i(vob) FROM=$&w1 TO=$&w2 > /dev/null
  let qfa = qca*1e15
  let qfb = qcb*1e15
  if sb lt 0
    echo "qb_fc_m$&nb = $&qfb"
  else
    if sb gt 0
      echo "qb_fc_p$&nb = $&qfb"
    else
      echo "qb_fc_0 = $&qfb"
    end
  end
  meas tran tura WHEN v(upa)=$&half RISE=1 FROM=$&td > /dev/null
  meas tran tufa WHEN v(upa)=$&half FALL=1 FROM=$&td > /dev/null
  meas tran tdra WHEN v(dna)=$&half RISE=1 FROM=$&td > /dev/null
  meas tran tdfa WHEN v(dna)=$&half FALL=1 FROM=$&td > /dev/null
  meas tran trfa WHEN v(xpa.rb)=$&half FALL=1 FROM=$&td > /dev/null
  meas tran trra WHEN v(xpa.rb)=$&half RISE=1 FROM=$&td > /dev/null
  meas tran vwa FIND v(wina) AT=$&w2 > /dev/null
  let upw = (tufa - tura)*1e9
  let dnw = (tdfa - tdra)*1e9
  let rbw = (trra - trfa)*1e9
  let wn = vwa gt half
  if sa lt 0
    echo "qa_fc_m$&na = $&qfa"
    echo "upa_ns_m$&na = $&upw"
    echo "dna_ns_m$&na = $&dnw"
    echo "rba_ns_m$&na = $&rbw"
    echo "wina_m$&na = $&wn"
  else
    if sa gt 0
      echo "qa_fc_p$&na = $&qfa"
      echo "upa_ns_p$&na = $&upw"
      echo "dna_ns_p$&na = $&dnw"
      echo "rba_ns_p$&na = $&rbw"
      echo "wina_p$&na = $&wn"
    else
      echo "qa_fc_0 = $&qfa"
      echo "upa_ns_0 = $&upw"
      echo "dna_ns_0 = $&dnw"
      echo "rba_ns_0 = $&rbw"
      echo "wina_0 = $&wn"
    end
  end
  meas tran tqua WHEN v(xpa.qu)=$&half FALL=1 FROM=$&td > /dev/null
  meas tran tqda WHEN v(xpa.qd)=$&half FALL=1 FROM=$&td > /dev/null
  let mg = trra - ((tqua gt tqda)*tqua + (tqua le tqda)*tqda)
  if mg lt rmin
    let rmin = mg
  end
  meas tran turb WHEN v(upb)=$&half RISE=1 FROM=$&td > /dev/null
  meas tran tufb WHEN v(upb)=$&half FALL=1 FROM=$&td > /dev/null
  meas tran tdrb WHEN v(dnb)=$&half RISE=1 FROM=$&td > /dev/null
  meas tran tdfb WHEN v(dnb)=$&half FALL=1 FROM=$&td > /dev/null
  meas tran trrb WHEN v(xpb.rb)=$&half RISE=1 FROM=$&td > /dev/null
  meas tran tqub WHEN v(xpb.qu)=$&half FALL=1 FROM=$&td > /dev/null
  meas tran tqdb WHEN v(xpb.qd)=$&half FALL=1 FROM=$&td > /dev/null
  let mg = trrb - ((tqub gt tqdb)*tqub + (tqub le tqdb)*tqdb)
  if mg lt rmin
    let rmin = mg
  end
  let ov = ((tufb lt tdfb)*tufb + (tufb ge tdfb)*tdfb) - ((turb gt tdrb)*turb + (turb le tdrb)*tdrb)
  if ov lt omin
    let omin = ov
  end
  * -- pairs c and d (locked = 1) --
  meas tran qcc INTEG i(voc) FROM=$&w1 TO=$&w2 > /dev/null
  meas tran qcd INTEG i(vod) FROM=$&w1 TO=$&w2 > /dev/null
  let qfc = qcc*1e15
  let qfd = qcd*1e15
  meas tran hmc MAX v(xpc.h) FROM=$&td TO=$&w2 > /dev/null
  meas tran hmd MAX v(xpd.h) FROM=$&td TO=$&w2 > /dev/null
  let hc = hmc gt half
  if sb lt 0
    echo "qd_fc_m$&nb = $&qfd"
  else
    if sb gt 0
      echo "qd_fc_p$&nb = $&qfd"
    else
      echo "qd_fc_0 = $&qfd"
    end
  end
  meas tran vwc FIND v(winc) AT=$&w2 > /dev/null
  let wn = vwc gt half
  if sa lt 0
    echo "qc_fc_m$&na = $&qfc"
    echo "winc_m$&na = $&wn"
    echo "holdc_m$&na = $&hc"
  else
    if sa gt 0
      echo "qc_fc_p$&na = $&qfc"
      echo "winc_p$&na = $&wn"
      echo "holdc_p$&na = $&hc"
    else
      echo "qc_fc_0 = $&qfc"
      echo "winc_0 = $&wn"
      echo "holdc_0 = $&hc"
    end
  end
  * pulses up to ~2.5 ns (|o| <= 2.25 ns): the hold must not fire, and the reset keeps its margin;
  * the widths are read there only (where the hold ends a pulse, a flop may miss its edge)
  if abs(oa) lt 2.26e-9
    if hmc gt hmax
      let hmax = hmc
    end
    meas tran turc WHEN v(upc)=$&half RISE=1 FROM=$&td > /dev/null
    meas tran tufc WHEN v(upc)=$&half FALL=1 FROM=$&td > /dev/null
    meas tran tdrc WHEN v(dnc)=$&half RISE=1 FROM=$&td > /dev/null
    meas tran tdfc WHEN v(dnc)=$&half FALL=1 FROM=$&td > /dev/null
    meas tran trfc WHEN v(xpc.rb)=$&half FALL=1 FROM=$&td > /dev/null
    meas tran trrc WHEN v(xpc.rb)=$&half RISE=1 FROM=$&td > /dev/null
    let upw = (tufc - turc)*1e9
    let dnw = (tdfc - tdrc)*1e9
    let rbw = (trrc - trfc)*1e9
    if sa lt 0
      echo "upc_ns_m$&na = $&upw"
      echo "dnc_ns_m$&na = $&dnw"
      echo "rbc_ns_m$&na = $&rbw"
    else
      if sa gt 0
        echo "upc_ns_p$&na = $&upw"
        echo "dnc_ns_p$&na = $&dnw"
        echo "rbc_ns_p$&na = $&rbw"
      else
        echo "upc_ns_0 = $&upw"
        echo "dnc_ns_0 = $&dnw"
        echo "rbc_ns_0 = $&rbw"
      end
    end
    meas tran tquc WHEN v(xpc.qu)=$&half FALL=1 FROM=$&td > /dev/null
    meas tran tqdc WHEN v(xpc.qd)=$&half FALL=1 FROM=$&td > /dev/null
    let mg = trrc - ((tquc gt tqdc)*tquc + (tquc le tqdc)*tqdc)
    if mg lt rminl
      let rminl = mg
    end
  end
  if hmd gt hmax
    let hmax = hmd
  end
  meas tran turd WHEN v(upd)=$&half RISE=1 FROM=$&td > /dev/null
  meas tran tufd WHEN v(upd)=$&half FALL=1 FROM=$&td > /dev/null
  meas tran tdrd WHEN v(dnd)=$&half RISE=1 FROM=$&td > /dev/null
  meas tran tdfd WHEN v(dnd)=$&half FALL=1 FROM=$&td > /dev/null
  meas tran trrd WHEN v(xpd.rb)=$&half RISE=1 FROM=$&td > /dev/null
  meas tran tqud WHEN v(xpd.qu)=$&half FALL=1 FROM=$&td > /dev/null
  meas tran tqdd WHEN v(xpd.qd)=$&half FALL=1 FROM=$&td > /dev/null
  let mg = trrd - ((tqud gt tqdd)*tqud + (tqud le tqdd)*tqdd)
  if mg lt rminl
    let rminl = mg
  end
  let ov = ((tufd lt tdfd)*tufd + (tufd ge tdfd)*tdfd) - ((turd gt tdrd)*turd + (turd le tdrd)*tdrd)
  if ov lt ominl
    let ominl = ov
  end
  if abs(ob) lt 1e-13
    let ov0l = ov*1e12
    let q0l = qfd
  end
  if abs(ob - 10e-12) lt 1e-13
    let qp10l = qfd
  end
  if abs(ob + 10e-12) lt 1e-13
    let qm10l = qfd
  end
  if abs(ob - 60e-12) lt 1e-13
    let qp60l = qfd
  end
  if abs(ob + 60e-12) lt 1e-13
    let qm60l = qfd
  end
  if abs(oa - 1e-9) lt 1e-13
    let qp1l = qfc
  end
  if abs(oa + 1e-9) lt 1e-13
    let qm1l = qfc
  end
  if abs(ob) lt 1e-13
    let ov0 = ov*1e12
    let q0 = qfb
  end
  if abs(ob - 10e-12) lt 1e-13
    let qp10 = qfb
  end
  if abs(ob + 10e-12) lt 1e-13
    let qm10 = qfb
  end
  if abs(ob - 60e-12) lt 1e-13
    let qp60 = qfb
  end
  if abs(ob + 60e-12) lt 1e-13
    let qm60 = qfb
  end
  if abs(oa - 1e-9) lt 1e-13
    let qp1 = qfa
  end
  if abs(oa + 1e-9) lt 1e-13
    let qm1 = qfa
  end
  let k = k + 1
end
let a = rmin*1e12
echo "reset_margin_min_ps = $&a"
echo "overlap_0_ps = $&ov0"
let a = omin*1e12
echo "overlap_min_ps = $&a"
let sc = (qp1 - qm1)/2e-9*1e-15
let sf = (qp60 - qm60)/120e-12*1e-15
let a = sc*1e6
echo "slope_coarse_ua = $&a"
let a = sf*1e6
echo "slope_fine_ua = $&a"
let a = 100*(qp10 - q0)*1e-15/(sc*10e-12)
echo "gain_p10_pct = $&a"
let a = 100*(qm10 - q0)*1e-15/(sc*(-10e-12))
echo "gain_m10_pct = $&a"
* -- locked = 1 (pairs c and d) --
let a = rminl*1e12
echo "reset_margin_min_ps_locked = $&a"
echo "overlap_0_ps_locked = $&ov0l"
let a = ominl*1e12
echo "overlap_min_ps_locked = $&a"
let sc = (qp1l - qm1l)/2e-9*1e-15
let sf = (qp60l - qm60l)/120e-12*1e-15
let a = sc*1e6
echo "slope_coarse_ua_locked = $&a"
let a = sf*1e6
echo "slope_fine_ua_locked = $&a"
let a = 100*(qp10l - q0l)*1e-15/(sc*10e-12)
echo "gain_p10_pct_locked = $&a"
let a = 100*(qm10l - q0l)*1e-15/(sc*(-10e-12))
echo "gain_m10_pct_locked = $&a"
echo "hold_max_v_locked = $&hmax"
.endc
.end
