MEELO divider bench: div2 on transistors into the mmd (mmd_cml + 3 x mmd_cmos + retiming flip-flop), every modulus 16-31
* Drive (R-2): div2 on transistors, its inputs ideal antiphase sines at the contract's least tank swing,
* 0.4 V peak a side, about the ss tank common mode 0.65 V (benches/vco.sp, ss), at 2 x fin; div2's I
* output clocks the mmd as in the loop. div2's other loads as in the loop: on I and Q the LO buffer's
* input networks (its 3.5 um MIM, 50 kOhm self-bias rppd and 2/1 um inverter a pin, blocks/lobuf.sp;
* the rest of the buffer sits behind the inverters and div2 does not see it). div2 is AC-coupled, so
* its drive does not depend on the common mode at other corners.
* ib: ideal 10 uA into div2's and the mmd's pins (the bias block's ib_cml0, ib_cml1); sync low; en low at
* the operating point and high from 0.15 ns on (the divider starts from an arbitrary state, as on the chip).
* fin (the LO, div2's output) runs 1.94 GHz (the row), then 2.4 GHz (the aim at ss), and 2.2 GHz if
* 2.4 GHz fails; with the parameter speeds = 1 (the row divider_speed_pvt, signoff/meelo.toml) only
* 1.94 GHz. A frequency counts only where every lower one counted right: when 1.94 GHz fails, no
* higher frequency is run and fmax_ghz is 0.
* P is stepped as the MASH would step it: a counter of fdiv rising edges picks P = seq[count], and the bits
* reach the divider 1.0 ns after each fdiv rise (the MASH's worst case). seq runs 5 five times (the
* start-up cycle and four warm-up cycles, not checked), then 21 -> 29 -> 25 (P 5, 13, 9), then the
* other 13 moduli, with the long jumps 16 -> 31 and back, so each of the 16 moduli 16-31 is one checked
* division cycle (fdiv rises 5 to 21) of one run, and each cycle's length checks that the P set after
* the fdiv rise that starts it is the one that counts (the timing stated in blocks/mmd.sp).
* Prints, per frequency F (f1g94, f2g2, f2g4): modNN_ok_F (1 when the cycle started with modulus NN set
* lasts NN LO periods within 0.1; a missing fdiv edge counts as 0), errors_F (cycles that counted wrong,
* 16 when the divider stops), fdiv_delay_ps_F (fdiv rise after the LO's rising crossing, mean over the
* 16 cycles) and power_mw_F (the mmd's supply incl. the 10 uA of ib, over the 16 cycles), the last two
* only where every cycle counted right; then fmax_ghz = the highest frequency run at which all 16
* moduli counted right, with every lower frequency run counting right too (0 if 1.94 GHz fails: a
* lower bound of the divider's fmax, not a search).
* First it prints standby_ua: the mmd's supply current at the operating point, where en is low and the
* ib currents are off (standby as the bias block leaves it; target < 0.1 uA, architecture section 2:
* no static current). Both figures read vdd, which feeds only the mmd and its ib: div2 has vd2 and the LO
* buffer's self-biased input inverters vlb. An operating point that fails leaves standby_ua at its
* preset, 1000 uA, which fails the target.
* LO period: 1/fin (div2 divides the ideal 2 fin drive exactly; a div2 that does not shows as miscounts).
* Step: the drive is an ideal sine and the deck holds no LC tank, so the trapezoidal rule's frequency
* bias that sets the tuning and loop decks' TMAX (DR-8, benches/tmax.inc, 4.9 ps) does not arise here.
* What the step must hold is the mmd's delay from the LO to fdiv (CML latches of ~50 ps, the OTA, the
* CMOS cells): each run's step limit is 20 steps a cycle of the 2 fin drive, 1/(40 fin) (12.9 ps at
* 1.94 GHz, 10.4 ps at 2.4 GHz), and the truncation-error control takes finer steps through the edges.
* Against 4.9 ps every cycle's length agrees within 0.001 LO period and fdiv_delay_ps reads at most
* 0.8 ps later (ff; 16 steps a cycle: 1.2 ps); without a limit the steps reach 60 ps and the divider
* stops at 1.94 GHz.
* Length: each run ends 1 ns after fdiv's 21st rise, the last one a check reads (stop when the delayed
* count 2 v(dd) passes 20.5), or at 510 LO periods if that rise never comes. At the stop ngspice prints
* "tran simulation interrupted" and "doAnalyses: Too many iterations without convergence", the stale
* message of the operating point's first Newton attempt (source stepping then finds the point), not a
* failed run. The four warm-up cycles stay: div2's gate bias vb falls from vdd (en low) with ~23 ns,
* and fdiv_delay_ps at fdiv's 3rd, 4th and 5th rise still reads ~8, ~2.5 and ~1 ps above its settled
* value at tt.
* Operating point: gmin stepping fails at every corner and source stepping finds the point, so
* gminsteps=0 goes to source stepping at once (the same point within 0.1 mV, on the floating ib0).
* Cases that must fail (scratch copies of this deck, plain ngspice, ss): a planted bug, the swallow
* switch's gate in mmd_cml tied to vss (in a swallow neither side of the Q master's track stage then
* conducts), miscounts 8 of 16 moduli at 1.94 GHz; the first-cut mmd_cml (four latches on one tail and
* a force pair) misses 4 of 16 at 2.4 GHz and reads fmax_ghz = 2.2.
.include ../blocks/mmd.sp
.options gminsteps=0
* KLU: the same figures as Sparse 1.3 (all 39 printed, every corner) at a little less CPU (commit
* 43cfa6e: docs/cost.md)
.options klu
.param fin=1.94g
* speeds: 3 runs 1.94, 2.4 (and 2.2) GHz; 1 runs 1.94 GHz alone (the row at the supply and temperature ends)
.param speeds=3
.csparam vddc={vdd}
.csparam nspeeds={speeds}

vdd vdd 0 {vdd}
vd2 vdd2 0 {vdd}
* the LO buffer's input inverters (below) on their own supply, so that i(vdd) is the mmd's and ib's
vlb vlb 0 {vdd}
* div2 drive: 0.4 V peak a side at 2 fin about 0.65 V
vinp inp 0 sin(0.65 0.4 {2*fin} 0 0 0)
vinn inn 0 sin(0.65 0.4 {2*fin} 0 0 180)
* the ib currents follow en, as the bias block's do (an ideal 10 uA into a cut-off pin would drive it
* to several volts at the operating point)
iib0 vdd2 ib0 pwl(0 0 0.1n 0 0.15n 10u)
iib vdd ib pwl(0 0 0.1n 0 0.15n 10u)
ven en 0 pwl(0 0 0.1n 0 0.15n {vdd})
vsy sync 0 0
xd2  inp inn ip in qp qn ib0 en vdd2 0 div2
xdut ip in p0 p1 p2 p3 sync fdiv ib en vdd 0 mmd
* div2 kick: 200 uA out of ip for 300 ps breaks its latches' symmetric state
ikd ip 0 pulse(0 200u 0.2n 10p 10p 300p)
* the LO buffer's input network on each div2 output (blocks/lobuf.sp: MIM, self-bias rppd, first
* inverter; its rails taken as vlb and vss)
xlc1 ip la1 cap_cmim w=3.5u l=3.5u
xlr1 la1 lb1 0 rppd w=0.5u l=96u
xlp1 lb1 la1 vlb vlb sg13_lv_pmos w=2u l=0.13u
xln1 lb1 la1 0 0 sg13_lv_nmos w=1u l=0.13u
xlc2 in la2 cap_cmim w=3.5u l=3.5u
xlr2 la2 lb2 0 rppd w=0.5u l=96u
xlp2 lb2 la2 vlb vlb sg13_lv_pmos w=2u l=0.13u
xln2 lb2 la2 0 0 sg13_lv_nmos w=1u l=0.13u
xlc3 qp la3 cap_cmim w=3.5u l=3.5u
xlr3 la3 lb3 0 rppd w=0.5u l=96u
xlp3 lb3 la3 vlb vlb sg13_lv_pmos w=2u l=0.13u
xln3 lb3 la3 0 0 sg13_lv_nmos w=1u l=0.13u
xlc4 qn la4 cap_cmim w=3.5u l=3.5u
xlr4 la4 lb4 0 rppd w=0.5u l=96u
xlp4 lb4 la4 vlb vlb sg13_lv_pmos w=2u l=0.13u
xln4 lb4 la4 0 0 sg13_lv_nmos w=1u l=0.13u
* load of fdiv: two kit flip-flop clock pins (PFD, MASH) ~5 fF, and the 10 fF of the edge counter below

* ---- P source: counter of fdiv rises, delayed 1 ns, then seq[count] ----
* fdiv's edges differentiated (10 fF, 1 kOhm); the positive spikes (10 ps x vdd) charge 1 fF through
* 20 kOhm x vdd/V, so cnt steps 1.0 V at each rise at any vdd; a weak pull to the nearest integer
* (-1 uA sin(2 pi cnt), 0.16 ns) removes the few % error of each step, which otherwise adds up
cdf fdiv fdx 10f
rdf fdx 0 1k
bcnt 0 cnt i=(v(fdx) + abs(v(fdx)))/(2e4*vdd) - 1u*sin(6.2831853*v(cnt))
ccnt cnt 0 1f
rcnt cnt 0 1e12
bdrv dr 0 v=v(cnt)
rsrc dr dl 50
tdel dl 0 dd 0 z0=50 td=1n
rld dd 0 50
* bit i of P = seq[n], n = 2 v(dd) (the terminated line halves the step), as a staircase in n:
* seq = 5 5 5 5 5 5 13 9 0 15 1 14 2 12 3 11 4 10 6 8 7, then 5
bp0 p0 0 v={vdd}*pwl(2*v(dd), -1,1, 0.45,1, 0.55,1, 1.45,1, 1.55,1, 2.45,1, 2.55,1, 3.45,1, 3.55,1,
+ 4.45,1, 4.55,1, 5.45,1, 5.55,1, 6.45,1, 6.55,1, 7.45,1, 7.55,0, 8.45,0, 8.55,1, 9.45,1, 9.55,1,
+ 10.45,1, 10.55,0, 11.45,0, 11.55,0, 12.45,0, 12.55,0, 13.45,0, 13.55,1, 14.45,1, 14.55,1, 15.45,1,
+ 15.55,0, 16.45,0, 16.55,0, 17.45,0, 17.55,0, 18.45,0, 18.55,0, 19.45,0, 19.55,1, 20.45,1, 20.55,1,
+ 40,1)
bp1 p1 0 v={vdd}*pwl(2*v(dd), -1,0, 0.45,0, 0.55,0, 1.45,0, 1.55,0, 2.45,0, 2.55,0, 3.45,0, 3.55,0,
+ 4.45,0, 4.55,0, 5.45,0, 5.55,0, 6.45,0, 6.55,0, 7.45,0, 7.55,0, 8.45,0, 8.55,1, 9.45,1, 9.55,0,
+ 10.45,0, 10.55,1, 11.45,1, 11.55,1, 12.45,1, 12.55,0, 13.45,0, 13.55,1, 14.45,1, 14.55,1, 15.45,1,
+ 15.55,0, 16.45,0, 16.55,1, 17.45,1, 17.55,1, 18.45,1, 18.55,0, 19.45,0, 19.55,1, 20.45,1, 20.55,0,
+ 40,0)
bp2 p2 0 v={vdd}*pwl(2*v(dd), -1,1, 0.45,1, 0.55,1, 1.45,1, 1.55,1, 2.45,1, 2.55,1, 3.45,1, 3.55,1,
+ 4.45,1, 4.55,1, 5.45,1, 5.55,1, 6.45,1, 6.55,0, 7.45,0, 7.55,0, 8.45,0, 8.55,1, 9.45,1, 9.55,0,
+ 10.45,0, 10.55,1, 11.45,1, 11.55,0, 12.45,0, 12.55,1, 13.45,1, 13.55,0, 14.45,0, 14.55,0, 15.45,0,
+ 15.55,1, 16.45,1, 16.55,0, 17.45,0, 17.55,1, 18.45,1, 18.55,0, 19.45,0, 19.55,1, 20.45,1, 20.55,1,
+ 40,1)
bp3 p3 0 v={vdd}*pwl(2*v(dd), -1,0, 0.45,0, 0.55,0, 1.45,0, 1.55,0, 2.45,0, 2.55,0, 3.45,0, 3.55,0,
+ 4.45,0, 4.55,0, 5.45,0, 5.55,1, 6.45,1, 6.55,1, 7.45,1, 7.55,0, 8.45,0, 8.55,1, 9.45,1, 9.55,0,
+ 10.45,0, 10.55,1, 11.45,1, 11.55,0, 12.45,0, 12.55,1, 13.45,1, 13.55,0, 14.45,0, 14.55,1, 15.45,1,
+ 15.55,0, 16.45,0, 16.55,1, 17.45,1, 17.55,0, 18.45,0, 18.55,1, 19.45,1, 19.55,0, 20.45,0, 20.55,0,
+ 40,0)

* start-up: the operating point is taken with en low (CML cells off, CMOS cells reset to out = modout = 0,
* retiming flip-flop reset, fdiv low), and en rises at 0.1-0.15 ns. With en low the operating point
* converges at every corner, and the CML latches leave their symmetric start within the first input
* periods. The divider then starts from an arbitrary state of cell 0 (not timed to the LO: sync is not
* built), and its first division cycles can count wrong, so fdiv rises 1-4 start unchecked warm-up
* cycles, and the checks start at rise 5.

.control
set noaskquit
let seq = vector(21)
compose seq values 5 5 5 5 5 5 13 9 0 15 1 14 2 12 3 11 4 10 6 8 7
let fmax = 0
let half = vddc/2
let flist = vector(3)
compose flist values 1.94e9 2.4e9 2.2e9
* standby: the operating point with en low (P = seq[0], ib off)
let isb = 1000
op
let isb = -i(vdd)*1e6
echo standby_ua = $&isb
* back to the constants' plot, where the loop's vectors live across its transient plots
setplot const
let j = 0
while j lt 3
  let fv = flist[j]
  let j = j + 1
  * 2.2 GHz only when 2.4 GHz failed; above 1.94 GHz only when 1.94 GHz counted right and speeds = 3
  if (fv lt 2.3e9) & (fv gt 2e9) & (fmax gt 2.3)
    continue
  end
  if (fv gt 2e9) & ((fmax lt 1.9) | (nspeeds lt 2))
    continue
  end
  alterparam fin=$&fv
  reset
  * start-up (first fdiv rise within ~21 periods) + 4 warm-up cycles (84) + the 16 checked (376)
  * + margin, as a bound: the run stops 1 ns after fdiv's 21st rise (2 v(dd) counts the rises, 1 ns late)
  let tstop = 510/fv
  * 20 steps a cycle of the 2 fin drive
  let tmx = 1/(40*fv)
  delete all
  stop when v(dd) > 10.25
  tran 2p $&tstop 0 $&tmx
  if fv lt 2e9
    set tag = f1g94
  else
    if fv lt 2.3e9
      set tag = f2g2
    else
      set tag = f2g4
    end
  end
  * fdiv rises as a vector, no measure: nr = their count, tr = their times (linear interpolation)
  let vf = v(fdiv) - half
  let npt = length(vf)
  let up = (vf[0,npt-2] lt 0) * (vf[1,npt-1] ge 0)
  let nr = floor(mean(up)*length(up) + 0.5)
  let tr = vector(30)*0
  let k = 0
  * walk only over the rises (a few dozen): find each by the cumulative count
  while (k lt nr) & (k lt 30)
    * index of the (k+1)-th rise
    let lo = 0
    let hi = npt - 2
    while hi - lo gt 1
      let mid = floor((lo + hi)/2)
      if mean(up[0,mid])*(mid + 1) gt k + 0.5
        let hi = mid
      else
        let lo = mid
      end
    end
    if mean(up[0,lo])*(lo + 1) gt k + 0.5
      let hi = lo
    end
    let t0 = time[hi]
    let t1 = time[hi+1]
    let y0 = vf[hi]
    let y1 = vf[hi+1]
    let tr[k] = t0 + (t1 - t0)*(0 - y0)/(y1 - y0)
    let k = k + 1
  end
  let tlo = 1/fv
  let nerr = 0
  let dsum = 0
  let kk = 4
  while kk le 19
    let ok = 0
    let nexp = 16 + seq[kk+1]
    if nr ge kk + 2
      let ratio = (tr[kk+1] - tr[kk])/tlo
      let ok = 1*(abs(ratio - nexp) lt 0.1)
    end
    let nerr = nerr + 1 - ok
    echo mod{$&nexp}_ok_{$tag} = $&ok
    let kk = kk + 1
  end
  echo errors_{$tag} = $&nerr
  if nerr eq 0
    let ta = tr[4]
    let tb = tr[20]
    meas tran iav avg i(vdd) from=$&ta to=$&tb > /dev/null
    let pmw = -iav*vddc*1e3
    echo power_mw_{$tag} = $&pmw
    let vi = v(ip) - v(in)
    let dsum = 0
    let nd = 0
    let kk = 4
    while kk le 19
      let tk = tr[kk]
      * the LO's last rising crossing at least 0.3 ns before the fdiv rise
      let tw = tk - 0.3e-9 - tlo
      let tc = -1
      meas tran tc when vi=0 rise=1 td=$&tw > /dev/null
      if (tc gt tw) & (tc lt tk)
        let dsum = dsum + (tk - tc)
        let nd = nd + 1
      end
      let kk = kk + 1
    end
    if nd eq 16
      let dmean = dsum/16*1e12
      echo fdiv_delay_ps_{$tag} = $&dmean
    end
    if fv/1e9 gt fmax
      let fmax = fv/1e9
    end
  end
end
echo fmax_ghz = $&fmax
.endc
.end
