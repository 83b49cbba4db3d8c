MEELO div2_swing bench: the drawn div2 alone at the contract's least tank swing, into its real loads
* The row div2_swing of signoff/div2.limits.toml on the extracted div2 (signoff/div2.toml), at every corner.
* div2 drives what it drives in the loop (blocks/pll.sp): on I the mmd (its CML cell's clock devices, the
* chain running at modulus 25) and the LO buffer's I inputs; on Q the LO buffer's Q inputs and div2's own
* dummy; the LO buffer's outputs drive the four mixer-switch gates (sg13_lv_nmos 16 um). Those blocks are
* their schematics (blocks/), included here: this configuration lists div2 alone.
* ib pins: ideal 10 uA each (the bias block's ib_cml0..2); div2 has its own supply (vsd).
* Tank common mode: the transistor VCO and coil at the corner (ideal 40 uA into its ib, vtune 0.575 V,
*   band 8, or 6 or 10 toward the channel, as in benches/div2.sp), loaded by this div2; vco_vcm_v is the
*   average of one tank side over 5-7 ns (also printed: f_lo_ghz, vco_amp_mv, swing_vco_vpp).
* Contract drive: ideal antiphase sines, 0.4 V peak a side (the tank's least swing, architecture section 1)
*   about vco_vcm_v, at 3.74 and 3.88 GHz (the channel's ends), the VCO cut off by 1 Tohm.
*   swing_vpp = the least pk-pk of ip, in, qp, qn over 8 output periods after 1.5 ns, over both runs;
*   a run that does not divide (8 output periods within 0.5 % of fin/2, Q crossing as often as I) prints
*   its swing as 0, a failed figure. The 3.88 GHz run also prints cin_ff, rin_kohm (load on each tank
*   side at the fundamental), iq_err_deg, cm_i_v and power_mw (div2's supply).
* A case that must fail: the same deck with amp = 0.15 (below the contract) reads swing_vpp = 0.310 V
*   at ss on the extracted div2 (a scratch copy run by signoff sim; the row then misses).
.include tmax.inc
.include ../blocks/vco.sp
.include ../blocks/coil.sp
.include ../blocks/mmd_cml.sp
.include ../blocks/mmd_cmos.sp
.include ../blocks/mmd.sp
.include ../blocks/lobuf.sp
* The extracted div2 has nodes that only capacitors touch (the rppd bodies, which Magic extracts as nodes
* of their own, with their wiring capacitance): 1 Tohm from every node to ground gives them a DC level
* for the operating point (1 pA per volt: nothing any figure here can see).
.options rshunt=1e12
* KLU: the same figures as Sparse 1.3 at less CPU, but for iq_err_deg's roundoff at ff, which no row
* reads (commit 43cfa6e: docs/cost.md)
.options klu
.param fin = 3.88e9 vcm = 0.65 amp = 0.4 rid = 1e-3 rvco = 1e12 envco = 0
.param b0 = 0 b1 = 0 b2 = 0 b3 = 1
.param tstop = 7e-9

vsup vdd 0 {vdd}
vsd  vdd2 0 {vdd}
* en: div2's high throughout, so its gate bias starts settled (from standby its vb and clock gates take
* ~10 ns to come down from vdd); the mmd's and the LO buffer's low at the operating point (their CML
* latches off: the operating point then converges at every corner) and high from 0.15 ns on
ven2 en2 0 {vdd}
ven  en 0 pwl(0 0 0.1n 0 0.15n {vdd})
vsy  sync 0 0
* the ib currents follow en, as the bias block's do (an ideal 10 uA into a cut-off pin would drive it
* to several volts)
iib0 vdd2 ib0 10u
iib1 vdd ib1 pwl(0 0 0.1n 0 0.15n 10u)
iib2 vdd ib2 pwl(0 0 0.1n 0 0.15n 10u)
* P = 9: modulus 25, the middle of the moduli in use
vp0 p0 0 {vdd}
vp1 p1 0 0
vp2 p2 0 0
vp3 p3 0 {vdd}

* contract drive
vdp dp 0 sin({vcm} {amp} {fin} 0 0 0)
vdn dn 0 sin({vcm} {amp} {fin} 0 0 180)
rdp dp inp {rid}
rdn dn inn {rid}
* VCO drive
vvt vtune 0 0.575
vven ven 0 {vdd*envco}
vpk park 0 0
vb0 band0 0 {vdd*b0}
vb1 band1 0 {vdd*b1}
vb2 band2 0 {vdd*b2}
vb3 band3 0 {vdd*b3}
iibv vdd ibv {40u*envco}
xvco tp tn vtune band0 band1 band2 band3 park ibv ven vdd 0 vco
xl   tp tn 0 coil
rtp tp inp {rvco}
rtn tn inn {rvco}
* tank start-up kick (VCO drive only)
ik tp tn pulse(0 {1.5m*envco} 10p 10p 10p 200p)

xdut inp inn ip in qp qn ib0 en2 vdd2 0 div2
xmmd ip in p0 p1 p2 p3 sync fdiv ib1 en vdd 0 mmd
xlob ip in qp qn en ib2 loip loin loqp loqn vdd 0 lobuf
xmsi 0 loip 0 0 sg13_lv_nmos w=16u l=0.13u
xmsib 0 loin 0 0 sg13_lv_nmos w=16u l=0.13u
xmsq 0 loqp 0 0 sg13_lv_nmos w=16u l=0.13u
xmsqb 0 loqn 0 0 sg13_lv_nmos w=16u l=0.13u
* div2 kick: 200 uA out of ip for 300 ps breaks the latches' symmetric state, which a noiseless,
* balanced simulation can hold for many cycles
ikd ip 0 pulse(0 200u 0.2n 10p 10p 300p)

.control
set noaskquit
let flag = -999
let swmin = 1e3
let nfail = 0
let vcm_meas = flag

* ---------------- VCO drive ----------------
alterparam rid = 1e12
alterparam rvco = 1e-3
alterparam envco = 1
let band = 8
let pass = 0
let done = 0
while done < 1
  reset
  tran 2p 7n 0 4.9p
  let pass = pass + 1
  let vd = v(tp) - v(tn)
  let vi = v(ip) - v(in)
  let vq = v(qp) - v(qn)
  let npt = length(vi)
  let late = time[1,npt-1] gt 5e-9
  let ri = ((vi[1,npt-1] gt 0) - (vi[0,npt-2] gt 0) gt 0.5)*late
  let rq = ((vq[1,npt-1] gt 0) - (vq[0,npt-2] gt 0) gt 0.5)*late
  let nri = mean(ri)*length(ri)
  let nrq = mean(rq)*length(rq)
  let flo = 0
  let u1 = flag
  let u2 = flag
  if nri > 2.5
    meas tran u1 when vi=0 rise=1 td=5n > /dev/null
    meas tran u2 when vi=0 rise=3 td=5n > /dev/null
    if (u1 > 0) & (u2 > u1)
      let flo = 2/(u2 - u1)
    end
  end
  let done = 1
  if pass < 2
    if (flo > 0) & (flo < 1.87e9)
      let band = 6
      alterparam b1 = 1
      alterparam b2 = 1
      alterparam b3 = 0
      let done = 0
    end
    if flo > 1.94e9
      let band = 10
      alterparam b1 = 1
      let done = 0
    end
  end
end
meas tran vmx max v(tp) from=5n to=7n > /dev/null
meas tran vmn min v(tp) from=5n to=7n > /dev/null
meas tran vav avg v(tp) from=5n to=7n > /dev/null
let vcm_meas = vav
let vamp = (vmx - vmn)/2*1e3
meas tran s1 pp v(ip) from=5n to=7n > /dev/null
meas tran s2 pp v(in) from=5n to=7n > /dev/null
meas tran s3 pp v(qp) from=5n to=7n > /dev/null
meas tran s4 pp v(qn) from=5n to=7n > /dev/null
let swv = s1
if s2 < swv
  let swv = s2
end
if s3 < swv
  let swv = s3
end
if s4 < swv
  let swv = s4
end
* divides: LO crossings as expected within 2 %, Q as often as I
let fexp = 0
if (u1 > 0) & (u2 > u1)
  meas tran w1 when vd=0 rise=1 td=5n > /dev/null
  meas tran w5 when vd=0 rise=5 td=5n > /dev/null
  let fexp = 4/(w5 - w1)/2
end
let okv = 0
if (fexp > 0) & (abs(flo/fexp - 1) < 5e-3) & (abs(nri - nrq) < 1.5)
  let okv = 1
end
if okv < 1
  let swv = 0
  let nfail = nfail + 1
end
let flg = flo/1e9
echo "band = $&band"
echo "f_lo_ghz = $&flg"
echo "vco_amp_mv = $&vamp"
echo "vco_vcm_v = $&vcm_meas"
echo "swing_vco_vpp = $&swv"

* ---------------- contract drive ----------------
alterparam rid = 1e-3
alterparam rvco = 1e12
alterparam envco = 0
alterparam vcm = $&vcm_meas
foreach f 3.74e9 3.88e9
  alterparam fin = $f
  reset
  * 1.5 ns of start-up, then 8 output periods and one spare
  let tsc = 1.5e-9 + 9.5*2/$f
  tran 2p $&tsc 0 4.9p
  let fnow = $f
  let vi = v(ip) - v(in)
  let vq = v(qp) - v(qn)
  let npt = length(vi)
  let late = time[1,npt-1] gt 1.5e-9
  let ri = ((vi[1,npt-1] gt 0) - (vi[0,npt-2] gt 0) gt 0.5)*late
  let rq = ((vq[1,npt-1] gt 0) - (vq[0,npt-2] gt 0) gt 0.5)*late
  let nri = mean(ri)*length(ri)
  let nrq = mean(rq)*length(rq)
  let ok = 0
  let t1 = flag
  let t9 = flag
  if (nri > 8.5) & (abs(nri - nrq) < 1.5)
    meas tran t1 when vi=0 rise=1 td=1.5n > /dev/null
    meas tran t9 when vi=0 rise=9 td=1.5n > /dev/null
    if (t1 > 0) & (t9 > t1)
      let fout = 8/(t9 - t1)
      if abs(fout/(fnow/2) - 1) < 5e-3
        let ok = 1
      end
    end
  end
  let sw = 0
  if ok > 0
    meas tran s1 pp v(ip) from=$&t1 to=$&t9 > /dev/null
    meas tran s2 pp v(in) from=$&t1 to=$&t9 > /dev/null
    meas tran s3 pp v(qp) from=$&t1 to=$&t9 > /dev/null
    meas tran s4 pp v(qn) from=$&t1 to=$&t9 > /dev/null
    let sw = s1
    if s2 < sw
      let sw = s2
    end
    if s3 < sw
      let sw = s3
    end
    if s4 < sw
      let sw = s4
    end
  end
  if fnow < 3.9e9
    if fnow > 3.5e9
      if sw < swmin
        let swmin = sw
      end
      if ok < 1
        let nfail = nfail + 1
      end
      if fnow = 3.74e9
        echo "swing_3g74_vpp = $&sw"
      end
      if fnow = 3.88e9
        echo "swing_3g88_vpp = $&sw"
      end
    end
  end
  if (fnow = 3.88e9) & (ok > 0)
    meas tran isup avg i(vsd) from=$&t1 to=$&t9 > /dev/null
    meas tran a1 avg v(ip) from=$&t1 to=$&t9 > /dev/null
    meas tran a2 avg v(in) from=$&t1 to=$&t9 > /dev/null
    let pmw = -isup*mean(v(vdd))*1e3
    let cmi = (a1 + a2)/2
    echo "power_mw = $&pmw"
    echo "cm_i_v = $&cmi"
    * load on one tank side at the fundamental: C = avg(i dv/dt)/avg((dv/dt)^2), R = avg(v^2)/avg(i v)
    let dvp = deriv(v(inp))
    let pq = -i(vdp)*dvp
    let dv2 = dvp*dvp
    meas tran pqa avg pq from=$&t1 to=$&t9 > /dev/null
    meas tran dva avg dv2 from=$&t1 to=$&t9 > /dev/null
    let vac = v(inp) - vcm_meas
    let pr = -i(vdp)*vac
    let va2 = vac*vac
    meas tran pra avg pr from=$&t1 to=$&t9 > /dev/null
    meas tran vaa avg va2 from=$&t1 to=$&t9 > /dev/null
    let cinf = pqa/dva*1e15
    let rink = vaa/pra/1e3
    echo "cin_ff = $&cinf"
    echo "rin_kohm = $&rink"
    * I/Q: Q's differential crossing after each of 4 rising and 4 falling crossings of ip-in
    let tout = (t9 - t1)/8
    let nq = 0
    let sq = 0
    foreach k 1 2 3 4
      let ti = flag
      let tq = flag
      meas tran ti when vi=0 rise=$k td=1.5n > /dev/null
      if ti > 0
        meas tran tq when vq=0 rise=1 td=$&ti > /dev/null
        if tq > ti
          let sq = sq + (tq - ti)/tout*360 - 90
          let nq = nq + 1
        end
      end
      let ti = flag
      let tq = flag
      meas tran ti when vi=0 fall=$k td=1.5n > /dev/null
      if ti > 0
        meas tran tq when vq=0 fall=1 td=$&ti > /dev/null
        if tq > ti
          let sq = sq + (tq - ti)/tout*360 - 90
          let nq = nq + 1
        end
      end
    end
    if nq > 7.5
      let iqe = sq/nq
      echo "iq_err_deg = $&iqe"
    end
  end
end
echo "swing_vpp = $&swmin"
echo "runs_not_dividing = $&nfail"
.endc
.end
