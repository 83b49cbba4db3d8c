MEELO tuning bench: vco + coil + div2 + bias; LO measured at div2's I output, 16 bands x 3 tuning voltages
* Run: signoff sim signoff/meelo.toml tuning --corner tt (ss, ff). The kit header, temperature and
* .param vdd come from signoff; the cells vco, coil, div2, bias from blocks/.
* tmax.inc: the path is relative to the project root; signoff inlines it into the run deck, and its
* .spiceinit puts the root on ngspice's sourcepath, so the same line also works in a plain ngspice run.
.include benches/tmax.inc
*
* Each point is one short transient: the tank starts from a 1.5 mA x 200 ps current kick (it reaches
* its full swing within ~1.5 ns), div2 toggles from ~1 ns; the LO is taken from the rising zero
* crossings of v(ip) - v(in) over 8 periods after tskip, the VCO from v(tp) - v(tn) over 16 periods.
* Trap (the default) with the shared step limit tmax (DR-8).
*
* Figures (LO in GHz at div2 I, K_VCO at the VCO):
*   The window is 0.35-0.80 V, between the pump's vt_lo and vt_hi thresholds, where the band logic lets
*   vtune sit (second review, case 6: the stricter reading of the range rows; the pump's own window is
*   0.30-0.85 V).
*   lo_min_ghz   lowest LO of all bands over the window (the highest band code, 15)
*   lo_max_ghz   highest LO of all bands over the window (band code 0)
*   overlap_pct  least overlap of adjacent bands whose junction meets the LO range 1.87-1.94 GHz:
*                for bands k (higher LO) and k+1 (one LSB more capacitance, lower LO),
*                  overlap = (f_hi(k+1) - f_lo(k)) / (c(k) - c(k+1)) x 100 %,
*                f_lo, f_hi = lowest and highest LO of a band over the window, c = (f_lo + f_hi)/2
*                its centre; a gap gives a negative overlap. A pair counts when the interval between
*                f_lo(k) and f_hi(k+1) meets 1.87-1.94 GHz.
*   kvco_bN_mhz_v  K_VCO of band N at the VCO, 2 x (f_LO(0.80) - f_LO(0.35)) / 0.45 V (window mean)
*   lo_bN_vM_ghz   the LO of band N at vtune M (035, 0575, 080), for the tuning-curve plot
*   tmax_bias_ppm  frequency at tmax against tmax/2 (band 8, vtune 0.575 V), (f(tmax)/f(tmax/2) - 1)
*                  in ppm, from the tank over 32 VCO periods (DR-8)
* A point whose measure fails, or whose LO is not half the tank frequency within 0.1 %, prints no
* figure and voids the bench figures that need it (a "note:" line says which).
*
* Count: 48 transients of 8 ns and two of 12 ns (one at tmax/2): ~4.5 min a corner on one thread.
.param vt = 0.575 b0 = 0 b1 = 0 b2 = 0 b3 = 0
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vpark park 0 0
Vt vtune 0 {vt}
Vb0 band0 0 {vdd*b0}
Vb1 band1 0 {vdd*b1}
Vb2 band2 0 {vdd*b2}
Vb3 band3 0 {vdd*b3}
Xbias en ib_cp ib_vco ib_cml0 ib_cml1 ib_cml2 ib_cml3 ib_cml4 vmid vdd vss bias
* bias outputs not used here end in resistors (10 uA into 50 k ~ a consumer diode's 0.5 V)
Rcp ib_cp vss 50k
Rc1 ib_cml1 vss 50k
Rc2 ib_cml2 vss 50k
Rc3 ib_cml3 vss 50k
Rc4 ib_cml4 vss 50k
Xvco tp tn vtune band0 band1 band2 band3 park ib_vco en vdd vss vco
Xl tp tn vss coil
Xdiv2 tp tn ip in qp qn ib_cml0 en vdd vss div2
* div2's loads as in the loop: per side, 12 um of sg13_lv_nmos gate (L 0.13 um) on I and on Q
XLip vss ip vss vss sg13_lv_nmos w=12u l=0.13u ng=4
XLin vss in vss vss sg13_lv_nmos w=12u l=0.13u ng=4
XLqp vss qp vss vss sg13_lv_nmos w=12u l=0.13u ng=4
XLqn vss qn vss vss sg13_lv_nmos w=12u l=0.13u ng=4
* start-up kick across the tank
Ik tp tn PULSE(0 1.5m 10p 10p 10p 200p)
* div2 kick: 200 uA out of ip for 300 ps (~0.1 V on one load) breaks the latches' symmetric state,
* which an ideally balanced simulation can hold for many cycles (seen at ss); noise does it in silicon
Ikd ip vss PULSE(0 200u 10p 10p 10p 300p)
* the step limit as a number the control block can read (tmax in ps)
Rtm ntm vss {tmax*1e12}
Itm ntm vss 0
.tran 2p 8n 0 {tmax}
.control
set tskip = 2.5n
* results live in the const plot, which outlasts each run's plot
setplot const
let tmx = @rtm[resistance]*1e-12
let fl03 = vector(16)*0
let fl06 = vector(16)*0
let fl08 = vector(16)*0
let okb = vector(16)*0
let allok = 1
let code = 0
while code < 16
  let q0 = code - 2*floor(code/2)
  let q1 = floor(code/2) - 2*floor(code/4)
  let q2 = floor(code/4) - 2*floor(code/8)
  let q3 = floor(code/8)
  alterparam b0 = $&q0
  alterparam b1 = $&q1
  alterparam b2 = $&q2
  alterparam b3 = $&q3
  let nok = 0
  foreach v 0.35 0.575 0.8
    alterparam vt = $v
    reset
    run
    let vi = v(ip) - v(in)
    let vd = v(tp) - v(tn)
    let u1 = -1
    let u2 = -1
    let w1 = -1
    let w2 = -1
    meas tran u1 when vi=0 rise=1 td=$tskip > /dev/null
    meas tran u2 when vi=0 rise=9 td=$tskip > /dev/null
    meas tran w1 when vd=0 rise=1 td=$tskip > /dev/null
    meas tran w2 when vd=0 rise=17 td=$tskip > /dev/null
    let okp = 0
    let flo = 0
    if (u1 > 0) & (u2 > u1) & (w1 > 0) & (w2 > w1)
      let flo = 8/(u2 - u1)/1e9
      let fvco = 16/(w2 - w1)/1e9
      if abs(2*flo/fvco - 1) < 1e-3
        let okp = 1
      end
    end
    set sflo = "$&flo"
    set sok = "$&okp"
    destroy all
    setplot const
    if $sok = 1
      let nok = nok + 1
      if $v = 0.35
        let fl03[code] = $sflo
      end
      if $v = 0.575
        let fl06[code] = $sflo
      end
      if $v = 0.8
        let fl08[code] = $sflo
      end
    else
      echo "note: band $&code vtune $v: no valid LO (div2 not dividing or measure failed)"
      let allok = 0
    end
  end
  if nok = 3
    let okb[code] = 1
  end
  let code = code + 1
end
* ---- per band: LO at the three points, K_VCO at the VCO ----
let code = 0
while code < 16
  if okb[code] = 1
    let a = fl03[code]
    let m = fl06[code]
    let b = fl08[code]
    let kv = 2*(b - a)*1e3/0.45
    set c = "$&code"
    echo "lo_b{$c}_v035_ghz = $&a"
    echo "lo_b{$c}_v0575_ghz = $&m"
    echo "lo_b{$c}_v080_ghz = $&b"
    echo "kvco_b{$c}_mhz_v = $&kv"
  end
  let code = code + 1
end
* ---- range ends and overlap ----
if allok = 1
  let bmin = vector(16)*0
  let bmax = vector(16)*0
  let code = 0
  while code < 16
    let t3 = vector(3)*0
    let t3[0] = fl03[code]
    let t3[1] = fl06[code]
    let t3[2] = fl08[code]
    let bmin[code] = vecmin(t3)
    let bmax[code] = vecmax(t3)
    let code = code + 1
  end
  let lomin = vecmin(bmin)
  let lomax = vecmax(bmax)
  echo "lo_min_ghz = $&lomin"
  echo "lo_max_ghz = $&lomax"
  let ovmin = 1e9
  let code = 0
  while code < 15
    let k1 = code + 1
    let a = bmin[code]
    let b = bmax[k1]
    let step = (bmin[code] + bmax[code])/2 - (bmin[k1] + bmax[k1])/2
    if ((a <= 1.94) | (b <= 1.94)) & ((a >= 1.87) | (b >= 1.87))
      let ov = 100*(b - a)/step
      if ov < ovmin
        let ovmin = ov
      end
    end
    let code = code + 1
  end
  if ovmin < 1e9
    echo "overlap_pct = $&ovmin"
  else
    echo "note: no band junction inside 1.87-1.94 GHz"
  end
end
* ---- TMAX against TMAX/2: band 8 at vmid, tank frequency over 32 periods ----
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 1
alterparam vt = 0.575
let tm1 = tmx
let tm2 = tmx/2
set stm1 = "$&tm1"
set stm2 = "$&tm2"
reset
tran 2p 12n 0 $stm1
let vd = v(tp) - v(tn)
let w1 = -1
let w2 = -1
meas tran w1 when vd=0 rise=1 td=3n > /dev/null
meas tran w2 when vd=0 rise=33 td=3n > /dev/null
let fb1 = 0
if (w1 > 0) & (w2 > w1)
  let fb1 = 32/(w2 - w1)
end
set sfb1 = "$&fb1"
destroy all
setplot const
reset
tran 2p 12n 0 $stm2
let vd = v(tp) - v(tn)
let w1 = -1
let w2 = -1
meas tran w1 when vd=0 rise=1 td=3n > /dev/null
meas tran w2 when vd=0 rise=33 td=3n > /dev/null
let fb2 = 0
if (w1 > 0) & (w2 > w1)
  let fb2 = 32/(w2 - w1)
end
let fb1 = $sfb1
if (fb1 > 0) & (fb2 > 0)
  let bias = (fb1/fb2 - 1)*1e6
  echo "tmax_bias_ppm = $&bias"
end
.endc
.end
