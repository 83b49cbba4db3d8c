* MEELO mmd_cml: first 2/3 cell of the multi-modulus divider, CML inside, clocked by div2's I output.
*
* Logic (one state step on each rising edge of ck = ckp - ckn):
*   Q+ = !Q & !(M & c)      Q = outp, the divided clock; a swallow holds it low one more period
*   M+ = Q                  Q one input period later
*   c  = modin & p          CMOS, from cell 1's modout and the modulus bit
*   modout = M & modin      end-of-cycle pulse (Vaucher modout; no reader in the chain)
* modin rises ~0.1-0.15 ns after outp rises (cell 1's static flip-flop) and must be high from the middle of
* the period after Q fell, when the Q master decides the swallow (blocks/mmd.sp gives the windows).
*
* Structure (R-2): two CML flip-flops, Q (master X, slave Y) and M (master Z, slave M), each of the
* four latches with its own tail and its own clock pair, so no latch borrows current from another and
* no decision is a tie between latches. The swallow gate is merged into X's track stage as a
* pseudo-differential AND with the CMOS signal c as a switch (a switch at full gate drive drops
* ~50 mV, so the stack stays tail + clock + switch + pair under 1.14 V):
*   true side (xp high, D = 1):  !Q device in series with (!M device || !c switch)
*   false side (xp low, D = 0):  Q device  ||  (M device in series with c switch)
* so D = !Q & (!M | !c) and exactly one side conducts in every state.
* CML to CMOS: a symmetric OTA on Y (pair, two PMOS diodes, two PMOS copies, an NMOS mirror): its
* output swings rail to rail whatever Y's common mode, so it resolves Y's swing at ss, and then one
* inverter gives outp and a second one outn.
* en low opens the one switch under every tail and the bias diode: every CML node rises to vdd, the
* OTA stops, and a small PMOS pulls its output high, so outp rests low and outn high; the CMOS gates
* hold static levels: no static current.
*
* Latch preset for the loop deck (model/loop.py LATCH_IC, just after a rising clock edge that set
* Q = 1, M = 0; the clock then high): yp 1.2, yn 0.7 (Q = 1); xp 1.2, xn 0.7 (X holds D = Q = 1,
* tracked before the edge); zp 0.7, zn 1.2 and mp 0.7, mn 1.2 (Z and M hold M = 0). Any of the
* states (Q, M) = (1, 0), (0, 1), (0, 0) with X = Q and Z = M is a defined start.
*
* ports: ckp ckn  CML clock (cm ~vdd - 0.23 V, >= 0.4 V pk-pk a side); each loads four 2 um x 0.13 um
*        NMOS gates (8 um in all), which div2 copies as its Q dummy
*        p modin  CMOS in;  modout outp outn  CMOS out;  ib  10 uA in (diode here);  en  CMOS, low = off
* devices: 56 MOS (45 NMOS, 11 PMOS), 8 rppd (budget in docs/blocks.md: 40; the per-latch tails, the
*          merged AND and the OTA cost the 16 more)
.subckt mmd_cml ckp ckn p modin modout outp outn ib en vdd vss

* ---- bias and enable ----
* diode for the 10 uA from bias: 2 um / 0.5 um (Vgs ~0.45 V); L = 0.5 um so the mirrors track
xnb   ib ib ne vss sg13_lv_nmos w=2u l=0.5u ng=1
* enable: one switch under every tail and the diode; 16 um: ~40 mV at 0.9 mA
xnen  ne en vss vss sg13_lv_nmos w=16u l=0.13u ng=4

* ---- swallow condition c = modin & p, CMOS (NAND then inverter); not in the fast path: modin and p
* settle >= 1.5 input periods before X's decision, so minimum sizes serve ----
xg1   cb modin vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xg2   cb p vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xg3   cb modin g1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xg4   g1 p vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xg5   c cb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xg6   c cb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1

* ---- Q master X: tracks D = !Q & !(M & c) while ck is low, holds while ck is high ----
* tail: 20 x the diode, 0.2 mA; with 2.5 kOhm loads that is ~0.5 V of swing, which steers the next
* latch's 3 um pairs fully
xxt   tx ib ne vss sg13_lv_nmos w=40u l=0.5u ng=8
* clock pair: 2 um a side (four latches: the 8 um contract load); at 0.2 mA its Vov ~0.25 V steers the
* tail with the contract's least clock, 0.4 V pk-pk a side (the divider bench runs at that swing)
xxcn  cxn ckn tx vss sg13_lv_nmos w=2u l=0.13u ng=1
xxcp  cxp ckp tx vss sg13_lv_nmos w=2u l=0.13u ng=1
* track stage, the merged AND (3 um pairs as in every latch; the switches at full gate drive)
xxa   xn yn ax vss sg13_lv_nmos w=3u l=0.13u ng=1
xxb   ax mn cxn vss sg13_lv_nmos w=3u l=0.13u ng=1
xxs   ax cb cxn vss sg13_lv_nmos w=3u l=0.13u ng=1
xxc   xp yp cxn vss sg13_lv_nmos w=3u l=0.13u ng=1
xxd   xp mp bx vss sg13_lv_nmos w=3u l=0.13u ng=1
xxe   bx c cxn vss sg13_lv_nmos w=3u l=0.13u ng=1
* hold pair: 5 um. Its gm at 0.1 mA a side against the rppd load sets how much of the swing the latch
* regenerates, and both are least with fast devices on a warm die (res bcs): at ff, 85 C, 1.14 V the
* divide-by-two's swing then settles at 0.17 V with 3 um pairs (the divider stops), 0.38 V with 3.5 um,
* 0.43 V with 5 um, and 5 um still holds 0.40 V at 125 C (P = 0, div2 at the contract's least swing)
xxh1  xn xp cxp vss sg13_lv_nmos w=5u l=0.13u ng=1
xxh2  xp xn cxp vss sg13_lv_nmos w=5u l=0.13u ng=1
* loads: rppd 0.5 x 4.6 um, ~2.5 kOhm: 0.5 V swing at 0.2 mA; ~20 fF a node gives ~50 ps, a quarter of
* the half period at 2.4 GHz
xrx1  vdd xp vss rppd w=0.5u l=4.6u
xrx2  vdd xn vss rppd w=0.5u l=4.6u

* ---- Q slave Y = Q: tracks X while ck is high (same sizes, same reasons) ----
xyt   ty ib ne vss sg13_lv_nmos w=40u l=0.5u ng=8
xycp  cyp ckp ty vss sg13_lv_nmos w=2u l=0.13u ng=1
xycn  cyn ckn ty vss sg13_lv_nmos w=2u l=0.13u ng=1
xyt1  yn xp cyp vss sg13_lv_nmos w=3u l=0.13u ng=1
xyt2  yp xn cyp vss sg13_lv_nmos w=3u l=0.13u ng=1
xyh1  yn yp cyn vss sg13_lv_nmos w=5u l=0.13u ng=1
xyh2  yp yn cyn vss sg13_lv_nmos w=5u l=0.13u ng=1
xry1  vdd yp vss rppd w=0.5u l=4.6u
xry2  vdd yn vss rppd w=0.5u l=4.6u

* ---- M master Z: tracks Q while ck is low ----
xzt   tz ib ne vss sg13_lv_nmos w=40u l=0.5u ng=8
xzcn  czn ckn tz vss sg13_lv_nmos w=2u l=0.13u ng=1
xzcp  czp ckp tz vss sg13_lv_nmos w=2u l=0.13u ng=1
xzt1  zn yp czn vss sg13_lv_nmos w=3u l=0.13u ng=1
xzt2  zp yn czn vss sg13_lv_nmos w=3u l=0.13u ng=1
xzh1  zn zp czp vss sg13_lv_nmos w=5u l=0.13u ng=1
xzh2  zp zn czp vss sg13_lv_nmos w=5u l=0.13u ng=1
xrz1  vdd zp vss rppd w=0.5u l=4.6u
xrz2  vdd zn vss rppd w=0.5u l=4.6u

* ---- M slave: M = Z while ck is high ----
xmt   tm ib ne vss sg13_lv_nmos w=40u l=0.5u ng=8
xmcp  cmp ckp tm vss sg13_lv_nmos w=2u l=0.13u ng=1
xmcn  cmn ckn tm vss sg13_lv_nmos w=2u l=0.13u ng=1
xmt1  mn zp cmp vss sg13_lv_nmos w=3u l=0.13u ng=1
xmt2  mp zn cmp vss sg13_lv_nmos w=3u l=0.13u ng=1
xmh1  mn mp cmn vss sg13_lv_nmos w=5u l=0.13u ng=1
xmh2  mp mn cmn vss sg13_lv_nmos w=5u l=0.13u ng=1
xrm1  vdd mp vss rppd w=0.5u l=4.6u
xrm2  vdd mn vss rppd w=0.5u l=4.6u

* ---- CML to CMOS: symmetric OTA on yp/yn, output a = !Q ----
* tail: 6 x the diode, 60 uA; pair 4 um (Vov ~0.1 V) steers it fully with Y's 0.5 V swing
xlt   tl ib ne vss sg13_lv_nmos w=12u l=0.5u ng=2
xl1   d1 yp tl vss sg13_lv_nmos w=4u l=0.13u ng=1
xl2   d2 yn tl vss sg13_lv_nmos w=4u l=0.13u ng=1
* PMOS diodes and their 1:1 copies, 2 um: Vsg ~0.5 V at 60 uA keeps the pair's drains ~0.6 V, above
* its tail node; the copies put the whole 60 uA into a (up) or into the NMOS mirror (down)
xp1   d1 d1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xp2   d2 d2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xp3   a d2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xp4   e d1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* NMOS mirror 1 um: 60 uA at Vgs ~0.5 V
xn1   e e vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xn2   a e vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* en low: 0.3 um pull-up holds a high (the OTA's output would float), so outp rests low
xpu   a en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* outp = !a drives cell 1's clock (~8 gates) and the retiming flip-flop's clock: 2 / 1 um
xi1p  outp a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xi1n  outp a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* outn = !outp (no reader in the chain; kept for the port)
xi2p  outn outp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xi2n  outn outp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* ---- modout = M & modin: an inverter on mn whose PMOS is sourced from modin ----
* PMOS 2 um at |Vgs| ~0.5 V (M high) beats the 0.15/2 um NMOS; modin low: no pull-up. Slow (~0.25 ns):
* the first cell's modout has no reader in the chain (mmd leaves it open).
xo1   modout mn modin vdd sg13_lv_pmos w=2u l=0.13u ng=1
xo2   modout mn vss vss sg13_lv_nmos w=0.15u l=2u ng=1
.ends mmd_cml
