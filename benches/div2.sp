MEELO div2 bench: CML divide-by-two from an ideal tank drive, I and Q loaded as in the loop
* Drive: inp/inn ideal sines, cm 0.6 V, 0.45 V peak a side, antiphase (the VCO tank's levels).
* Bias: an ideal 10 uA into ib (bias ib_cml0). en at vdd. Power is div2's own vdd current.
* Loads (gates of sg13_lv_nmos, L 0.13 um, source and drain tied to a 0.45 V tail level, as a CML
* clock or input pair's tail would hold them):
*   I: 8 um a side (mmd_cml clock pair) + 4 um a side (lobuf input);
*   Q: 4 um a side (lobuf input); the 8 um mmd copy on Q is div2's own dummy.
* Runs fin = 3.8 GHz first (the figures below), then spot frequencies for the range that still
* divides: 3.4 and 4.3 GHz (the specified band), 0.5, 1, 2, 3, 5, 6, 8, 9, 10, 12 GHz.
* "Divides" at a spot: f_out within 0.5 % of fin/2 over 4 output cycles after 2 ns of start-up, and
* >= 0.3 V pk-pk on the differential I output.
* iq_err_deg: Q's differential zero crossing after each of I's, over 4 rising and 4 falling edges of
* ip-in, as (tQ - tI)/T_out * 360 - 90 (Q lags I by a quarter period), averaged.
* fin_min_ghz/fin_max_ghz: lowest/highest spot that divides (0.5 GHz is the lowest spot run).
* At 3.8 GHz also: cin_ff, rin_kohm (the load on each tank side at the fundamental: the quadrature
* and in-phase parts of i(vinp) against v(inp)), and state_*_v, the node voltages at a rising zero
* crossing of inp-inn (master about to track) with ip above in: initial conditions for the loop deck.
* Last, en low with ib off (standby): ioff_na, div2's vdd current.
* Figures are printed only from measures that succeeded (each is preset to a flag and checked);
* meas output goes to /dev/null so that only the figures below read as "name = number".

.include tmax.inc
.param fin = 3.8e9
* start-up 2 ns, then 6 output cycles of which 4 are measured
.param tstop = {2e-9 + 12/fin}

vsup vdd 0 {vdd}
ven  en  0 {vdd}
iib  0   ib 10u
vinp inp 0 sin(0.6 0.45 {fin} 0 0 0)
vinn inn 0 sin(0.6 0.45 {fin} 0 0 180)

xdut inp inn ip in qp qn ib en vdd 0 div2

* loads
vtl tl 0 0.45
xlmp tl ip tl 0 sg13_lv_nmos w=8u l=0.13u ng=2
xlmn tl in tl 0 sg13_lv_nmos w=8u l=0.13u ng=2
xlip tl ip tl 0 sg13_lv_nmos w=4u l=0.13u ng=2
xlin tl in tl 0 sg13_lv_nmos w=4u l=0.13u ng=2
xlqp tl qp tl 0 sg13_lv_nmos w=4u l=0.13u ng=2
xlqn tl qn tl 0 sg13_lv_nmos w=4u l=0.13u ng=2

* start the latches off their symmetric (metastable) point: a noiseless simulation stays there
.ic v(ip)=1.2 v(in)=0.8 v(qp)=1.2 v(qn)=0.8

.tran {tmax} {tstop} 0 {tmax}

.control
set noaskquit
let flag = -999
let fmin_ok = 1e30
let fmax_ok = 0
foreach f 3.8e9 3.4e9 4.3e9 0.5e9 1e9 2e9 3e9 5e9 6e9 8e9 9e9 10e9 12e9
  alterparam fin = $f
  reset
  run
  let fin_now = $f
  let vdd_now = mean(v(vdd))
  let vid = v(ip) - v(in)
  let vqd = v(qp) - v(qn)
  let tend = 2e-9 + 12/fin_now
  let ok = 0
  let good = 0
  * output period from rising crossings 1 and 5 of ip-in after 2 ns of start-up
  let t1 = flag
  let t5 = flag
  let ppd = flag
  * count rising crossings of I and Q after 2 ns first, so that no crossing measure can fail
  let npt = length(vid)
  let late = time[1,npt-1] gt 2e-9
  let posi = vid gt 0
  let posq = vqd gt 0
  let ri = ((posi[1,npt-1] - posi[0,npt-2]) gt 0.5)*late
  let rq = ((posq[1,npt-1] - posq[0,npt-2]) gt 0.5)*late
  let nri = mean(ri)*length(ri)
  let nrq = mean(rq)*length(rq)
  if nri > 5.5
    if nrq > 5.5
      meas tran t1 when vid=0 rise=1 td=2n > /dev/null
      meas tran t5 when vid=0 rise=5 td=2n > /dev/null
    end
  end
  meas tran ppd pp vid from=2n to=$&tend > /dev/null
  if t1 > 0
    if t5 > t1
      let tout = (t5 - t1)/4
      let fout = 1/tout
      let ratio = fout/(fin_now/2)
      if abs(ratio - 1) < 5e-3
        if ppd > 0.3
          let ok = 1
        end
      end
    end
  end
  if ok > 0
    if fin_now < fmin_ok
      let fmin_ok = fin_now
    end
    if fin_now > fmax_ok
      let fmax_ok = fin_now
    end
    echo "spot $&fin_now Hz: divides, fout $&fout Hz, ip-in $&ppd V pk-pk"
  else
    echo "spot $&fin_now Hz: does not divide"
  end
  * levels, current and I/Q over the same 4 output cycles (only where it divides)
  if ok > 0
    let good = 1
    let vx1 = flag
    let vn1 = flag
    let vx2 = flag
    let vn2 = flag
    let vx3 = flag
    let vn3 = flag
    let vx4 = flag
    let vn4 = flag
    let av1 = flag
    let av2 = flag
    let av3 = flag
    let av4 = flag
    let isup = flag
    meas tran vx1 max v(ip) from=$&t1 to=$&t5 > /dev/null
    meas tran vn1 min v(ip) from=$&t1 to=$&t5 > /dev/null
    meas tran vx2 max v(in) from=$&t1 to=$&t5 > /dev/null
    meas tran vn2 min v(in) from=$&t1 to=$&t5 > /dev/null
    meas tran vx3 max v(qp) from=$&t1 to=$&t5 > /dev/null
    meas tran vn3 min v(qp) from=$&t1 to=$&t5 > /dev/null
    meas tran vx4 max v(qn) from=$&t1 to=$&t5 > /dev/null
    meas tran vn4 min v(qn) from=$&t1 to=$&t5 > /dev/null
    meas tran av1 avg v(ip) from=$&t1 to=$&t5 > /dev/null
    meas tran av2 avg v(in) from=$&t1 to=$&t5 > /dev/null
    meas tran av3 avg v(qp) from=$&t1 to=$&t5 > /dev/null
    meas tran av4 avg v(qn) from=$&t1 to=$&t5 > /dev/null
    meas tran isup avg i(vsup) from=$&t1 to=$&t5 > /dev/null
    if vn1 < 0
      let good = 0
    end
    if vn2 < 0
      let good = 0
    end
    if vn3 < 0
      let good = 0
    end
    if vn4 < 0
      let good = 0
    end
    if av1 < 0
      let good = 0
    end
    if av2 < 0
      let good = 0
    end
    if av3 < 0
      let good = 0
    end
    if av4 < 0
      let good = 0
    end
    if isup = flag
      let good = 0
    end
    * I/Q: Q's differential crossing after each of 4 rising and 4 falling crossings of ip-in
    let nq = 0
    let sq = 0
    foreach k 1 2 3 4
      let ti = flag
      let tq = flag
      meas tran ti when vid=0 rise=$k td=2n > /dev/null
      if ti > 0
        meas tran tq when vqd=0 rise=1 td=$&ti > /dev/null
        if tq > ti
          let sq = sq + (tq - ti)/tout*360 - 90
          let nq = nq + 1
        end
      end
      let ti = flag
      let tq = flag
      meas tran ti when vid=0 fall=$k td=2n > /dev/null
      if ti > 0
        meas tran tq when vqd=0 fall=1 td=$&ti > /dev/null
        if tq > ti
          let sq = sq + (tq - ti)/tout*360 - 90
          let nq = nq + 1
        end
      end
    end
    if nq < 8
      let good = 0
    end
    if good > 0
      let sw_i = min(vx1 - vn1, vx2 - vn2)
      let sw_q = min(vx3 - vn3, vx4 - vn4)
      let cm_i = (av1 + av2)/2
      let cm_q = (av3 + av4)/2
      let idd = -isup
      let iqe = sq/nq
      let fghz = fout/1e9
      let swi = sw_i
      let swq = sw_q
      let cmi = cm_i
      let cmq = cm_q
      let imw = idd*1e3
      let pmw = idd*vdd_now*1e3
      echo "spot $&fin_now Hz: swing I $&swi V, Q $&swq V, cm I $&cmi V, Q $&cmq V, idd $&imw mA, iq $&iqe deg"
      if fin_now = 3.8e9
        * input capacitance at the fundamental: C = avg(i dv/dt)/avg((dv/dt)^2) over 8 input cycles
        let dvp = deriv(v(inp))
        let pq = -i(vinp)*dvp
        let dv2 = dvp*dvp
        let pqa = flag
        let dva = flag
        meas tran pqa avg pq from=$&t1 to=$&t5 > /dev/null
        meas tran dva avg dv2 from=$&t1 to=$&t5 > /dev/null
        * and its parallel resistance: R = avg((v - 0.6)^2)/avg(i (v - 0.6))
        let vac = v(inp) - 0.6
        let pr = -i(vinp)*vac
        let va2 = vac*vac
        let pra = flag
        let vaa = flag
        meas tran pra avg pr from=$&t1 to=$&t5 > /dev/null
        meas tran vaa avg va2 from=$&t1 to=$&t5 > /dev/null
        if dva > 0
          let cinf = pqa/dva*1e15
          echo "cin_ff = $&cinf"
        end
        if pra > 0
          if vaa > 0
            let rink = vaa/pra/1e3
            echo "rin_kohm = $&rink"
          end
        end
        * latch state at the first rising crossing of inp-inn after 3 ns with ip above in
        let vck = v(inp) - v(inn)
        let ts1 = flag
        let sip = flag
        let sin = flag
        meas tran ts1 when vck=0 rise=1 td=3n > /dev/null
        if ts1 > 0
          meas tran sip find v(ip) at=$&ts1 > /dev/null
          meas tran sin find v(in) at=$&ts1 > /dev/null
          if sip < sin
            let ts1 = flag
            meas tran ts1 when vck=0 rise=2 td=3n > /dev/null
          end
        end
        if ts1 > 0
          let stok = 1
          let st_ip = flag
          meas tran st_ip find v(ip) at=$&ts1 > /dev/null
          if st_ip < 0
            let stok = 0
          end
          let st_in = flag
          meas tran st_in find v(in) at=$&ts1 > /dev/null
          if st_in < 0
            let stok = 0
          end
          let st_qp = flag
          meas tran st_qp find v(qp) at=$&ts1 > /dev/null
          if st_qp < 0
            let stok = 0
          end
          let st_qn = flag
          meas tran st_qn find v(qn) at=$&ts1 > /dev/null
          if st_qn < 0
            let stok = 0
          end
          let st_tm = flag
          meas tran st_tm find v(xdut.tm) at=$&ts1 > /dev/null
          if st_tm < 0
            let stok = 0
          end
          let st_ts = flag
          meas tran st_ts find v(xdut.ts) at=$&ts1 > /dev/null
          if st_ts < 0
            let stok = 0
          end
          let st_mt = flag
          meas tran st_mt find v(xdut.mt) at=$&ts1 > /dev/null
          if st_mt < 0
            let stok = 0
          end
          let st_mh = flag
          meas tran st_mh find v(xdut.mh) at=$&ts1 > /dev/null
          if st_mh < 0
            let stok = 0
          end
          let st_st = flag
          meas tran st_st find v(xdut.st) at=$&ts1 > /dev/null
          if st_st < 0
            let stok = 0
          end
          let st_sh = flag
          meas tran st_sh find v(xdut.sh) at=$&ts1 > /dev/null
          if st_sh < 0
            let stok = 0
          end
          let st_vs = flag
          meas tran st_vs find v(xdut.vs) at=$&ts1 > /dev/null
          if st_vs < 0
            let stok = 0
          end
          let st_ib = flag
          meas tran st_ib find v(ib) at=$&ts1 > /dev/null
          if st_ib < 0
            let stok = 0
          end
          if stok > 0
            let tsn = ts1*1e9
            echo "state_t_ns = $&tsn"
            echo "state_ip_v = $&st_ip"
            echo "state_in_v = $&st_in"
            echo "state_qp_v = $&st_qp"
            echo "state_qn_v = $&st_qn"
            echo "state_tm_v = $&st_tm"
            echo "state_ts_v = $&st_ts"
            echo "state_mt_v = $&st_mt"
            echo "state_mh_v = $&st_mh"
            echo "state_st_v = $&st_st"
            echo "state_sh_v = $&st_sh"
            echo "state_vs_v = $&st_vs"
            echo "state_ib_v = $&st_ib"
          end
        end
        echo "f_out_ghz = $&fghz"
        echo "swing_i_v = $&swi"
        echo "swing_q_v = $&swq"
        echo "cm_i_v = $&cmi"
        echo "cm_q_v = $&cmq"
        echo "idd_ma = $&imw"
        echo "power_mw = $&pmw"
        echo "iq_err_deg = $&iqe"
      end
      if fin_now = 3.4e9
        echo "swing_3g4_v = $&swi"
        echo "iq_err_3g4_deg = $&iqe"
      end
      if fin_now = 4.3e9
        echo "swing_4g3_v = $&swi"
        echo "iq_err_4g3_deg = $&iqe"
      end
    end
  end
end
* en low: static current (op, sines at their 0.6 V offsets; ib off too, as the bias block is in
* standby: an ideal 10 uA with its path cut would drive ib to a nonphysical ~4.8 V)
alter ven dc = 0
alter iib dc = 0
op
let ioff = abs(i(vsup))*1e9
echo "ioff_na = $&ioff"
if fmax_ok > 0
  let fx = fmax_ok/1e9
  let fn = fmin_ok/1e9
  echo "fin_max_ghz = $&fx"
  echo "fin_min_ghz = $&fn"
end
.endc
.end
