MEELO tuning bench: vco + coil + div2 + bias; LO measured at div2's I output, 16 bands x 6 tuning voltages
* Run: signoff sim signoff/meelo.toml tuning --corner tt (ss, ff). The kit header, temperature and
* .param vdd come from signoff; the cells vco, coil, div2, bias from blocks/.
* tmax.inc: the path is relative to the project root; signoff inlines it into the run deck, and its
* .spiceinit puts the root on ngspice's sourcepath, so the same line also works in a plain ngspice run.
.include benches/tmax.inc
*
* Each point is one short transient: the tank starts from a 1.5 mA x 200 ps current kick (it reaches
* its full swing within ~1.5 ns), div2 toggles from ~1 ns; the varactor's gate bias, disturbed by the
* start, settles with its ~3 ns RC. After tskip = 3.5 ns the VCO's frequency is taken from the rising
* zero crossings of v(tp) - v(tn) over 16 periods, div2's from those of v(ip) - v(in) over 8 periods;
* a point counts when div2's output is half the VCO within 0.1 % (no skipped or extra edge), and its
* LO is then half the VCO's frequency (div2's own crossings wander ~100 ppm while its latches settle,
* which the local slopes would amplify). The tank's swing and the VCO's own supply current are taken
* over the same window. Trap (the default) with the shared step limit tmax (DR-8).
*
* Figures (LO in GHz, half the VCO, checked at div2 I; slopes at the VCO in MHz/V):
*   The window is 0.35-0.80 V, between the pump's vt_lo and vt_hi thresholds, where the band logic lets
*   vtune sit (second review, case 6: the stricter reading of the range rows; the pump's own window is
*   0.30-0.85 V). Six points a band: 0.35, 0.44, 0.53, 0.62, 0.71, 0.80 V.
*   lo_min_ghz   lowest LO of all bands over the window (the highest band code, 15)
*   lo_max_ghz   highest LO of all bands over the window (band code 0)
*   overlap_pct  least overlap of adjacent bands whose junction meets the LO range 1.87-1.94 GHz:
*                for bands k (higher LO) and k+1 (one LSB more capacitance, lower LO),
*                  overlap = (f_hi(k+1) - f_lo(k)) / (c(k) - c(k+1)) x 100 %,
*                f_lo, f_hi = lowest and highest LO of a band over the window, c = (f_lo + f_hi)/2
*                its centre; a gap gives a negative overlap. A pair counts when the interval between
*                f_lo(k) and f_hi(k+1) meets 1.87-1.94 GHz.
*   kvco_bN_mhz_v  K_VCO of band N at the VCO, 2 x (f_LO(0.80) - f_LO(0.35)) / 0.45 V (window mean)
*   dfdv_bN_vM_mhz_v  local slope dF/dV at the VCO of band N at vtune M (035 ... 080): central
*                difference of the LO at the neighbouring points inside, the three-point one-sided
*                difference at 0.35 and 0.80 V, x 2 for the VCO
*   kloc_min_mhz_v, kloc_max_mhz_v  least and largest local slope over all bands and the six points
*   kloc_use_min_mhz_v, kloc_use_max_mhz_v  the same over the bands whose window meets 1.87-1.94 GHz
*                (the bands the loop can lock in at this corner)
*   chan_band, chan_vtune_v, chan_kvco_mhz_v  at the channel 1897.344 MHz: of the bands that reach it
*                inside the window, the one whose vtune lies nearest vmid (0.575 V), the vtune there
*                (linear between points) and the local slope there (linear between points)
*   lo_bN_vM_ghz   the LO of band N at vtune M, for the tuning-curve plot
*   amp_min_mv, amp_max_mv  least and largest tank swing, peak a side ((max - min)/2 of outp), over all
*                bands and points
*   ivco_max_ma, pvco_max_mw  the VCO's largest supply current (mean over the window) and its power
*                (the VCO alone, on its own supply source vddv at vdd)
*   tmax_bias_ppm  frequency at tmax against tmax/2 (band 8, vtune 0.575 V), (f(tmax)/f(tmax/2) - 1)
*                  in ppm, from the tank over 32 VCO periods (DR-8)
* A point whose measure fails, or whose LO is not half the tank frequency within 0.1 %, prints no
* figure and voids the bench figures that need it (a "note:" line says which).
*
* Count: 96 transients of 8.5 ns and two of 12 ns (one at tmax/2).
.param vt = 0.575 b0 = 0 b1 = 0 b2 = 0 b3 = 0
Vdd vdd 0 {vdd}
Vddv vddv 0 {vdd}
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
Xvco tp tn vtune band0 band1 band2 band3 park ib_vco en vddv vss vco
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
.tran 2p 8.5n 0 {tmax}
.control
set tskip = 3.5n
* results live in the const plot, which outlasts each run's plot
setplot const
let tmx = @rtm[resistance]*1e-12
let np = 6
let hv = 0.09
let vpts = vector(6)*0.09 + 0.35
* fl: LO (GHz) by band*6 + point; am: swing (V); iv, pv: VCO current (A), power (W)
let fl = vector(96)*0
let am = vector(96)*0
let iv = vector(96)*0
let pv = vector(96)*0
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
  let ip = 0
  foreach v 0.35 0.44 0.53 0.62 0.71 0.8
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
    let amp = 0
    let ivv = 0
    let pvv = 0
    if (u1 > 0) & (u2 > u1) & (w1 > 0) & (w2 > w1)
      let flo = 8/(u2 - u1)/1e9
      let fvco = 16/(w2 - w1)/1e9
      if abs(2*flo/fvco - 1) < 1e-3
        let okp = 1
        let flo = fvco/2
        meas tran vmx max v(tp) from=$&w1 to=$&w2 > /dev/null
        meas tran vmn min v(tp) from=$&w1 to=$&w2 > /dev/null
        meas tran iav avg i(vddv) from=$&w1 to=$&w2 > /dev/null
        let amp = (vmx - vmn)/2
        let ivv = -iav
        let pvv = -iav*v(vddv)[0]
      end
    end
* the LO goes through a string in kHz above 1.5 GHz, so that its six printed digits hold 1 kHz
    let flk = (flo - 1.5)*1e6
    set sflo = "$&flk"
    set samp = "$&amp"
    set siv = "$&ivv"
    set spv = "$&pvv"
    set sok = "$&okp"
    destroy all
    setplot const
    let k = code*6 + ip
    if $sok = 1
      let nok = nok + 1
      let fl[k] = 1.5 + $sflo*1e-6
      let am[k] = $samp
      let iv[k] = $siv
      let pv[k] = $spv
    else
      echo "note: band $&code vtune $v: no valid LO (div2 not dividing or measure failed)"
      let allok = 0
    end
    let ip = ip + 1
  end
  if nok = 6
    let okb[code] = 1
  end
  let code = code + 1
end
* ---- per band: LO at the six points, window-mean K_VCO and local slopes at the VCO ----
let dk = vector(96)*0
let code = 0
while code < 16
  if okb[code] = 1
    set c = "$&code"
    let j = 0
    foreach m 035 044 053 062 071 080
      let k = code*6 + j
      let f = fl[k]
      echo "lo_b{$c}_v{$m}_ghz = $&f"
      let j = j + 1
    end
    let k0 = code*6
    let kv = 2*(fl[k0 + 5] - fl[k0])*1e3/0.45
    echo "kvco_b{$c}_mhz_v = $&kv"
    let j = 0
    foreach m 035 044 053 062 071 080
      let k = k0 + j
      if j = 0
        let s = (-3*fl[k] + 4*fl[k + 1] - fl[k + 2])/(2*hv)
      else
        if j = 5
          let s = (3*fl[k] - 4*fl[k - 1] + fl[k - 2])/(2*hv)
        else
          let s = (fl[k + 1] - fl[k - 1])/(2*hv)
        end
      end
      let s = 2*s*1e3
      let dk[k] = s
      echo "dfdv_b{$c}_v{$m}_mhz_v = $&s"
      let j = j + 1
    end
  end
  let code = code + 1
end
* ---- range ends, overlap, local slope ranges, the channel, swing and current ----
if allok = 1
  let bmin = vector(16)*0
  let bmax = vector(16)*0
  let code = 0
  while code < 16
    let k0 = code*6
    let t6 = vector(6)*0
    let j = 0
    while j < 6
      let t6[j] = fl[k0 + j]
      let j = j + 1
    end
    let bmin[code] = vecmin(t6)
    let bmax[code] = vecmax(t6)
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
  let kmn = vecmin(dk)
  let kmx = vecmax(dk)
  echo "kloc_min_mhz_v = $&kmn"
  echo "kloc_max_mhz_v = $&kmx"
  let umn = 1e9
  let umx = -1e9
  let code = 0
  while code < 16
    if (bmin[code] <= 1.94) & (bmax[code] >= 1.87)
      let j = 0
      while j < 6
        let s = dk[code*6 + j]
        if s < umn
          let umn = s
        end
        if s > umx
          let umx = s
        end
        let j = j + 1
      end
    end
    let code = code + 1
  end
  if umx > -1e9
    echo "kloc_use_min_mhz_v = $&umn"
    echo "kloc_use_max_mhz_v = $&umx"
  end
* the channel 1897.344 MHz: per band, the first interval that holds it (the LO rises with vtune)
  let fch = 1.897344
  let cb = -1
  let cv = 0
  let ck = 0
  let code = 0
  while code < 16
    let k0 = code*6
    let j = 0
    while j < 5
      let fa = fl[k0 + j]
      let fb = fl[k0 + j + 1]
      if (fa <= fch) & (fb >= fch) & (fb > fa)
        let x = (fch - fa)/(fb - fa)
        let vx = vpts[j] + x*hv
        let kx = dk[k0 + j] + x*(dk[k0 + j + 1] - dk[k0 + j])
        if (cb < 0) | (abs(vx - 0.575) < abs(cv - 0.575))
          let cb = code
          let cv = vx
          let ck = kx
        end
        let j = 5
      end
      let j = j + 1
    end
    let code = code + 1
  end
  if cb >= 0
    echo "chan_band = $&cb"
    echo "chan_vtune_v = $&cv"
    echo "chan_kvco_mhz_v = $&ck"
  else
    echo "note: no band reaches 1897.344 MHz inside the window"
  end
  let amn = vecmin(am)*1e3
  let amx = vecmax(am)*1e3
  let imx = vecmax(iv)*1e3
  let pmx = vecmax(pv)*1e3
  echo "amp_min_mv = $&amn"
  echo "amp_max_mv = $&amx"
  echo "ivco_max_ma = $&imx"
  echo "pvco_max_mw = $&pmx"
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
