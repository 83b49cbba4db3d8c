MEELO iq bench: I/Q phase error of the extracted div2, driven by the transistor VCO, into its loop loads
* Row iq_phase: iq_error_deg <= 2 deg in each of 30 mismatch samples at ss, before any trim.
* Drive (R-2): the transistor VCO and coil at the corner, ideal 40 uA into the VCO's ib, band 4 at
*   vtune 0.575 V (vmid): LO ~1.898 GHz at ss on the extracted div2, inside 1.87-1.94 GHz by 28 MHz and
*   more (band 6, the div2 bench's pick at ss, lies at 1.873 GHz, at the channel's edge).
* Loads as in blocks/pll.sp: on I the mmd (the chain at modulus 25) and the LO buffer's I inputs; on Q
*   the LO buffer's Q inputs and div2's own dummy; the LO buffer (enabled) on the four mixer-switch
*   gates. ib pins: ideal 10 uA each, the contract of the bias block's ib_cml0..2.
* Start: div2's latches preset by .ic and a 1.5 mA, 200 ps current kick across the tank. The tank gets
*   no .ic: a differential preset would stay as an offset on div2's AC-coupled clock gates (~7 ns).
* Figure, over NPER = 3 whole LO periods: from the first rising zero crossing of vi = ip - in after
*   tst = 2 ns to the fourth, w = 2 pi NPER / (window). Each fundamental is X = integral of v exp(-j w t)
*   over the window (integ on the simulator's own points, read at the window's ends by interpolation)
*   for vi and for vq = qp - qn; Q's lag behind I is the phase of Xi/Xq (-180..180 deg), and
*   iq_signed_deg = lag - 90, iq_error_deg = |lag - 90|. A run whose VCO does not start, whose div2 does
*   not divide (f_lo not within 0.5 % of half the tank's frequency over 2 NPER periods from tst, or Q
*   not crossing as often as I) or whose LO lies outside 1.87-1.94 GHz prints iq_error_deg = 90, a failed figure.
*   Also printed: f_lo_ghz over the window (0 where div2 does not divide), and from tst to the end
*   vco_amp_mv (half the pk-pk of tp) and swing_vpp (the least pk-pk of ip, in, qp and qn).
* The LO buffer's outputs, as the mixer-switch gates get them (rows iq_lobuf and lobuf_gates_iq), over
*   3 whole LO periods from the first rising zero crossing of vi after tlo = 3 ns (the buffer's AC
*   couplings settle in ~3 ns: from 3 ns the figure reads within 0.13 deg of a window from 5.5 ns, about
*   half of it div2's own drift, and from 2 ns up to 0.26 deg off; scratch copies, samples 1 and 2):
*   lobuf_iq_error_deg / lobuf_iq_signed_deg, the same figure for loip - loin against loqp - loqn;
*   lobuf_gates_switched, the outputs that go under 0.2 vdd and over 0.8 vdd in the window (of 4);
*   lobuf_duty_min_pct / lobuf_duty_max_pct, the outputs' least and largest share over vdd / 2. A run
*   whose div2 does not divide prints 90 deg, 0 gates and 0 / 100 %.
* Checks of the short run (ss; scratch copies of this deck as signoff ran it, samples of one 30 run):
*   step: TMAX 4.9 ps (benches/tmax.inc, ~54 steps a VCO period) against 1.3 ps (200 steps), samples
*   1 / 2 / 3 / 13: +0.1919 / +0.0235 / +0.4070 / -1.1214 against +0.1903 / +0.0223 / +0.4039 /
*   -1.1250 deg, within 0.004 deg.
*   start: the same window from 17 ns in a 20 ns run reads +0.128 / -0.080 / +0.278 / -1.196 deg, and
*   -0.980 against -0.878 for sample 24: the 2 ns figure reads 0.06-0.13 deg high while div2's mirror
*   gate (ib, -5 mV) and the VCO's bias settle (~8 ns), so a negative error reads up to ~0.13 deg
*   small; windows elsewhere in the mmd's cycle (its load on I) differ by up to ~0.06 deg.
* Cost: ~15 s of one core a sample on commit 2a58705, the operating point ~4 s of it, the rest 4.2 ns
*   of transient; the transient now runs to 5.2 ns for the LO buffer's window: 11.3 against 7.5 s a
*   sample at ss, side by side on one machine (docs/cost.md).
* Cases that must fail, the LO buffer's rows: on commit 7d395cf's buffer (self-biased 1 / 2 um input
*   inverters) iq_lobuf missed in 26 of 30 samples and lobuf_gates_iq in 19.
* A case that must fail: a scratch copy with div2's master cross pair (xm5, xm6, 16 um) 3.2 um (20 %)
*   wider, planted beside the extracted div2 on its node mh, misses the row in all 30 samples
*   (2.41-4.15 deg).
.include tmax.inc
.include ../blocks/mmd.sp

vsup vdd 0 {vdd}
* en: high from the operating point, but the mmd's, which rises at 0.1 ns (with its CML latches on the
* operating point does not converge); its ib follows it, as the bias block's does
ven  en 0 {vdd}
venm enm 0 pwl(0 0 0.1n 0 0.15n {vdd})
vsy  sync 0 0
vvt  vtune 0 0.575
vpk  park 0 0
vb0  band0 0 0
vb1  band1 0 0
vb2  band2 0 {vdd}
vb3  band3 0 0
* P = 9: modulus 25
vp0  p0 0 {vdd}
vp1  p1 0 0
vp2  p2 0 0
vp3  p3 0 {vdd}
iibv vdd ibv 40u
iib0 vdd ib0 10u
iib1 vdd ib1 pwl(0 0 0.1n 0 0.15n 10u)
iib2 vdd ib2 10u

xvco tp tn vtune band0 band1 band2 band3 park ibv en vdd 0 vco
xl   tp tn 0 coil
xdut tp tn ip in qp qn ib0 en vdd 0 div2
xmmd ip in p0 p1 p2 p3 sync fdiv ib1 enm vdd 0 mmd
xlob ip in qp qn en ib2 loip loin loqp loqn vdd 0 lobuf
xmsi  0 loip 0 0 sg13_lv_nmos w=16u l=0.13u
xmsib 0 loin 0 0 sg13_lv_nmos w=16u l=0.13u
xmsq  0 loqp 0 0 sg13_lv_nmos w=16u l=0.13u
xmsqb 0 loqn 0 0 sg13_lv_nmos w=16u l=0.13u
ik tp tn pulse(0 1.5m 10p 10p 10p 200p)
.ic v(ip)={vdd} v(in)={vdd-0.4} v(qp)={vdd-0.4} v(qn)={vdd}
* the mmd's CMOS cells: these presets name one of their latches' two DC states for the operating point
* (with the dynamic cells they replaced, 4 s instead of 19 s of gmin and source stepping)
.ic v(xmmd.o1)=0 v(xmmd.o2)=0 v(xmmd.o3)=0 v(xmmd.x1.mb)={vdd} v(xmmd.x2.mb)={vdd} v(xmmd.x3.mb)={vdd}
.tran 2p 5.2n 0 {tmax}
* KLU: a little less CPU than Sparse 1.3; the figures move only by another pivot order's roundoff,
* iq_error_deg by at most 2.3e-5 deg, far under the step check's 0.004 deg (commit 43cfa6e: docs/cost.md)
.options klu

.control
set noaskquit
let tst = 2e-9
let nper = 3
save vdd tp tn ip in qp qn loip loin loqp loqn
run
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let vd = v(tp) - v(tn)
* rising zero crossings after tst, counted on the vectors (a measure that finds none would fail)
let npt = length(vi)
let late = time[1,npt-1] gt tst
let nri = mean(((vi[1,npt-1] gt 0) - (vi[0,npt-2] gt 0) gt 0.5)*late)*(npt-1)
let nrq = mean(((vq[1,npt-1] gt 0) - (vq[0,npt-2] gt 0) gt 0.5)*late)*(npt-1)
let nrd = mean(((vd[1,npt-1] gt 0) - (vd[0,npt-2] gt 0) gt 0.5)*late)*(npt-1)
* tank amplitude and div2's least swing from tst to the end, whether or not it divides
meas tran vmx max v(tp) from=$&tst > /dev/null
meas tran vmn min v(tp) from=$&tst > /dev/null
let amp = (vmx - vmn)/2*1e3
meas tran s1 pp v(ip) from=$&tst > /dev/null
meas tran s2 pp v(in) from=$&tst > /dev/null
meas tran s3 pp v(qp) from=$&tst > /dev/null
meas tran s4 pp v(qn) from=$&tst > /dev/null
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
let ok = 0
let flo = 0
let e = 90
let err = 90
if (nri > nper + 0.5) & (nrd > 2*nper + 0.5) & (abs(nri - nrq) < 1.5)
  let a0 = -1
  let a1 = -1
  let b0 = -1
  let b1 = -1
  let n1 = nper + 1
  let n2 = 2*nper + 1
  meas tran a0 when vi=0 rise=1 td=$&tst > /dev/null
  meas tran a1 when vi=0 rise=$&n1 td=$&tst > /dev/null
  meas tran b0 when vd=0 rise=1 td=$&tst > /dev/null
  meas tran b1 when vd=0 rise=$&n2 td=$&tst > /dev/null
  if (a0 > 0) & (a1 > a0) & (b0 > 0) & (b1 > b0)
    let fw = nper/(a1 - a0)
    let fvco = 2*nper/(b1 - b0)
    if abs(2*fw/fvco - 1) < 5e-3
      let flo = fw
    end
    if (flo > 1.87e9) & (flo < 1.94e9)
      let ok = 1
    end
  end
end
if ok > 0.5
  let w = 2*pi*flo
  let ci = integ(vi*cos(w*time))
  let si = integ(vi*sin(w*time))
  let cq = integ(vq*cos(w*time))
  let sq = integ(vq*sin(w*time))
  meas tran ci0 find ci at=$&a0 > /dev/null
  meas tran ci1 find ci at=$&a1 > /dev/null
  meas tran si0 find si at=$&a0 > /dev/null
  meas tran si1 find si at=$&a1 > /dev/null
  meas tran cq0 find cq at=$&a0 > /dev/null
  meas tran cq1 find cq at=$&a1 > /dev/null
  meas tran sq0 find sq at=$&a0 > /dev/null
  meas tran sq1 find sq at=$&a1 > /dev/null
  let xi = (ci1 - ci0) - j(si1 - si0)
  let xq = (cq1 - cq0) - j(sq1 - sq0)
  let e = ph(xi/xq)*180/pi - 90
  let err = abs(e)
end
* the LO buffer's outputs
let lerr = 90
let lsg = 90
let lsw = 0
let ldmin = 0
let ldmax = 100
if ok > 0.5
  let tlo = 3e-9
  meas tran c0 when vi=0 rise=1 td=$&tlo > /dev/null
  meas tran c1 when vi=0 rise=$&n1 td=$&tlo > /dev/null
  let li = v(loip) - v(loin)
  let lq = v(loqp) - v(loqn)
  let cli = integ(li*cos(w*time))
  let sli = integ(li*sin(w*time))
  let clq = integ(lq*cos(w*time))
  let slq = integ(lq*sin(w*time))
  meas tran cli0 find cli at=$&c0 > /dev/null
  meas tran cli1 find cli at=$&c1 > /dev/null
  meas tran sli0 find sli at=$&c0 > /dev/null
  meas tran sli1 find sli at=$&c1 > /dev/null
  meas tran clq0 find clq at=$&c0 > /dev/null
  meas tran clq1 find clq at=$&c1 > /dev/null
  meas tran slq0 find slq at=$&c0 > /dev/null
  meas tran slq1 find slq at=$&c1 > /dev/null
  let xli = (cli1 - cli0) - j(sli1 - sli0)
  let xlq = (clq1 - clq0) - j(slq1 - slq0)
  let lsg = ph(xli/xlq)*180/pi - 90
  let lerr = abs(lsg)
  let vdd0 = v(vdd)[0]
  let ldmin = 100
  let ldmax = 0
  foreach o loip loin loqp loqn
    let h = v($o) gt 0.5*vdd0
    meas tran m_du avg h from=$&c0 to=$&c1 > /dev/null
    meas tran m_mx max v($o) from=$&c0 to=$&c1 > /dev/null
    meas tran m_mn min v($o) from=$&c0 to=$&c1 > /dev/null
    if 100*m_du < ldmin
      let ldmin = 100*m_du
    end
    if 100*m_du > ldmax
      let ldmax = 100*m_du
    end
    if (m_mx > 0.8*vdd0) & (m_mn < 0.2*vdd0)
      let lsw = lsw + 1
    end
  end
end
let flg = flo/1e9
echo "iq_error_deg = $&err"
echo "iq_signed_deg = $&e"
echo "f_lo_ghz = $&flg"
echo "vco_amp_mv = $&amp"
echo "swing_vpp = $&sw"
echo "lobuf_iq_error_deg = $&lerr"
echo "lobuf_iq_signed_deg = $&lsg"
echo "lobuf_gates_switched = $&lsw"
echo "lobuf_duty_min_pct = $&ldmin"
echo "lobuf_duty_max_pct = $&ldmax"
.endc
.end
