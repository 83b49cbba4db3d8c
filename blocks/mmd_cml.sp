* MEELO mmd_cml: first 2/3 cell of the multi-modulus divider, CML inside, clocked by div2's I output.
*
* Logic (one state step on each rising edge of ck = ckp - ckn):
*   Q+ = !Q & !(M & modin & p)     Q = outp, the divided clock; a swallow holds it low one more period
*   M+ = Q                         Q one input period later
*   modout = M & modin             end-of-cycle pulse, one input period wide (Vaucher modout)
* The swallow is a force pair that pulls the Q master (X) low in the period after Q fell, when
* M & modin & p. modin is cell 1's modout: it rises ~0.2 ns after outp rises and must be high by the
* middle of the next input period and low again before the fourth (a window of 1.5 input periods,
* 0.62 ns at 2.4 GHz).
*
* Structure: four CML latches (Q master X, Q slave Y, M master Z, M slave M) share ONE clock pair and
* ONE tail. The ckp device feeds every pair that acts while ck is high (X hold, Y track, Z hold, M track),
* the ckn device every pair that acts while ck is low (X track, Y hold, Z track, M hold); their
* conducting gates all sit at the CML high level (vdd), so the tail splits by width, ~1/4 to each latch.
* This keeps the clock load to one 8 um device per side, as the port contract requires (div2 copies it
* as its Q dummy), and the cell at 39 devices. The clock arrives with its common mode at vdd - 0.2 V,
* so the clock pair works as a switch pair (on device in triode) with the tail node at ~0.25-0.35 V.
* The force pair takes its current from the tail node ns directly (not through the clock pair), so it
* acts in both clock phases and has the headroom to beat X's track pair; while it is on it borrows
* tail current from the latches (one input period per division cycle).
* en low opens the one switch under the tail, the bias diode and one side of the level shifter: no
* static current (outp rests low, outn high).
*
* ports: ckp ckn  CML clock (cm ~vdd-0.2 V, >= 0.3 V pp each side); each loads 8 um x 0.13 um of NMOS gate
*        p modin  CMOS in;  modout outp outn  CMOS out;  ib  10 uA in (diode here);  en  CMOS, low = off
* devices: 39 (28 NMOS, 3 PMOS, 8 rppd)
.subckt mmd_cml ckp ckn p modin modout outp outn ib en vdd vss

* ---- bias and enable ----
* diode for the 10 uA from bias: 2 um / 0.5 um (Vgs ~0.45 V); L = 0.5 um so the 50:1 mirror tracks
xnb   ib ib ne vss sg13_lv_nmos w=2u l=0.5u ng=1
* tail: 50 x the diode (100 um / 0.5 um, 10 fingers) = 0.5 mA, 0.6 mW of the 1.2 mW budget
xnt   ns ib ne vss sg13_lv_nmos w=100u l=0.5u ng=10
* enable: one switch under tail, diode and one side of the level shifter; 16 um: ~40 mV at 0.6 mA
xnen  ne en vss vss sg13_lv_nmos w=16u l=0.13u ng=4

* ---- clock pair: the contract's clock load, 8 um / 0.13 um per side (4 fingers of 2 um) ----
xckp  cp ckp ns vss sg13_lv_nmos w=8u l=0.13u ng=4
xckn  cn ckn ns vss sg13_lv_nmos w=8u l=0.13u ng=4

* ---- Q master X (transparent when ck low): tracks !Q; the force pulls xp low ----
* latch pairs 4 um / 0.13 um: ~125 uA each at ~30 uA/um, Vgs ~0.7 V, which leaves the common nodes
* cp/cn ~0.1 V above ns (2 um pairs pushed them down into the clock pair and the latches lost gain)
xxt1  xp yp cn vss sg13_lv_nmos w=4u l=0.13u ng=2
xxt2  xn yn cn vss sg13_lv_nmos w=4u l=0.13u ng=2
xxh1  xn xp cp vss sg13_lv_nmos w=4u l=0.13u ng=2
xxh2  xp xn cp vss sg13_lv_nmos w=4u l=0.13u ng=2
* X loads 2.7 kOhm (rppd 0.5 x 5 um): ~0.4 V swing, enough to steer the Y track pair fully
xrx1  vdd xp vss rppd w=0.5u l=5u
xrx2  vdd xn vss rppd w=0.5u l=5u

* ---- Q slave Y (transparent when ck high): Y = Q ----
xyt1  yn xp cp vss sg13_lv_nmos w=4u l=0.13u ng=2
xyt2  yp xn cp vss sg13_lv_nmos w=4u l=0.13u ng=2
xyh1  yn yp cn vss sg13_lv_nmos w=4u l=0.13u ng=2
xyh2  yp yn cn vss sg13_lv_nmos w=4u l=0.13u ng=2
* Y loads 4.0 kOhm (0.5 x 7.5 um): low level ~0.7 V, so the level shifter's off input leaks little
xry1  vdd yp vss rppd w=0.5u l=7.5u
xry2  vdd yn vss rppd w=0.5u l=7.5u

* ---- M master Z (transparent when ck low): tracks Q ----
xzt1  zn yp cn vss sg13_lv_nmos w=4u l=0.13u ng=2
xzt2  zp yn cn vss sg13_lv_nmos w=4u l=0.13u ng=2
xzh1  zn zp cp vss sg13_lv_nmos w=4u l=0.13u ng=2
xzh2  zp zn cp vss sg13_lv_nmos w=4u l=0.13u ng=2
xrz1  vdd zp vss rppd w=0.5u l=5u
xrz2  vdd zn vss rppd w=0.5u l=5u

* ---- M slave (transparent when ck high): M = Q one period later ----
xmt1  mn zp cp vss sg13_lv_nmos w=4u l=0.13u ng=2
xmt2  mp zn cp vss sg13_lv_nmos w=4u l=0.13u ng=2
xmh1  mn mp cn vss sg13_lv_nmos w=4u l=0.13u ng=2
xmh2  mp mn cn vss sg13_lv_nmos w=4u l=0.13u ng=2
* M loads 4.0 kOhm: large swing so the force pair and the modout gate switch cleanly
xrm1  vdd mp vss rppd w=0.5u l=7.5u
xrm2  vdd mn vss rppd w=0.5u l=7.5u

* ---- swallow force: pull xp low while M & modin & p ----
* pair 4 um; the M-low side dumps into vdd. Fed from ns through the two CMOS switches (6 um, < 50 mV
* each), so its Vgs (~0.8 V) exceeds the X track pair's (~0.7 V): it takes about twice X's track current.
* A first cut fed it from cn, behind the clock pair: Vgs ~0.6 V, it only balanced X, no swallow.
xf1   xp mp nf2 vss sg13_lv_nmos w=4u l=0.13u ng=2
xf2   vdd mn nf2 vss sg13_lv_nmos w=4u l=0.13u ng=2
xfm   nf2 modin nf1 vss sg13_lv_nmos w=6u l=0.13u ng=2
xfp   nf1 p ns vss sg13_lv_nmos w=6u l=0.13u ng=2

* ---- CML to CMOS for Q: NMOS-input DCVS level shifter, outp = Q, outn = !Q ----
* inputs 1 um: at Y's low level (~0.7 V) the off input passes ~40 uA, under the on 1 um PMOS (~170 uA),
* so its output stays high (~1.1 V); at 1.2 V the on input (~350 uA) beats its PMOS and the pair flips.
* Drives cell 1's clock (8 gates) and the retiming flip-flop's clock. With en low every CML node goes
* to vdd: xl2 (source on vss) then holds outp low and outn high, and xl1 (source on ne) is cut off, so the
* pair rests with no current and the CMOS cells see a clean low clock (with both sources on ne, outp
* floated to ~1.0 V and the CMOS chain drew 33 uA).
xl1   outn yp ne vss sg13_lv_nmos w=1u l=0.13u ng=1
xl2   outp yn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xl3   outn outp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xl4   outp outn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* ---- modout = M & modin: an inverter on mn whose PMOS is sourced from modin ----
* PMOS 2 um at |Vgs| ~0.5 V (M high) beats the 0.15/2 um NMOS (Vgs ~0.7 V, < 2 uA); modin low: no
* pull-up. Slow (~0.25 ns): the first cell's modout has no reader in the chain (mmd leaves it open).
xo1   modout mn modin vdd sg13_lv_pmos w=2u l=0.13u ng=1
xo2   modout mn vss vss sg13_lv_nmos w=0.15u l=2u ng=1
.ends mmd_cml
