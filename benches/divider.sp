MEELO divider bench: mmd (mmd_cml + 3 x mmd_cmos + retiming flip-flop), every modulus 16-31
* What it does: ckp/ckn are ideal CML sines (common mode vdd - 0.2 V, 0.2 V peak per side, antiphase) at
* fin = 1.94 GHz, then again at 2.4 GHz; ib is an ideal 10 uA into the pin; sync low; en low at the
* operating point and high from 0.15 ns on (the divider starts as it does on the chip: see start-up below).
* P is stepped as the MASH would step it: a counter of fdiv rising edges picks P = seq[count], and the bits
* reach the divider 1.0 ns after each fdiv rise (the MASH's worst case). seq runs 5 five times (the
* start-up cycle and four warm-up cycles, not checked), then 21 -> 29 -> 25 (P 5, 13, 9), then the
* other 13 moduli, with the long jumps 16 -> 31 and back, so each of the 16 moduli 16-31 is one checked
* division cycle (fdiv rises 5 to 21) of one run, and each cycle's length checks that the P set after
* the fdiv rise that starts it is the one that counts (the timing stated in blocks/mmd.sp).
* All levels follow {vdd} (clock common mode, P and en levels, the fdiv threshold vdd/2, the counter's
* step), so the deck is the same at every corner.
* Prints, per frequency F (f1g94, f2g4): modNN_ok_F (1 when the cycle started with modulus NN set lasts
* NN input periods within 0.1), errors_F (cycles that counted wrong), fdiv_delay_ps_F and
* fdiv_delay_spread_ps_F (fdiv rise from the input's rising zero crossing, mean and max - min over the
* 16 cycles), power_mw_F (vdd, whole mmd incl. the 10 uA of ib); then fmax_ghz = the highest of the
* frequencies run at which all 16 moduli counted right (a lower bound of the divider's fmax, not a search).
.include tmax.inc
.include ../blocks/mmd.sp
.param fin=1.94g
.csparam tmaxc={tmax}
.csparam vddc={vdd}

vdd vdd 0 {vdd}
* clock: ckp - ckn = 0.4 V cos(2 pi fin t): rising zero crossings at (k + 0.75)/fin
vckp ckp 0 sin({vdd-0.2} 0.2 {fin} 0 0 90)
vckn ckn 0 sin({vdd-0.2} -0.2 {fin} 0 0 90)
iib vdd ib 10u
ven en 0 pwl(0 0 0.1n 0 0.15n {vdd})
vsy sync 0 0
xdut ckp ckn p0 p1 p2 p3 sync fdiv ib en vdd 0 mmd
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

* start-up: the operating point is taken with en low (CML cell off, retiming flip-flop reset, fdiv low),
* and en rises at 0.1-0.15 ns. A .ic that set the CML latches to one state (their symmetric point with en
* high is a valid but useless solution) left no operating point at ss or ff (gmin and source stepping
* both fail with the latch nodes held). With en low the operating point converges at every corner, and
* the latches leave their symmetric start within the first input periods. The divider then starts
* from an arbitrary state, and its first division cycles can count wrong (this deck with one warm-up
* cycle, 150 input periods at 1.94 GHz in plain ngspice, P held at 5 = modulus 21: cycle 1 = 14 periods
* at ss, cycle 2 = 26 at tt), so fdiv rises 1-4 start unchecked warm-up cycles, and the checks start at
* rise 5.

.control
set noaskquit
let seq = vector(21)
compose seq values 5 5 5 5 5 5 13 9 0 15 1 14 2 12 3 11 4 10 6 8 7
let fmax = 0
let half = vddc/2
foreach f 1.94e9 2.4e9
  alterparam fin=$f
  reset
  let fv = $f
  * start-up (first fdiv rise within ~21 periods) + 4 warm-up cycles (84) + the 16 checked (376) + margin
  let tstop = 510/fv
  tran 2p $&tstop 0 $&tmaxc
  if fv lt 2e9
    set tag = f1g94
  else
    set tag = f2g4
  end
  let nerr = 0
  let k = 5
  let dsum = 0
  let dmin = 1e9
  let dmax = -1e9
  while k le 20
    let k1 = k + 1
    * a measure that finds nothing keeps its old value: start from 0, so a missing edge counts as an error
    let ta = 0
    let tb = 0
    meas tran ta when v(fdiv)=$&half rise=$&k
    meas tran tb when v(fdiv)=$&half rise=$&k1
    let ratio = (tb - ta)*fv
    let nexp = 16 + seq[k]
    let ok = 1*(abs(ratio - nexp) lt 0.1)
    let nerr = nerr + 1 - ok
    echo mod{$&nexp}_ok_{$tag} = $&ok
    * delay of this fdiv rise from the input's rising zero crossing that clocked it, taken as the last
    * crossing at least 0.3 ns before the rise (the flip-flop's clock-to-out alone is ~0.2 ns, and the
    * whole delay is under 0.3 ns + one input period)
    let tc = (floor(ta*fv - 0.75 - 0.3e-9*fv) + 0.75)/fv
    let dl = (ta - tc)*1e12
    let dsum = dsum + dl
    if dl lt dmin
      let dmin = dl
    end
    if dl gt dmax
      let dmax = dl
    end
    let k = k + 1
  end
  let dmean = dsum/16
  let dspread = dmax - dmin
  meas tran tfirst when v(fdiv)=$&half rise=5
  meas tran tlast when v(fdiv)=$&half rise=21
  meas tran iav avg i(vdd) from=$&tfirst to=$&tlast
  let pmw = -iav*vddc*1e3
  echo errors_{$tag} = $&nerr
  echo fdiv_delay_ps_{$tag} = $&dmean
  echo fdiv_delay_spread_ps_{$tag} = $&dspread
  echo power_mw_{$tag} = $&pmw
  if nerr eq 0
    let fmax = fv/1e9
  end
end
echo fmax_ghz = $&fmax
.endc
.end
