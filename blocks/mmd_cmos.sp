* MEELO mmd_cmos: 2/3 cell of the multi-modulus divider in CMOS (cells 1-3 of the chain).
*
* Logic (one state step on each rising edge of ck):
*   out+    = !out & !(M & p)      divided clock; a swallow holds it low for one more input period
*   modout+ = out & modin          M: end-of-cycle pulse, one input period wide (Vaucher modout)
* Two true-single-phase-clock (TSPC) flip-flops with the logic merged into their first stage.
* Why TSPC and not static latches: a static master-slave flip-flop costs 16-20 devices, so two of them
* do not fit in 26; TSPC costs 9 + the gate, and it only has to hold its dynamic nodes for the longest
* low phase of its clock (cell 3: two cell-2 periods, ~7 ns at 1.94 GHz), which leakage at tt allows.
* The price: out is driven only while ck is high and floats (held by its load) while ck is low.
* Each TSPC flip-flop: stage 1 = the gate with a clocked PMOS (transparent while ck low), stage 2 =
* precharge-evaluate, stage 3 = clocked output; output = stage-1 value at the rising edge.
*
* en (standby and reset): en low pulls out low (NMOS on enb) and mb high (PMOS on en), so modout is
* low; with ck low, as it rests in standby (ck is the previous cell's out, reset low, and for cell 1
* mmd_cml's outp, which rests low with en low), every other node follows from these at a rail:
* stage 1 a1 = a2 = vdd (out = modout = 0), the precharged b1 = b2 = vdd, w3 = w6 = vss, u1-u3 = vdd;
* only inner nodes of stacks sit at a leakage level, as in any static gate, and carry no current: w1
* and w4 between two off devices when p (modin) is low, and w2, w5 at ~vdd - Vt under an on device,
* above ck's off one. No path conducts: the standby current is leakage (the whole mmd with en low:
* 0.0032 / 0.0034 / 0.0037 uA, divider bench standby_ua at tt / ss / ff, commit 12e505e).
* en low leaves the reset state out = 0, modout = 0, mb = 1 (no swallow pending); released with ck
* low, the first rising edge of ck raises out. en high: the two reset devices are off and the cell
* works as without them (its ck load is unchanged).
*
* ports: ck (CMOS clock: previous cell's out), p (CMOS), modin (next cell's modout, CMOS),
*        modout, out (CMOS), en (CMOS, low = standby and reset)
* devices: 30 (16 NMOS, 14 PMOS): the 2/3 logic 26, the reset 4
.subckt mmd_cmos ck p modin modout out en vdd vss

* ---- out flip-flop: stage 1 = AOI21, a1 = !(out | modout & p) ----
* series PMOS (three deep) at 1.2 um, NMOS 0.4 um: stage-1 delay ~40 ps into ~3 fF; sizes minimum
* otherwise, since cell 1 runs at <= 1.2 GHz and every gate on ck loads the cell before
xp1   u1 out vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xp2   u2 modout u1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xp3   u2 p u1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xp4   a1 ck u2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xn1   a1 out vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xn2   a1 modout w1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xn3   w1 p vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
* stage 2: precharge b1 while ck low, b1 = !a1 after the edge; two-stack NMOS 0.6 um
xp5   b1 ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xn4   b1 a1 w2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xn5   w2 ck vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
* stage 3: out = !b1 while ck high; sized to drive the next cell's clock (~8 gates, ~10 fF)
xp6   out b1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
xn6   out ck w3 vss sg13_lv_nmos w=1u l=0.13u ng=1
xn7   w3 b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* ---- modout flip-flop: stage 1 = NAND2, a2 = !(out & modin); its output mb = !M ----
xp7   u3 out vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xp8   u3 modin vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xp9   a2 ck u3 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xn8   a2 out w4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xn9   w4 modin vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xp10  b2 ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xn10  b2 a2 w5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xn11  w5 ck vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xp11  mb b2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xn12  mb ck w6 vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xn13  w6 b2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
* static inverter: modout is driven at all times (it is read by this cell's AOI and the previous cell)
xp12  modout mb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xn14  modout mb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1

* ---- standby reset (en low): out low, mb high (modout low) ----
* enb = !en: static, drives one gate, not in any timed path: minimum widths (least leakage)
xp13  enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xn15  enb en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* out to vss: 0.3 um (~0.1 mA at full gate drive) clears out's ~10 fF in ~0.1 ns and adds ~0.3 fF of
* drain to it; with en high it is off, and its leakage only adds to that of xn6-xn7 on out held high
xn16  out enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* mb to vdd: mb's pull-down (xn12, ck) is off in standby, so a minimum device sets it without a fight
xp14  mb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends mmd_cmos
