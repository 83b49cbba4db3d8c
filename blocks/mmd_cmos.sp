* MEELO mmd_cmos: 2/3 cell of the multi-modulus divider in static CMOS (cells 1-3 of the chain).
*
* Logic (one state step on each rising edge of ck):
*   out+    = !out & !(M & p)      divided clock; a swallow holds it low for one more input period
*   modout+ = out & modin          M: end-of-cycle pulse, one input period wide (Vaucher modout)
* Two static master-slave flip-flops of clocked-CMOS (C2MOS) stages, the logic merged into each master.
* Every node is driven at all times: by its input stage in one phase of ck and by a clocked keeper in
* the other, so a cell holds its state through a clock phase of any length at any leakage (cell 3's
* clock stays up to ~7 ns in one phase at 1.94 GHz).
* Each flip-flop: master = the clocked gate into x (transparent while ck is low) with a clocked-inverter
* keeper (while ck is high); slave = a clocked inverter from the master into y (transparent while ck is
* high) with a clocked-NAND keeper of the output and en (while ck is low); then the output inverter.
* The output takes the gate's value at the rising edge of ck.
* Clock phases: ck from the previous cell and ckb from one local inverter. Where both are high for the
* inverter's delay (~25 ps) only pull-downs conduct, and the new output would have to pass the slave,
* the output inverter and the master's gate (~3 stage delays) to disturb the master before it closes.
*
* en (standby and reset): the slaves' keepers are NAND gates of the output and en, so with en low they
* hold y = 1 (out = 0) and mb = 1 (modout = 0) whenever ck is low, as it rests in standby (ck is the
* previous cell's out, reset low, and for cell 1 mmd_cml's outp, which rests low with en low). The
* masters are then transparent and settle at x = 1, x2 = 1. The reset acts through the keepers, so no
* device fights another; every node sits at a rail and no path conducts: the standby current is
* leakage. en low leaves out = 0, modout = 0 (no swallow pending); released with ck low, the first
* rising edge of ck raises out. With en high the keepers are plain clocked inverters.
*
* Timing (blocks/mmd.sp): cell 1's out, cell 2's out and cell 3's modout in series must reach the
* retiming flop within 2 LO periods of the o0 edge that starts them, and cell 1's modout must reach
* mmd_cml's swallow gate within 1.5 LO periods; so each slave path (clocked inverter, output inverter)
* is sized for speed and the keepers at least width. o0 to m3 takes 420 ps and o0 to m1 131 ps at ss,
* -40 C, 1.14 V (the slowest crossing), against 1.03 / 0.77 ns at 1.94 GHz.
*
* ports: ck (CMOS clock: previous cell's out), p (CMOS), modin (next cell's modout, CMOS),
*        modout, out (CMOS), en (CMOS, low = standby and reset)
* devices: 52 (26 NMOS, 26 PMOS)
.subckt mmd_cmos ck p modin modout out en vdd vss

* ---- local clock ckb = !ck for the clocked stages' second device ----
* drives 8 gates (~4.4 um, most of it the slaves' 1.6 um PMOS): 1.2 / 0.6 um, ~25 ps at tt
xpc   ckb ck vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xnc   ckb ck vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* ---- out flip-flop, master: x = !(out | modout & p) while ck is low (clocked AOI21) ----
* PMOS 1.2 um (two deep plus the clock device), NMOS 0.6 um: the master has the low half of ck
* (>= 0.5 ns) to settle, and each of its gates loads out, modout or p
xp1   u1 out vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xp2   u2 modout u1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xp3   u2 p u1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xp4   x ck u2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xn1   x ckb v1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xn2   v1 out vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xn3   v1 modout w1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xn4   w1 p vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
* keeper: xb = !x, fed back into x while ck is high; least widths (it only holds x against leakage,
* and anything more loads x, which the slave reads)
xp5   xb x vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xn5   xb x vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xp6   k1 xb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xp7   x ckb k1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xn6   x ck k2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xn7   k2 xb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* ---- out flip-flop, slave: y = !x while ck is high (clocked inverter), out = !y ----
* the clock-to-out path: stacks of 1.6 / 0.8 um into y (the output inverter's ~3 fF of gate)
xp8   s1 x vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
xp9   y ckb s1 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
xn8   y ck s2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xn9   s2 x vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
* out drives the next cell's clock (its inverter and 8 clocked gates, ~8 fF) and this cell's AOI and
* NAND: 2.4 / 1.2 um, ~30 ps into ~15 fF
xp10  out y vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xn10  out y vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
* keeper: y = !(out & en) while ck is low; least widths for a 3-deep NAND; en low sets y = 1, out = 0
xp11  t1 out vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xp12  t1 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xp13  y ck t1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xn11  y ckb t2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xn12  t2 out t3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xn13  t3 en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* ---- modout flip-flop, master: x2 = !(out & modin) while ck is low (clocked NAND2) ----
* 0.8 / 0.6 um: it has the low half of ck to settle and loads out and the next cell's modout
xp14  u3 out vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xp15  u3 modin vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xp16  x2 ck u3 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xn14  x2 ckb v2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xn15  v2 out w2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xn16  w2 modin vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
* x2b = !x2 feeds the slave and the keeper: 0.8 / 0.4 um, settled before the edge
xp17  x2b x2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xn17  x2b x2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
* keeper: x2b fed back into x2 while ck is high; least widths
xp18  k3 x2b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xp19  x2 ckb k3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xn18  x2 ck k4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xn19  k4 x2b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* ---- modout flip-flop, slave: mb = !x2b = !modout while ck is high, modout = !mb ----
* cell 3's modout starts fdiv's retiming and cell 1's reaches mmd_cml's swallow gate: the same
* 1.6 / 0.8 um stacks as the out slave
xp20  s3 x2b vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
xp21  mb ckb s3 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
xn20  mb ck s4 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xn21  s4 x2b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
* modout drives this cell's AOI, the previous cell's NAND (or mmd_cml's swallow gate) and, in cell 3,
* the retiming flop's D: 1.6 / 0.8 um
xp22  modout mb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
xn22  modout mb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
* keeper: mb = !(modout & en) while ck is low; least widths; en low sets mb = 1, modout = 0
xp23  t4 modout vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xp24  t4 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xp25  mb ck t4 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xn23  mb ckb t5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xn24  t5 modout t6 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xn25  t6 en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends mmd_cmos
