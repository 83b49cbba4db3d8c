MEELO pump linearity: net charge per reference cycle against PFD offset, PFD + CP on transistors
* What it is: nine PFD + CP pairs on transistors run side by side in one transient. Each pair has its
* own PFD (blocks/pfd.sp) driving its own pump (blocks/cp.sp), whose out is held at a fixed voltage by
* a source (the filter node), so the charge each cycle puts into out is read from that source.
* Pairs, named SET_V:
*   SET  c0  trim code 0 (~10 uA),  c15  trim code 15 (~40 uA),  f15  code 15 with fast (~160 uA)
*   V    v035  out = 0.35 V,  v0575  out = 0.575 V,  v080  out = 0.80 V
* Drive: ref and fb are ideal edges (50 ps) through kit gates (sg13g2_and2_1, as the reference buffer
* and the divider's retiming cell drive the PFD), the second input of each gate an enable that drops
* one edge for the Icp readings below. ib: the transistor bias block's ib_cp at the corner, into a
* replica of the pump's reference diode, copied to each pump by an F source; vmid: the bias block's.
* Timing (deck parameters): T = 13.3333 ns (75 MHz); ref edges t_k = 5 ns + k T; fb runs at a period
* of T + 0.1 ns, so the offset o_k = t(fb_k) - t(ref_k) = -1.4 ns + k x 0.1 ns (o > 0: ref leads, an up
* pulse, charge into out). rst is high for k = 0, 1 and released at 25 ns (between edge pairs).
* locked is high through the sweep and low for the Icp readings (held pulses, k = 27 and 29).
*   k = 2 .. 26   the sweep, o = -1.2 ... +1.2 ns in 0.1 ns steps, one reference cycle each
*   k = 27        fb_27 dropped: up is held on from ref_27 to fb_28; Icp(up) = mean current into out
*                 over t_27 + 3 ... t_27 + 12 ns
*   k = 29        ref_29 dropped: dn is held on from fb_29 to ref_30; Icp(dn) = mean current out of out
*                 over t_29 + 4 ... t_29 + 12.5 ns
* Transient: 407 ns, trap (ngspice default), trtol = 1 (edges found by the error control), step
* limit 50 ps in the quiet parts; no .ic. The curve carries +-0.15 fC of cycle-to-cycle scatter (tt).
* Printed figures (charge in fC, positive into out; currents in uA):
*   q_SET_V_TAG      net charge into out over cycle k (t_k - T/2 ... t_k + T/2), for each of the 25
*                    offsets; TAG is the offset in ps: m1200, m1100, ..., m100, 0, p100, ..., p1200
*   icp_up_SET_V_ua, icp_dn_SET_V_ua   the held-pulse currents above
*   qerr_up_SET_V_pct   100 ((q(+1 ns) - q(0)) - Icp(up) x 1 ns) / (Icp(up) x 1 ns)
*   qerr_dn_SET_V_pct   100 ((q(0) - q(-1 ns)) - Icp(dn) x 1 ns) / (Icp(dn) x 1 ns)
*   nonlin_SET_V_pct    largest departure of q from its least-squares line over the 25 offsets, in %
*                       of the line's charge at 1.2 ns
*   qerr_max_pct, nonlin_max_pct   the worst magnitudes over the nine pairs
* A script may run this deck through $SIGNOFF_HEADER and $SIGNOFF_NETLIST and read the curve by
* these names (model/measure.py does, for the noise budget).
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
* ---- bias block at the corner; its ib_cp into a replica of the pump's reference diode ----
xbias hi ibcp ibvco ibc0 ibc1 ibc2 ibc3 ibc4 vmid vdd 0 bias
vsib ibcp ibr 0
xmr ibr ibr 0 0 sg13_lv_nmos w=2u l=2u m=8
* ---- stimulus ----
vref refi 0 pulse(0 {vdd} 5n 50p 50p 6.6167n 13.3333n)
vfb fbi 0 pulse(0 {vdd} 3.6n 50p 50p 6.6167n 13.4333n)
vrst rst 0 pwl(0 {vdd} 25n {vdd} 25.05n 0)
* enables: fb_27 (t_27 + 1.3 ns = 366.3 ns) and ref_29 (t_29 = 391.67 ns) dropped, each gate closed
* while its input is low
venf enf 0 pwl(0 {vdd} 364n {vdd} 364.05n 0 374n 0 374.05n {vdd})
venr enr 0 pwl(0 {vdd} 390n {vdd} 390.05n 0 399.5n 0 399.55n {vdd})
* locked: high through the sweep (k <= 26, the PFD as the locked loop has it, its missing-edge hold
* armed), low from 360 ns, before the held pulses of k = 27 and 29 (as in acquisition, which keeps
* its long pulses: the hold would end them after ~3 ns)
vlocked locked 0 pwl(0 {vdd} 360n {vdd} 360.05n 0)
* -- c0_v035: out held at 0.35 V
xr_c0_v035 r_c0_v035 refi enr vdd 0 sg13g2_and2_1
xf_c0_v035 f_c0_v035 fbi enf vdd 0 sg13g2_and2_1
xp_c0_v035 r_c0_v035 f_c0_v035 rst locked u_c0_v035 ub_c0_v035 d_c0_v035 db_c0_v035 w_c0_v035 vdd 0 pfd
xc_c0_v035 u_c0_v035 ub_c0_v035 d_c0_v035 db_c0_v035 ib_c0_v035 lo lo lo lo lo lo lo vmid o_c0_v035 vl_c0_v035 vh_c0_v035 vdd 0 cp
f_c0_v035 vdd ib_c0_v035 vsib 1
vo_c0_v035 o_c0_v035 0 0.35
* -- c0_v0575: out held at 0.575 V
xr_c0_v0575 r_c0_v0575 refi enr vdd 0 sg13g2_and2_1
xf_c0_v0575 f_c0_v0575 fbi enf vdd 0 sg13g2_and2_1
xp_c0_v0575 r_c0_v0575 f_c0_v0575 rst locked u_c0_v0575 ub_c0_v0575 d_c0_v0575 db_c0_v0575 w_c0_v0575 vdd 0 pfd
xc_c0_v0575 u_c0_v0575 ub_c0_v0575 d_c0_v0575 db_c0_v0575 ib_c0_v0575 lo lo lo lo lo lo lo vmid o_c0_v0575 vl_c0_v0575 vh_c0_v0575 vdd 0 cp
f_c0_v0575 vdd ib_c0_v0575 vsib 1
vo_c0_v0575 o_c0_v0575 0 0.575
* -- c0_v080: out held at 0.80 V
xr_c0_v080 r_c0_v080 refi enr vdd 0 sg13g2_and2_1
xf_c0_v080 f_c0_v080 fbi enf vdd 0 sg13g2_and2_1
xp_c0_v080 r_c0_v080 f_c0_v080 rst locked u_c0_v080 ub_c0_v080 d_c0_v080 db_c0_v080 w_c0_v080 vdd 0 pfd
xc_c0_v080 u_c0_v080 ub_c0_v080 d_c0_v080 db_c0_v080 ib_c0_v080 lo lo lo lo lo lo lo vmid o_c0_v080 vl_c0_v080 vh_c0_v080 vdd 0 cp
f_c0_v080 vdd ib_c0_v080 vsib 1
vo_c0_v080 o_c0_v080 0 0.80
* -- c15_v035: out held at 0.35 V
xr_c15_v035 r_c15_v035 refi enr vdd 0 sg13g2_and2_1
xf_c15_v035 f_c15_v035 fbi enf vdd 0 sg13g2_and2_1
xp_c15_v035 r_c15_v035 f_c15_v035 rst locked u_c15_v035 ub_c15_v035 d_c15_v035 db_c15_v035 w_c15_v035 vdd 0 pfd
xc_c15_v035 u_c15_v035 ub_c15_v035 d_c15_v035 db_c15_v035 ib_c15_v035 hi hi hi hi lo lo lo vmid o_c15_v035 vl_c15_v035 vh_c15_v035 vdd 0 cp
f_c15_v035 vdd ib_c15_v035 vsib 1
vo_c15_v035 o_c15_v035 0 0.35
* -- c15_v0575: out held at 0.575 V
xr_c15_v0575 r_c15_v0575 refi enr vdd 0 sg13g2_and2_1
xf_c15_v0575 f_c15_v0575 fbi enf vdd 0 sg13g2_and2_1
xp_c15_v0575 r_c15_v0575 f_c15_v0575 rst locked u_c15_v0575 ub_c15_v0575 d_c15_v0575 db_c15_v0575 w_c15_v0575 vdd 0 pfd
xc_c15_v0575 u_c15_v0575 ub_c15_v0575 d_c15_v0575 db_c15_v0575 ib_c15_v0575 hi hi hi hi lo lo lo vmid o_c15_v0575 vl_c15_v0575 vh_c15_v0575 vdd 0 cp
f_c15_v0575 vdd ib_c15_v0575 vsib 1
vo_c15_v0575 o_c15_v0575 0 0.575
* -- c15_v080: out held at 0.80 V
xr_c15_v080 r_c15_v080 refi enr vdd 0 sg13g2_and2_1
xf_c15_v080 f_c15_v080 fbi enf vdd 0 sg13g2_and2_1
xp_c15_v080 r_c15_v080 f_c15_v080 rst locked u_c15_v080 ub_c15_v080 d_c15_v080 db_c15_v080 w_c15_v080 vdd 0 pfd
xc_c15_v080 u_c15_v080 ub_c15_v080 d_c15_v080 db_c15_v080 ib_c15_v080 hi hi hi hi lo lo lo vmid o_c15_v080 vl_c15_v080 vh_c15_v080 vdd 0 cp
f_c15_v080 vdd ib_c15_v080 vsib 1
vo_c15_v080 o_c15_v080 0 0.80
* -- f15_v035: out held at 0.35 V
xr_f15_v035 r_f15_v035 refi enr vdd 0 sg13g2_and2_1
xf_f15_v035 f_f15_v035 fbi enf vdd 0 sg13g2_and2_1
xp_f15_v035 r_f15_v035 f_f15_v035 rst locked u_f15_v035 ub_f15_v035 d_f15_v035 db_f15_v035 w_f15_v035 vdd 0 pfd
xc_f15_v035 u_f15_v035 ub_f15_v035 d_f15_v035 db_f15_v035 ib_f15_v035 hi hi hi hi hi lo lo vmid o_f15_v035 vl_f15_v035 vh_f15_v035 vdd 0 cp
f_f15_v035 vdd ib_f15_v035 vsib 1
vo_f15_v035 o_f15_v035 0 0.35
* -- f15_v0575: out held at 0.575 V
xr_f15_v0575 r_f15_v0575 refi enr vdd 0 sg13g2_and2_1
xf_f15_v0575 f_f15_v0575 fbi enf vdd 0 sg13g2_and2_1
xp_f15_v0575 r_f15_v0575 f_f15_v0575 rst locked u_f15_v0575 ub_f15_v0575 d_f15_v0575 db_f15_v0575 w_f15_v0575 vdd 0 pfd
xc_f15_v0575 u_f15_v0575 ub_f15_v0575 d_f15_v0575 db_f15_v0575 ib_f15_v0575 hi hi hi hi hi lo lo vmid o_f15_v0575 vl_f15_v0575 vh_f15_v0575 vdd 0 cp
f_f15_v0575 vdd ib_f15_v0575 vsib 1
vo_f15_v0575 o_f15_v0575 0 0.575
* -- f15_v080: out held at 0.80 V
xr_f15_v080 r_f15_v080 refi enr vdd 0 sg13g2_and2_1
xf_f15_v080 f_f15_v080 fbi enf vdd 0 sg13g2_and2_1
xp_f15_v080 r_f15_v080 f_f15_v080 rst locked u_f15_v080 ub_f15_v080 d_f15_v080 db_f15_v080 w_f15_v080 vdd 0 pfd
xc_f15_v080 u_f15_v080 ub_f15_v080 d_f15_v080 db_f15_v080 ib_f15_v080 hi hi hi hi hi lo lo vmid o_f15_v080 vl_f15_v080 vh_f15_v080 vdd 0 cp
f_f15_v080 vdd ib_f15_v080 vsib 1
vo_f15_v080 o_f15_v080 0 0.80

.options trtol=1
.tran 5p 407n 0 50p
.control
run
let tp = 13.3333e-9
let t0 = 5e-9
let qmax = 0
let nmax = 0
let ov = vector(25)
let ov = (ov - 12)*0.1e-9
foreach s c0 c15 f15
  foreach v v035 v0575 v080
    let qv = vector(25)
    let k = 2
    while k le 26
      let tk = t0 + k*tp
      let w1 = tk - tp/2
      let w2 = tk + tp/2
      meas tran qq INTEG i(vo_{$s}_{$v}) FROM=$&w1 TO=$&w2 > /dev/null
      let qf = qq*1e15
      let j = k - 2
      let qv[j] = qf
      let n = floor(abs(ov[j])*1e12 + 0.5)
      if ov[j] lt -1e-13
        echo "q_{$s}_{$v}_m$&n = $&qf"
      else
        if ov[j] gt 1e-13
          echo "q_{$s}_{$v}_p$&n = $&qf"
        else
          echo "q_{$s}_{$v}_0 = $&qf"
        end
      end
      let k = k + 1
    end
    let a1 = t0 + 27*tp + 3e-9
    let a2 = t0 + 27*tp + 12e-9
    meas tran qu INTEG i(vo_{$s}_{$v}) FROM=$&a1 TO=$&a2 > /dev/null
    let iu = qu/9e-9
    let a1 = t0 + 29*tp + 4e-9
    let a2 = t0 + 29*tp + 12.5e-9
    meas tran qd INTEG i(vo_{$s}_{$v}) FROM=$&a1 TO=$&a2 > /dev/null
    let idn = -qd/8.5e-9
    let a = iu*1e6
    echo "icp_up_{$s}_{$v}_ua = $&a"
    let a = idn*1e6
    echo "icp_dn_{$s}_{$v}_ua = $&a"
    * q at -1, 0, +1 ns: indices 2, 12, 22
    let eu = 100*((qv[22] - qv[12])*1e-15 - iu*1e-9)/(iu*1e-9)
    let ed = 100*((qv[12] - qv[2])*1e-15 - idn*1e-9)/(idn*1e-9)
    echo "qerr_up_{$s}_{$v}_pct = $&eu"
    echo "qerr_dn_{$s}_{$v}_pct = $&ed"
    if abs(eu) gt qmax
      let qmax = abs(eu)
    end
    if abs(ed) gt qmax
      let qmax = abs(ed)
    end
    * least-squares line through the 25 points (the offsets are symmetric about 0)
    let b = mean(qv)
    let m = mean(qv*ov)/mean(ov*ov)
    let dv = qv - b - m*ov
    let nl = 100*vecmax(abs(dv))/abs(m*1.2e-9)
    echo "nonlin_{$s}_{$v}_pct = $&nl"
    if nl gt nmax
      let nmax = nl
    end
  end
end
echo "qerr_max_pct = $&qmax"
echo "nonlin_max_pct = $&nmax"
.endc
.end
