MEELO tuning bench: vco + coil + div2 + bias; LO measured at div2's I output, 16 bands x 6 tuning voltages
* Run: signoff sim signoff/meelo.toml tuning --corner tt (ss, ff). The kit header, temperature and
* .param vdd come from signoff; the cells vco, coil, div2, bias from blocks/.
* tmax.inc: the path is relative to the project root; signoff inlines it into the run deck, and its
* .spiceinit puts the root on ngspice's sourcepath, so the same line also works in a plain ngspice run.
.include benches/tmax.inc
*
* Each point is one short transient that starts where its neighbour ended (a warm start). The points run
* band by band from code 0, up the window in even codes and down it in odd ones. After each run the
* nodes of the list `nodes` (the tank, div2's latches, its AC-coupled clock gates and their bias vb, the
* varactors' gates and their bias, the bank's switch nodes, the tail and the mirror gates) are read at
* the last peak of the coil's current (where its inductor's voltage crosses zero) and become the next
* run's .ic (c0 ... c33): the operating point under .ic, with tp - tn = R_coil i_L, also gives the coil
* that current, so the run starts on its neighbour's orbit, with no kick. A bank bit that changes with
* the band takes its nodes' start from a bit that held its new state (below).
* Why: a run from the operating point and a kick starts far from its orbit in slow nodes: div2's
* clock-gate common mode settles with ~25 ns (~8 ppm of LO a mV), the bank's off nodes (held at vdd/2
* through weak transmission gates, riding the tank's swing) with a few ns; a neighbour's state holds them
* close. It cannot hold the
* varactors' internal bulk and charge nodes (the rf model's, which .ic does not reach): they restart from
* their DC values and relax with ~4 ns, so the LO reads -27 to +148 ppm from 120 ns runs at 9 points
* (tt), low at 0.35 V and high at 0.80 V: K_VCO of bands 7 and 8 1.1 % high, their overlap 44.9 %
* against 43.4 %.
* Lengths:
*   tset 0.5 ns: the start's own step (the coil's current, the internal nodes' first ps) is over within
*   the first period.
*   LO over 8 VCO periods from tset (w1 ... w2): the crossings' linear interpolation on the 4.9 ps step
*   moves a single period by up to ~30 ppm, 8 periods by ~2-3 ppm rms (16: ~1; 120 ns runs, tt), ~0.1 %
*   of a local slope (~0.7 % at the window's ends). div2 is checked over 3 of its periods from
*   tset (u1 ... u2), where a skipped or extra edge is a third: a point counts when div2's output is
*   half the VCO within 0.1 %, and its LO is then half the VCO's frequency (div2's own crossings wander
*   ~100 ppm while its latches settle, which the local slopes would amplify). The tank's swing and the
*   VCO's own supply current are taken over the same window.
*   A run lasts tset + 9.5 periods of its neighbour's tank (the next point's within 0.7 %): w2 comes
*   <= 9 periods after tset, u2 <= 8.
*   Cold start (the first point, and the point after one without a valid LO): 4 ns from the operating
*   point with the kicks below; the tank's mean common mode over its last ns then holds the tank in a
*   second operating point, so that div2's and the varactors' coupling capacitors start charged near
*   their values in oscillation, and 16 ns more from there with the kicks (LO ~10 ppm under a 100 ns run,
*   tt, band 8 at 0.575 V), then the point's own warm run.
*   TMAX check: both runs start from band 8's state at 0.53 V and read 16 periods from tset at 0.575 V;
*   their common start cancels in the ratio.
* Trap (the default) with the shared step limit tmax (DR-8).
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
*                  in ppm, from the tank over 16 VCO periods (DR-8)
* A point whose measure fails, or whose LO is not half the tank frequency within 0.1 %, prints no
* figure and voids the bench figures that need it (a "note:" line says which).
*
* Count: one cold start (4 + 16 ns), 96 warm runs of tset + 9.5 tank periods (~3 ns), two of 5.5 ns
* for the TMAX check (one at TMAX/2).
.param vt = 0.35 b0 = 0 b1 = 0 b2 = 0 b3 = 0 kt = 0 kd = 0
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
* cold start only (kt, kd set; zero in a warm start): a kick across the tank, 1.5 mA for 200 ps
Ik tp tn PULSE(0 {kt} 10p 10p 10p 200p)
* div2 kick: 200 uA out of ip for 300 ps (~0.1 V on one load) breaks the latches' symmetric state,
* which an ideally balanced simulation can hold for many cycles (seen at ss); noise does it in silicon
Ikd ip vss PULSE(0 {kd} 10p 10p 10p 300p)
* the step limit as a number the control block can read (tmax in ps)
Rtm ntm vss {tmax*1e12}
Itm ntm vss 0
* the start: c0 ... c33, the state the next run starts from (the list `nodes` below, same order)
.param c0 = 0 c1 = 0 c2 = 0 c3 = 0 c4 = 0 c5 = 0 c6 = 0 c7 = 0 c8 = 0 c9 = 0 c10 = 0 c11 = 0 c12 = 0
+ c13 = 0 c14 = 0 c15 = 0 c16 = 0 c17 = 0 c18 = 0 c19 = 0 c20 = 0 c21 = 0 c22 = 0 c23 = 0 c24 = 0
+ c25 = 0 c26 = 0 c27 = 0 c28 = 0 c29 = 0 c30 = 0 c31 = 0 c32 = 0 c33 = 0
.ic v(tp)={c0} v(tn)={c1} v(ip)={c2} v(in)={c3} v(qp)={c4} v(qn)={c5} v(ib_vco)={c6} v(ib_cml0)={c7}
+ v(xvco.tail)={c8} v(xvco.ptop)={c9} v(xvco.gap)={c10} v(xvco.gan)={c11} v(xvco.gbp)={c12}
+ v(xvco.gbn)={c13} v(xvco.vba)={c14} v(xvco.vbb)={c15} v(xvco.a0)={c16} v(xvco.a1)={c17}
+ v(xvco.a2)={c18} v(xvco.a3)={c19} v(xvco.b0)={c20} v(xvco.b1)={c21} v(xvco.b2)={c22}
+ v(xvco.b3)={c23} v(xdiv2.gp)={c24} v(xdiv2.gn)={c25} v(xdiv2.vb)={c26} v(xdiv2.vs)={c27}
+ v(xdiv2.mh)={c28} v(xdiv2.mt)={c29} v(xdiv2.sh)={c30} v(xdiv2.st)={c31} v(xdiv2.tm)={c32}
+ v(xdiv2.ts)={c33}
* only what the control block reads is kept, and KLU solves: the same figures as all ~650 vectors and
* Sparse 1.3 at less CPU (commit 7495066: docs/cost.md)
.save v(tp) v(tn) v(ip) v(in) v(xl.m) i(vddv) v(vddv) v(qp) v(qn) v(ib_vco) v(ib_cml0) v(xvco.tail)
+ v(xvco.ptop) v(xvco.gap) v(xvco.gan) v(xvco.gbp) v(xvco.gbn) v(xvco.vba) v(xvco.vbb) v(xvco.a0)
+ v(xvco.a1) v(xvco.a2) v(xvco.a3) v(xvco.b0) v(xvco.b1) v(xvco.b2) v(xvco.b3) v(xdiv2.gp) v(xdiv2.gn)
+ v(xdiv2.vb) v(xdiv2.vs) v(xdiv2.mh) v(xdiv2.mt) v(xdiv2.sh) v(xdiv2.st) v(xdiv2.tm) v(xdiv2.ts)
.options klu
.control
* lengths (see above): warm start tset, then 8 VCO periods (div2 over 3 of its own), the run 9.5
* neighbour periods after tset; cold start: the tank's common mode (tcm), then settling (tcold); the
* TMAX/2 check (tbs)
let tset = 0.5e-9
let nper = 9.5
let tcm = 4e-9
let tcold = 16e-9
let tbs = 5.5e-9
set nodes = ( tp tn ip in qp qn ib_vco ib_cml0 xvco.tail xvco.ptop xvco.gap xvco.gan xvco.gbp
+ xvco.gbn xvco.vba xvco.vbb xvco.a0 xvco.a1 xvco.a2 xvco.a3 xvco.b0 xvco.b1 xvco.b2 xvco.b3
+ xdiv2.gp xdiv2.gn xdiv2.vb xdiv2.vs xdiv2.mh xdiv2.mt xdiv2.sh xdiv2.st xdiv2.tm xdiv2.ts )
* results live in the const plot, which outlasts each run's plot
setplot const
let tmx = @rtm[resistance]*1e-12
set stm = "$&tmx"
let nn = 34
* cs: the start (c0 ... c33); c8: band 8's state at 0.53 V; tpv: the last tank period (s)
let cs = vector(34)*0
let c8 = vector(34)*0
let c8ok = 0
let tpv = 0
let warm = 0
let np = 6
let hv = 0.09
let vpts = vector(6)*0.09 + 0.35
* fl: LO (GHz) by band*6 + point; am: swing (V); iv, pv: VCO current (A), power (W)
let fl = vector(96)*0
let am = vector(96)*0
let iv = vector(96)*0
let pv = vector(96)*0
let okb = vector(16)*0
* qb, qo: the band code's bits now and in the run before
let qb = vector(4)*0
let qo = vector(4)*0
let allok = 1
let code = 0
while code < 16
  let qo = qb
  let qb[0] = code - 2*floor(code/2)
  let qb[1] = floor(code/2) - 2*floor(code/4)
  let qb[2] = floor(code/4) - 2*floor(code/8)
  let qb[3] = floor(code/8)
  let i = 0
  while i < 4
    let q = qb[i]
    alterparam b$&i = $&q
    let i = i + 1
  end
* a bit that changes takes its bank nodes' start (cs[16 + i] = a_i, cs[20 + i] = b_i) from a bit that
* held its new state in the run before: an off bit's nodes ride about vdd/2 on the tank's swing, an
* on bit's sit near vss; with no such bit (an on bit after code 0), vss
  let cso = cs
  let i = 0
  while i < 4
    if qb[i] <> qo[i]
      let ca = 0
      let cb = 0
      let d = 0
      while d < 4
        if qo[d] = qb[i]
          let ca = cso[16 + d]
          let cb = cso[20 + d]
        end
        let d = d + 1
      end
      let cs[16 + i] = ca
      let cs[20 + i] = cb
    end
    let i = i + 1
  end
  let nok = 0
  let jj = 0
  while jj < 6
* even codes run up the window, odd codes down: each point starts from its neighbour
    let j = jj
    if qb[0] = 1
      let j = 5 - jj
    end
    let vtj = vpts[j]
    alterparam vt = $&vtj
* stage 2: cold, the tank's common mode; 1: cold, settling; 0: the point (warm)
    let stage = 0
    if warm = 0
      let stage = 2
    end
    let okp = 0
    let flo = 0
    let amp = 0
    let ivv = 0
    let pvv = 0
    while stage >= 0
      if stage = 2
        alterparam kt = 1.5m
        alterparam kd = 200u
        reset
        op > /dev/null
        let k = 0
        foreach n $nodes
          let cs[k] = v($n)
          let k = k + 1
        end
        destroy all
        setplot const
        let tl = tcm
      end
      if stage = 1
        let tl = tcold
      end
      if stage = 0
        alterparam kt = 0
        alterparam kd = 0
        let tl = tset + nper*tpv
      end
      set tlen = "$&tl"
      let k = 0
      while k < nn
        let x = cs[k]
        alterparam c$&k = $&x
        let k = k + 1
      end
      reset
      tran 2p $tlen 0 $stm
      let vd = v(tp) - v(tn)
      if stage = 2
* the tank's mean common mode over its last ns: the next start holds the tank there, so that div2's and
* the varactors' coupling capacitors start charged near their values in oscillation
        let vc = (v(tp) + v(tn))/2
        let cma = 0
        let tfr = tcm - 1e-9
        meas tran cma avg vc from=$&tfr to=$&tcm > /dev/null
        let cs[0] = cma
        let cs[1] = cma
      else
* the snapshot: every node of the list at the last zero of the coil's inductor voltage (its current at a
* peak), so that the operating point under .ic, with tp - tn = R_coil i_L, gives the coil that current
        let vl = v(tp) - v(xl.m)
        let tsn = -1
        meas tran tsn when vl=0 cross=LAST > /dev/null
        let warm = 0
        if tsn > 0
          let warm = 1
          let k = 0
          foreach n $nodes
            meas tran x find v($n) at=tsn > /dev/null
            let cs[k] = x
            let k = k + 1
          end
        end
      end
      if stage = 1
* the tank's period at the end of the cold start sizes the first warm run
        let wa = -1
        let wb = -1
        let tfr = tcold - 2e-9
        meas tran wa when vd=0 rise=1 td=$&tfr > /dev/null
        meas tran wb when vd=0 rise=5 td=$&tfr > /dev/null
        if (wa > 0) & (wb > wa)
          let tpv = (wb - wa)/4
        else
          let warm = 0
        end
      end
      if stage = 0
        let vi = v(ip) - v(in)
        let u1 = -1
        let u2 = -1
        let w1 = -1
        let w2 = -1
        meas tran u1 when vi=0 rise=1 td=$&tset > /dev/null
        meas tran u2 when vi=0 rise=4 td=$&tset > /dev/null
        meas tran w1 when vd=0 rise=1 td=$&tset > /dev/null
        meas tran w2 when vd=0 rise=9 td=$&tset > /dev/null
        if (u1 > 0) & (u2 > u1) & (w1 > 0) & (w2 > w1)
          let flo = 3/(u2 - u1)/1e9
          let fvco = 8/(w2 - w1)/1e9
          if abs(2*flo/fvco - 1) < 1e-3
            let okp = 1
            let flo = fvco/2
            let tpv = 1e-9/fvco
            meas tran vmx max v(tp) from=$&w1 to=$&w2 > /dev/null
            meas tran vmn min v(tp) from=$&w1 to=$&w2 > /dev/null
            meas tran iav avg i(vddv) from=$&w1 to=$&w2 > /dev/null
            let amp = (vmx - vmn)/2
            let ivv = -iav
            let pvv = -iav*v(vddv)[0]
          end
        end
        if okp = 0
          let warm = 0
        end
      end
      destroy all
      setplot const
      let stage = stage - 1
    end
    let k = code*6 + j
    if okp = 1
      let nok = nok + 1
      let fl[k] = flo
      let am[k] = amp
      let iv[k] = ivv
      let pv[k] = pvv
    else
      echo "note: band $&code vtune $&vtj: no valid LO (div2 not dividing or measure failed)"
      let allok = 0
    end
* band 8 at 0.53 V: its state starts the TMAX check at 0.575 V
    if (code = 8) & (j = 2) & (okp = 1)
      let c8 = cs
      let c8ok = 1
    end
    let jj = jj + 1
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
* ---- TMAX against TMAX/2: band 8 at vmid, tank frequency over 16 periods, both runs from band 8's
*      state at 0.53 V ----
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 1
alterparam vt = 0.575
alterparam kt = 0
alterparam kd = 0
let k = 0
while k < nn
  let x = c8[k]
  alterparam c$&k = $&x
  let k = k + 1
end
let tm2 = tmx/2
set stm2 = "$&tm2"
set sbs = "$&tbs"
let fb = vector(2)*0
let r = 0
while r < 2
  reset
  if r = 0
    tran 2p $sbs 0 $stm
  else
    tran 2p $sbs 0 $stm2
  end
  let vd = v(tp) - v(tn)
  let w1 = -1
  let w2 = -1
  meas tran w1 when vd=0 rise=1 td=$&tset > /dev/null
  meas tran w2 when vd=0 rise=17 td=$&tset > /dev/null
  if (w1 > 0) & (w2 > w1)
    let fb[r] = 16/(w2 - w1)
  end
  destroy all
  setplot const
  let r = r + 1
end
if (c8ok = 1) & (fb[0] > 0) & (fb[1] > 0)
  let bias = (fb[0]/fb[1] - 1)*1e6
  echo "tmax_bias_ppm = $&bias"
else
  echo "note: tmax_bias_ppm: no tank frequency at band 8, 0.575 V"
end
.endc
.end
