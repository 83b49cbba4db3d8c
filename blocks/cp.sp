* MEELO cp: current-steering charge pump with a held dummy branch.
* Icp ~ 10 uA + code x 2 uA (code = 8 trim3 + 4 trim2 + 2 trim1 + trim0), x4 with fast. Bench cp,
* codes 0 / 5 / 15 at out = 0.575 V (up): 11.0 / 20.8 / 40.3 uA (tt), 10.0 / 19.0 / 36.8 (ss),
* 12.3 / 23.3 / 45.1 (ff; ib from the bias block's Vgs/R reference, which holds Icp x R1 rather than
* Icp): the design point (~21 uA) is reachable at every corner.
* Reference: ib (10 uA from the bias block) into a diode of 8 NMOS units (1.25 uA a unit); the bank
* mirrors a base of 7 units and 1.3, 2.6, 5.2, 10.4 units on trim0..3 into a PMOS diode of 4 units
* (1 unit with fast). The bank's drains sit at ~0.7 V against the diode's ~0.45 V, and the lv NMOS's
* output conductance adds ~20 % to the unit ratio: the base and step are sized with it.
* Up source and dn copy: 4 PMOS units each (1:1; 4:1 with fast, the diode down to 1 unit).
* dn side: copy -> cascoded NMOS diode -> cascoded NMOS sink, both cascodes gated from a bias that
* follows the current, so sink and diode see the same Vds whatever out is. The PMOS side is plain.
* Steering: each source goes to out, or to the dummy node dum. dum is held at out's voltage by 5.8 pF
* of cap_cmim (>= 5 pF at cap bcs; a 1.2 ns pulse of 40 uA moves it < 10 mV) and by a unity-gain
* buffer made of two single-stage followers in parallel (NMOS-input, works from ~0.45 V up; PMOS-input,
* works up to ~0.7 V), so the window 0.30-0.85 V is covered at every corner. Each follower's tail is
* 80 uA (twice the largest Icp; it sources or sinks up to its tail), x4 with fast.
* hold = 1: the reference line is pulled to vss, so the bank, the PMOS diode, up source, copy, sink,
* buffer and comparators all turn off (the comparators are then undriven: vt_lo reads 0, vt_hi 1;
* the logic ignores both while hold = 1); the switches to out are open while the PFD is held in rst
* (up = dn = 0), as the standby order does. In hold nothing on out sees a voltage but its own gate's:
* a hold buffer (two 5T amplifiers at ~1 uA, their own bias from vdd, working with the bias block off)
* holds dum, and through the dummy-side switches pu and pn, at out's level; the PMOS switches' well
* moves from vdd to pu; the followers' and comparators' gates (node os) leave out through a
* transmission gate and sit on dum; force's far side (fm) sits on dum. What remains is gate
* tunnelling at the out-side devices' gate-drain overlap (the PMOS switch's gate at vdd, the NMOS
* switches' at 0), in proportion to their width. Bench cp (commit 19924ff), hold at 85 C, worst over
* 0.30-0.85 V: 4.6 / 1.4 / 15.7 pA (tt / ss / ff; 4.6 / 1.4 / 15.8 with the bias block off); the
* pump's own supply in hold 2.5 / 1.8 / 4.2 uA at the corners' temperatures.
* force = 1: out tied to vmid by two NMOS in series.
* vt_hi / vt_lo: 5-transistor comparators of out against 0.80 / 0.35 V from a Vgs multiplier fed by a
* copy of ib (below; held over the corners to +-11 mV), each with an output inverter.
* Devices: 82 MOS + 3 rppd + 1 cap_cmim = 86; the hold's share is 20: holdb's inverter 2, the PMOS
* pair's well switches 2, os's switches 3, follower P's tail-gate pull-up 1, the hold buffer 10,
* force's second device and its far-side switch 2.
.subckt cp up upb dn dnb ib trim0 trim1 trim2 trim3 fast hold force vmid out vt_lo vt_hi vdd vss
* ---- reference and trim bank: NMOS unit W/L = 2u/2u (moderate inversion, 1.25 uA a unit) ----
xm0 ib ib vss vss sg13_lv_nmos w=2u l=2u m=8
* base 7 units: ~10.5 uA with the bank's Vds (code 0)
xmb0 pg ib vss vss sg13_lv_nmos w=2u l=2u m=7
* trim legs of 1.3 units (w = 2.6u): ~2 uA a code step
xmb1 s1 ib vss vss sg13_lv_nmos w=2.6u l=2u
xmb2 s2 ib vss vss sg13_lv_nmos w=2.6u l=2u m=2
xmb3 s3 ib vss vss sg13_lv_nmos w=2.6u l=2u m=4
xmb4 s4 ib vss vss sg13_lv_nmos w=2.6u l=2u m=8
* trim switches: 1u/0.13u (~1 kohm, < 10 mV at 8 uA); trim3's 2u (16 uA)
xst0 pg trim0 s1 vss sg13_lv_nmos w=1u l=0.13u
xst1 pg trim1 s2 vss sg13_lv_nmos w=1u l=0.13u
xst2 pg trim2 s3 vss sg13_lv_nmos w=1u l=0.13u
xst3 pg trim3 s4 vss sg13_lv_nmos w=2u l=0.13u
* hold: pulls the reference line to vss (the bias block's 10 uA ends in this switch): bank, buffer
* and comparator tails all turn off, and the PMOS diode, up source, copy and sink starve.
* 1u/0.13u: ~1 kohm, ib sits at ~10 mV
xmhd ib hold vss vss sg13_lv_nmos w=1u l=0.13u
* ---- PMOS diode: unit W/L = 24u/3u (2.5-10 uA a unit, Vsg ~0.5-0.65 V; L = 3u for output
* resistance); 1 unit always, 3 more through the fast switch (on while fast = 0) ----
xmpd1 pg pg vdd vdd sg13_lv_pmos w=24u l=3u
xmpd3 pf pg vdd vdd sg13_lv_pmos w=24u l=3u m=3
xmpf pf fast pg vdd sg13_lv_pmos w=4u l=0.13u
* up source and dn copy: 4 units each (1:1 normally, 4:1 with fast)
xmup pu pg vdd vdd sg13_lv_pmos w=24u l=3u m=4
xmcp pcc pg vdd vdd sg13_lv_pmos w=24u l=3u m=4
* level shift: a wide NMOS diode (weak inversion, ~0.3 V) lifts the copy's drain to ~0.55-0.7 V, so
* its Vsd is near the up source's (vdd - out) in the window's middle at every corner and code
* (with the copy's drain at pc the copy ran 2-3 % above the up source, by a corner-dependent amount)
xmls pcc pcc pc vss sg13_lv_nmos w=16u l=0.5u
* cascode bias: one PMOS unit (Icp/4, x4 with fast like the rest) into a weak NMOS diode (W/L 2,
* 1/32 of the cascodes' W/L per unit current): cb sits ~0.1 V (weak inversion) to ~0.2 V (40 uA)
* above a cascode's Vgs, so nd and nn sit above the bottom devices' saturation and below pc by more
* than the diode-side cascode needs, over 10-160 uA (a fixed gate at vmid starved the diode-side
* cascode at code 0: docs/failures.md)
xmcb cb pg vdd vdd sg13_lv_pmos w=24u l=3u
xmcbd cb cb vss vss sg13_lv_nmos w=2u l=1.5u
* ---- dn side: cascoded diode (the sink's gate pc is the diode-side cascode's drain) and cascoded
* sink. Diode and sink 8u/2u x 8 (W/L 32: weak inversion at 10 uA, Vov ~0.1 V at 40 uA, ~0.2 V
* at 160 uA with fast; L = 2u for low DIBL); cascodes 16u/2u x 8 (W/L 64), gates on cb ----
xmndc pc cb nd vss sg13_lv_nmos w=16u l=2u m=8
xmnd nd pc vss vss sg13_lv_nmos w=8u l=2u m=8
xmnc pn cb nn vss sg13_lv_nmos w=16u l=2u m=8
* sink 1.25 % narrower than its diode: centres the window's error (the plain PMOS up source falls
* ~1.5 % from out = 0.30 to 0.85 V, the sink rises ~0.8 %; ss runs ~0.8 % above ff) inside +-2 %
xmdn nn pc vss vss sg13_lv_nmos w=7.9u l=2u m=8
* ---- steering switches: PMOS 4u, NMOS 2u, L min (a few hundred ohm; small charge). Off, each
* out-side switch leaks into out through its gate-drain overlap (gate tunnelling, in proportion to W,
* not to L; one kit device at ff, 85 C: the PMOS ~3 pA/um at out = 0.30 V, the NMOS ~2 pA/um at
* 0.85 V), so they are kept this small. The PMOS pair shares a well of its own, wu: vdd while the
* pump runs (tied by xwv, so Ron, charge and mismatch are those of a well on vdd), pu in hold (xwp),
* so the out-side drain's junction (~6 pA/um against a well on vdd, same conditions) sees ~0 V ----
xsuo out upb pu wu sg13_lv_pmos w=4u l=0.13u
xsud dum up pu wu sg13_lv_pmos w=4u l=0.13u
xsdo out dn pn vss sg13_lv_nmos w=2u l=0.13u
xsdd dum dnb pn vss sg13_lv_nmos w=2u l=0.13u
* ---- force: out to vmid through two NMOS in series (Vgs ~0.6 V at vmid), with the middle node fm
* tied to dum while force = 0 (xfh), so the out-side device sees ~0 V across it even when vmid
* floats to vdd in standby (the bias block off). The out-side device is 6u: its overlap leaks ~1.9 pA
* a um into out at 0.85 V (ff, 85 C) and that sets the hold's worst point; the vmid side is 48u, so
* the pair stays a few % of vmid's ~63 kohm source, which sets the forced filter's settling (bench cp,
* commit 19924ff: 388 / 3324 ohm from 0.30 / 0.85 V to vmid at tt, 647 / 10035 at ss). xfh: 1u PMOS
* (on while force = 0; it carries only xmf2's leakage, so a weak channel at out = 0.30 V is enough) ----
xmf out force fm vss sg13_lv_nmos w=6u l=0.13u
xmf2 fm force vmid vss sg13_lv_nmos w=48u l=0.13u
xfh fm force dum vdd sg13_lv_pmos w=1u l=0.13u
* ---- dummy node: 62u x 62u cap_cmim = 5.8 pF (5.2 pF at cap bcs) ----
xcd dum vss cap_cmim w=62u l=62u
* ---- the followers' and comparators' out-side gates are on os, which follows out through the
* transmission gate xion / xiop (~10-40 kohm into ~0.25 pF of gates: ~10 ns, against out's
* mV-a-cycle ripple) and sits on dum in hold ----
* ---- follower N: NMOS pair 20u/0.3u (near weak inversion at 40 uA a side: Vgs ~0.4 V), PMOS mirror
* 16u/0.5u (Vsd ~0.2 V left at out = 0.85 V); tail 2u/1u x 32 (80 uA), + x 96 through a switch with
* fast (320 uA) ----
xn1 na os tn vss sg13_lv_nmos w=20u l=0.3u
xn2 dum dum tn vss sg13_lv_nmos w=20u l=0.3u
xn3 na na vdd vdd sg13_lv_pmos w=16u l=0.5u
xn4 dum na vdd vdd sg13_lv_pmos w=16u l=0.5u
xn5 tn ib vss vss sg13_lv_nmos w=2u l=1u m=32
xn6 tnf ib vss vss sg13_lv_nmos w=2u l=1u m=96
xn7 tn fast tnf vss sg13_lv_nmos w=8u l=0.13u
* ---- follower P: PMOS pair 40u/0.3u (Vsg ~0.4 V at 40 uA a side), NMOS mirror 8u/0.5u; tail from a
* PMOS diode of 4 units (1 with fast) fed 10 uA from ib, tail 32 units of 4u/1u (80 uA; 320 uA) ----
xp1 pa os tp vdd sg13_lv_pmos w=40u l=0.3u
xp2 dum dum tp vdd sg13_lv_pmos w=40u l=0.3u
xp3 pa pa vss vss sg13_lv_nmos w=8u l=0.5u
xp4 dum pa vss vss sg13_lv_nmos w=8u l=0.5u
xpb pbt ib vss vss sg13_lv_nmos w=2u l=2u m=8
xpd1 pbt pbt vdd vdd sg13_lv_pmos w=4u l=1u
xpd3 pbf pbt vdd vdd sg13_lv_pmos w=4u l=1u m=3
xpfs pbf fast pbt vdd sg13_lv_pmos w=2u l=0.13u
xp5 tp pbt vdd vdd sg13_lv_pmos w=4u l=1u m=32
* ---- thresholds: a Vgs multiplier on a copy of ib, not a divider on vdd (which moved them with vdd,
* 0.324 / 0.763 V at ss). xtm's gate g sits at its Vgs in weak inversion (~0.25 V at ~6 uA): at this
* density ss's higher Vt and 85 C's lower, and ff's lower Vt and -40 C's higher, nearly cancel, and
* the rppd string v80 - v35 - g - vss multiplies it: v80 = Vgs (1 + (Ra + Rb)/R2), v35 = Vgs (1 +
* Rb/R2). Bench cp, trip points (comparator offsets in them): vt_lo 0.347 / 0.349 / 0.348 V, vt_hi
* 0.797 / 0.803 / 0.802 V (tt / ss / ff; ib from the bias block's Vgs/R reference) ----
* copy: NMOS 7 units of ib's 8 (2u/2u, as the bank), ~9 uA; PMOS diode and source 16u/1u (Vov ~0.13
* V: Vsd >= 0.34 V left at v80 = 0.80 V, vdd 1.14 V)
xtn tpd ib vss vss sg13_lv_nmos w=2u l=2u m=7
xtpd tpd tpd vdd vdd sg13_lv_pmos w=16u l=1u
xtps v80 tpd vdd vdd sg13_lv_pmos w=16u l=1u
* the multiplier: 6u/1u (W/L 6 at ~6 uA: the density where its Vgs holds over the corners)
xtm v80 g vss vss sg13_lv_nmos w=6u l=1u
* string, rppd w = 0.5u, meanders of 8 legs (~4.2 kohm a um of leg): Ra 98.3k, Rb 16.1k, R2 60.0k
* (~3 uA); the ratios set the thresholds, centred over the corners
xra v80 v35 vss rppd w=0.5u l=23.25u b=7
xrb v35 g vss rppd w=0.5u l=3.82u b=7
xr2 g vss vss rppd w=0.5u l=14.19u b=7
* ---- vt_hi: 5T comparator (tail 1 unit, ~1.4 uA); ho is high while out < 0.80 V; ho's low level is
* the tail node (~0.6 V), so the inverter is skewed (strong PMOS, weak NMOS: threshold ~0.8 V) ----
xh1 h1 v80 th vss sg13_lv_nmos w=4u l=0.5u
xh2 ho os th vss sg13_lv_nmos w=4u l=0.5u
xh3 h1 h1 vdd vdd sg13_lv_pmos w=2u l=1u
xh4 ho h1 vdd vdd sg13_lv_pmos w=2u l=1u
xh5 th ib vss vss sg13_lv_nmos w=2u l=2u
xhip vt_hi ho vdd vdd sg13_lv_pmos w=2u l=0.13u
xhin vt_hi ho vss vss sg13_lv_nmos w=0.15u l=1u
* ---- vt_lo: 5T comparator; lo is high while out > 0.35 V; plain inverter ----
xl1 l1 os tl vss sg13_lv_nmos w=4u l=0.5u
xl2 lo v35 tl vss sg13_lv_nmos w=4u l=0.5u
xl3 l1 l1 vdd vdd sg13_lv_pmos w=2u l=1u
xl4 lo l1 vdd vdd sg13_lv_pmos w=2u l=1u
xl5 tl ib vss vss sg13_lv_nmos w=2u l=2u
xlip vt_lo lo vdd vdd sg13_lv_pmos w=0.42u l=0.13u
xlin vt_lo lo vss vss sg13_lv_nmos w=0.42u l=0.13u
* ---- hold: the switches around out ----
* holdb for the gates below: min-size inverter (static in standby)
xhbp holdb hold vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xhbn holdb hold vss vss sg13_lv_nmos w=0.3u l=0.13u
* the steering PMOS pair's well: 4u to vdd while running (~1 kohm against the pair's ~30 fF, so
* the switch edges' kick on it settles in ~0.1 ns); 0.3u to pu in hold (it carries only the well's
* leakage, so a weak channel at pu = 0.85 V is enough)
xwv wu hold vdd vdd sg13_lv_pmos w=4u l=0.13u
xwp wu hold pu vss sg13_lv_nmos w=0.3u l=0.13u
* os to out: 0.3u transmission gate (its own leakage into out in hold is the smallest that still
* follows out in ~10 ns); the PMOS's well on os, so its out-side junction sees ~0 V in hold
xion out holdb os vss sg13_lv_nmos w=0.3u l=0.13u
xiop out hold os os sg13_lv_pmos w=0.3u l=0.13u
* os to dum in hold: 0.5u (carries the sensing gates' own tunnelling, < 1 nA)
xios os hold dum vss sg13_lv_nmos w=0.5u l=0.13u
* follower P's tail gate to vdd in hold: its 32 units otherwise leak ~1.2 uA into dum (ff, 85 C),
* more than the hold buffer can take; Icp and the buffer restart as before (released from hold, Icp
* is 99 % back within ~200 ns either way)
xpbh pbt holdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* ---- hold buffer: two 5T unity-gain amplifiers from out to dum, on only while hold = 1 (their
* tails are long devices on hold / holdb, so they need no bias block). They take the pump's own
* leakage into dum, pu and pn (up to ~1 uA at ff, 85 C, mostly the off sink) and hold those nodes
* within ~25 mV of out over 0.30-0.85 V. Input pairs 0.5u/0.5u: the input gate on out tunnels < 1 pA
* (ff, 85 C), and 0.25 um2 keeps the random offset ~10 mV. The pump in standby draws 1.8 / 2.5 / 4.8 uA
* at ss / tt / ff, most of it these two tails (bench cp idd_sby_ua, commit 19924ff). N amplifier (out >= ~0.45 V): tail
* 0.4u/20u; PMOS mirror 2u/1u (Vsg ~0.45 V: the input device's drain as near dum's level as the
* pair's Vds allows, against the systematic offset) ----
xq1 qa out qt vss sg13_lv_nmos w=0.5u l=0.5u
xq2 dum dum qt vss sg13_lv_nmos w=0.5u l=0.5u
xq3 qa qa vdd vdd sg13_lv_pmos w=2u l=1u
xq4 dum qa vdd vdd sg13_lv_pmos w=2u l=1u
xq5 qt hold vss vss sg13_lv_nmos w=0.4u l=20u
* P amplifier (out <= ~0.65 V): pair in a well of its own on its tail node (no body effect, so it
* reaches higher); tail 0.6u/10u; NMOS mirror 1u/1u
xr1 ra out rt rt sg13_lv_pmos w=0.5u l=0.5u
xr2 dum dum rt rt sg13_lv_pmos w=0.5u l=0.5u
xr3 ra ra vss vss sg13_lv_nmos w=1u l=1u
xr4 dum ra vss vss sg13_lv_nmos w=1u l=1u
xr5 rt holdb vdd vdd sg13_lv_pmos w=0.6u l=10u
.ends cp
