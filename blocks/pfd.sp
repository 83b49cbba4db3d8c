* MEELO pfd: tristate phase-frequency detector from two kit flip-flops (sg13g2_dfrbp_1).
* Kit cells: signoff finds the sg13g2_* cells that a block instantiates and writes their subcircuits
* from $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice into the run's
* cells.spice itself; a block needs no .include (signoff drops one). A plain ngspice run includes that file.
*
* up, upb, dn, dnb: each flop's output gated by the delayed reset, so the reset overlap is set by the
* pull-down, an rppd/cap_cmim delay and two gates, not by the kit flop's reset-to-Q (263 / 369 / 191 ps
* at tt / ss / ff alone, too slow for the 150-300 ps budget at ss). The pump's out-side switch takes
* the first gate's output on both sides (upb from a NAND, dn from a NOR), its dummy-side switch the
* inverter after it: make-before-break on both sources alike, so the overlap's charge cancels.
* Reset: rb -> RESET_B of both flops falls on up.dn (or rst) and rises only after both flops have
* reset plus a delay element (below); rst = 1 (or the hold, below) holds up = dn = 0.
* win: 1 when the latest up/dn pulse was shorter than ~2 ns + the reset pulse, i.e. the cycle's phase
* error is inside +-2 ns (DR-1). Valid from 2 ns after a pulse starts until the next pulse starts:
* sample it on the falling edge of ref.
* locked (the logic's lock flag): while locked = 1, an up or dn output held longer than a timer
* (below) sets a hold latch h, which holds RESET_B low: both flops reset, up = dn = 0, and
* the pump's out-side switches open at once (R-10: a missing reference edge leaves the dn flop set,
* and the logic's lost-reference path holds the loop only ~55-80 ns later). h is cleared by rst, by
* locked = 0, and by a FALLING edge of ref that comes after h was set (the latch a notes a rising
* edge of ref while h is set; h clears once ref is low again). A falling edge re-arms the PFD midway
* between edge pairs: a clear on ref's rising edge would lose that edge at the up flop (held in
* reset) and leave dn held again at the next fdiv edge, every cycle. A reference stopped low or high
* has no falling edge, so the PFD stays held (no new held pulse each fdiv cycle) until the logic's
* rst; a single missing edge costs one held pulse, and the reference's next cycle (both of whose
* edges the held flops miss) re-arms it for the cycle after. While locked = 0, h stays clear and the
* PFD behaves as without it (acquisition keeps its long pulses).
* Devices: 2 x 34 (flops) + 14 (reset with its delay) + 16 (output gates with the overlap delay's two
* inverters) + 12 MOS, 2 rppd and 2 cap_cmim (win) + 47 MOS and 1 rppd (hold, its timer's C a MOS gate) = 162.
.subckt pfd ref fb rst locked up upb dn dnb win vdd vss
* ---- the two flip-flops, D tied high ----
x1 qu qub ref vdd rb vdd vss sg13g2_dfrbp_1
x2 qd qdb fb vdd rb vdd vss sg13g2_dfrbp_1
* ---- reset path with a reset delay: rb (RESET_B of both flops) falls as soon as both flops are set
* (or rst, or the hold), and rises only once BOTH flops have reset (qub and qdb high) and a delay element has
* passed: a C-element with a keeper, whose pull-up is gated by ud = NOT qub, dd = NOT qdb through
* slow-falling inverters. So the reset pulse never ends before the slower flop has reset (no race
* between the two flops at any corner or under mismatch).
* pull-down: the flops' Q in series (2x the cell's 0.74u each, as a series pair), rx alone
xmna1 rb qu na vss sg13_lv_nmos w=1.48u l=0.13u
xmna2 na qd vss vss sg13_lv_nmos w=1.48u l=0.13u
xmnr rb rx vss vss sg13_lv_nmos w=0.74u l=0.13u
* pull-up: rx, ud, dd in series, 1u each (rb needs no speed here: it rises after the reset);
* rx = rst OR the hold latch (below)
xmpr nr1 rx vdd vdd sg13_lv_pmos w=1u l=0.13u
xmpu nr2 ud nr1 vdd sg13_lv_pmos w=1u l=0.13u
xmpd rb dd nr2 vdd sg13_lv_pmos w=1u l=0.13u
* keeper: holds rb while only one of up, dn is high (neither network conducts); 0.3u/1u, weak
* against the 1.48u pull-down pair
xmki rbi rb vdd vdd sg13_lv_pmos w=0.42u l=0.13u
xmkin rbi rb vss vss sg13_lv_nmos w=0.42u l=0.13u
xmkp rb rbi vdd vdd sg13_lv_pmos w=0.3u l=1u
xmkn rb rbi vss vss sg13_lv_nmos w=0.3u l=1u
* delay element: ud = NOT qub (dd = NOT qdb). Rises fast (PMOS 1u) so the pull-up is off by the time
* both flops are set; falls slowly (NMOS 0.3u/1u into the pull-up gate) after the flop's Q_N has
* risen: with the pull-up stack, the reset is held >= 613 / 846 / 418 ps (tt / ss / ff, bench
* pfd) past the later flop's Q falling
xmdup ud qub vdd vdd sg13_lv_pmos w=1u l=0.13u
xmdun ud qub vss vss sg13_lv_nmos w=0.3u l=1u
xmddp dd qdb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmddn dd qdb vss vss sg13_lv_nmos w=0.3u l=1u
* ---- output gates: up = qu AND rbd, dn = qd AND rbd. The overlap at zero offset is rb's pull-down,
* the delay rb -> rbd and one gate: 210 / 275 / 164 ps at tt / ss / ff (bench pfd). The RC (rppd
* 0.5u x 10u, ~5 kohm; cap_cmim 2.2u x 2.2u, ~8 fF, + the inverter's gate) carries a part of the
* delay that spreads less over the corners than the gates do (overlap ss / ff 1.7, where the flop
* alone gives 1.9), centring it in 150-300 ps ----
xrd rb rbr vss rppd w=0.5u l=10u b=0
xcrd rbr vss cap_cmim w=2.2u l=2.2u
* two inverters 2u/1u: rbn ends dn through the NOR, rbd (one inverter later) ends up through the NAND,
* which is one stage faster than the NOR's series PMOS: both pulses end together
xiap rbn rbr vdd vdd sg13_lv_pmos w=2u l=0.13u
xian rbn rbr vss vss sg13_lv_nmos w=1u l=0.13u
xibp rbd rbn vdd vdd sg13_lv_pmos w=2u l=0.13u
xibn rbd rbn vss vss sg13_lv_nmos w=1u l=0.13u
* upb = NAND(qu, rbd): drives the up source's out-side PMOS switch (4u) and up's inverter; NMOS 1.5u in
* series (fall ~ the NOR's rise), PMOS 3u (its rise ~ the NOR's fall)
xgun1 upb qu gu1 vss sg13_lv_nmos w=1.5u l=0.13u
xgun2 gu1 rbd vss vss sg13_lv_nmos w=1.5u l=0.13u
xgup1 upb qu vdd vdd sg13_lv_pmos w=3u l=0.13u
xgup2 upb rbd vdd vdd sg13_lv_pmos w=3u l=0.13u
* up = NOT upb: the dummy-side switch, released one inverter after the out-side switch closes
xgui1 up upb vdd vdd sg13_lv_pmos w=2u l=0.13u
xgui2 up upb vss vss sg13_lv_nmos w=1u l=0.13u
* dn = NOR(qdb, rbn): drives the sink's out-side NMOS switch (2u) and dnb's inverter; PMOS 5u in series
* (its rise with the NAND's fall), NMOS 0.6u (its fall sized so that dn's pulse equals upb's: the
* net charge at zero offset within +-0.1 fC at every corner)
xgdp1 gd1 qdb vdd vdd sg13_lv_pmos w=5u l=0.13u
xgdp2 dn rbn gd1 vdd sg13_lv_pmos w=5u l=0.13u
xgdn1 dn qdb vss vss sg13_lv_nmos w=0.6u l=0.13u
xgdn2 dn rbn vss vss sg13_lv_nmos w=0.6u l=0.13u
* dnb = NOT dn: the dummy-side switch, as on the up side
xgdi1 dnb dn vdd vdd sg13_lv_pmos w=2u l=0.13u
xgdi2 dnb dn vss vss sg13_lv_nmos w=1u l=0.13u
* ---- win: pulse-width discriminator, timed by an RC (rppd, cap_cmim: +-10 % each at the corners,
* where a MOS current would move the window by more than 50 %) ----
* c: precharged high through two series PMOS while up = dn = 0 (0.3u: c takes ~1 ns to recharge, so t
* stays high well after s is closed at the pulse's end). During a pulse, c discharges through R
* and a switch on up or dn (the switches' edges land on m, not on c); t flips when c crosses
* mid-rail, ~0.8 RC after the pulse starts. R ~40 kohm (rppd w 0.5u, 4 legs of 20 um), C = 50 fF:
* window edge at a phase error between 2.0 and 2.2 ns at tt, between 2.5 and 3.0 ns at ss/85 C
* (plain ngspice, offsets +-1.8, 2.0, 2.2, 2.5, 3 ns; both signs alike).
xmwp1 c up cw vdd sg13_lv_pmos w=0.3u l=0.13u
xmwp2 cw dn vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xrw c m vss rppd w=0.5u l=20u b=3
xcw c vss cap_cmim w=5.77u l=5.77u
xmws1 m up vss vss sg13_lv_nmos w=0.42u l=0.13u
xmws2 m dn vss vss sg13_lv_nmos w=0.42u l=0.13u
* t = NOT c: 1 once the pulse is longer than the window
xmtp t c vdd vdd sg13_lv_pmos w=0.42u l=0.13u
xmtn t c vss vss sg13_lv_nmos w=0.42u l=0.13u
* transmission gates pass t into the storage node s while up or dn is high (full levels at ss too);
* upb opens before up, dn before dnb (one inverter), both long before c recovers
xmsp1 s upb t vdd sg13_lv_pmos w=0.42u l=0.13u
xmsn1 s up t vss sg13_lv_nmos w=0.42u l=0.13u
xmsp2 s dnb t vdd sg13_lv_pmos w=0.42u l=0.13u
xmsn2 s dn t vss sg13_lv_nmos w=0.42u l=0.13u
* win = NOT s (s holds the last pulse's verdict between pulses)
xmop win s vdd vdd sg13_lv_pmos w=0.42u l=0.13u
xmon win s vss vss sg13_lv_nmos w=0.42u l=0.13u
* ---- missing-edge hold (R-10), gated by locked ----
* timer: tc precharged high through two series PMOS while up = dn = 0 (0.3u, as win's: recharged long
* before the next pulse), discharged through RH and a switch on up or dn during a pulse; tf = NOT tc
* (PMOS 1u against NMOS 0.42u: it trips near mid-rail) rises once a pulse has lasted ~0.75 RH CH.
* RH ~58 kohm (rppd w 0.5u, 6 legs of 18.5 um: +-10 % at the corners, +1 % at 85 C). CH is the gate of
* an NMOS 2u x 2.2u (~55 fF in inversion over 0.6-1.2 V), not a cap_cmim: the oxide is thicker at ss and
* thinner at ff, so CH falls where RH rises, while a cap_cmim moves +-10 % with RH and spreads the
* timer ~1.5x from ff to ss. Sized so that the shortest pulse the hold ends (ff) stays well above 2.5 ns
* and the longest (ss) ends within ~4 ns: each ns of a held dn drains ~40 fC at code 15 (R-10's
* return budget, < 5 ppm, is ~150 fC). Bench pfd_lost, commit d84d12b, ff / tt / ss: the held dn ends
* after 2.92 / 3.31 / 3.83 ns (3.11 / 3.58 / 4.21 ns from its fb edge), 127.5 / 129.6 / 137.4 fC, 4.25 /
* 4.32 / 4.58 ppm. The latch sets ~0.35-0.7 ns before the held pulse ends: at ff from ~2.6 ns of
* pulse (bench pfd, ff, commit feb9a50: not at 2.41 ns, at 2.66 ns, where the normal reset still ends
* the pulse and its charge is unchanged), so pulses of ~2.5 ns pass with ~0.1 ns to spare at ff
* (signoff/pending pfd-hold-margin). The switches load up and dn with 0.72u of gate each, as win does.
xmhp1 tc up tcw vdd sg13_lv_pmos w=0.3u l=0.13u
xmhp2 tcw dn vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xrh tc th vss rppd w=0.5u l=18.5u b=5
xch vss tc vss vss sg13_lv_nmos w=2u l=2.2u
xmhs1 th up vss vss sg13_lv_nmos w=0.42u l=0.13u
xmhs2 th dn vss vss sg13_lv_nmos w=0.42u l=0.13u
xmtfp tf tc vdd vdd sg13_lv_pmos w=1u l=0.13u
xmtfn tf tc vss vss sg13_lv_nmos w=0.42u l=0.13u
* refb = NOT ref, refd = NOT refb for the re-arm latch; ref sees one small gate, and fb the same
* gate as a dummy (fbd, no load), so both flops' clock edges keep their timing alike
xrbp refb ref vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xrbn refb ref vss vss sg13_lv_nmos w=0.3u l=0.13u
xfdp fbd fb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xfdn fbd fb vss vss sg13_lv_nmos w=0.3u l=0.13u
xrdp refd refb vdd vdd sg13_lv_pmos w=0.42u l=0.13u
xrdn refd refb vss vss sg13_lv_nmos w=0.42u l=0.13u
* rstb = NOT rst; clr = NAND(rstb, locked) = rst OR NOT locked: clears the hold
xsbp rstb rst vdd vdd sg13_lv_pmos w=0.42u l=0.13u
xsbn rstb rst vss vss sg13_lv_nmos w=0.42u l=0.13u
xclp1 clr rstb vdd vdd sg13_lv_pmos w=0.42u l=0.13u
xclp2 clr locked vdd vdd sg13_lv_pmos w=0.42u l=0.13u
xcln1 clr rstb cl1 vss sg13_lv_nmos w=0.84u l=0.13u
xcln2 cl1 locked vss vss sg13_lv_nmos w=0.84u l=0.13u
* hold latch, a NOR pair: hn = NOT(locked.tf + h) sets it (the set path's NMOS 1u, fast: the hold's
* delay is the timer's plus three gates); h = NOT(hn + clr + a.refb) clears it
xhnn1 hn locked hn1 vss sg13_lv_nmos w=1u l=0.13u
xhnn2 hn1 tf vss vss sg13_lv_nmos w=1u l=0.13u
xhnn3 hn h vss vss sg13_lv_nmos w=0.42u l=0.13u
xhnp1 hn2 h vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xhnp2 hn locked hn2 vdd sg13_lv_pmos w=0.84u l=0.13u
xhnp3 hn tf hn2 vdd sg13_lv_pmos w=0.84u l=0.13u
xhn1 h hn vss vss sg13_lv_nmos w=0.42u l=0.13u
xhn2 h clr vss vss sg13_lv_nmos w=0.42u l=0.13u
xhn3 h a h3 vss sg13_lv_nmos w=0.42u l=0.13u
xhn4 h3 refb vss vss sg13_lv_nmos w=0.42u l=0.13u
xhp1 hp1 hn vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xhp2 hp2 clr hp1 vdd sg13_lv_pmos w=0.84u l=0.13u
xhp3 h a hp2 vdd sg13_lv_pmos w=0.84u l=0.13u
xhp4 h refb hp2 vdd sg13_lv_pmos w=0.84u l=0.13u
* re-arm latch: an = NOT(h.refd + a) sets a on ref high while h = 1; a = NOR(an, hn) clears it once
* h has cleared (hn high), so the clear a.refb lasts until the hold latch has flipped
xann1 an h an1 vss sg13_lv_nmos w=0.42u l=0.13u
xann2 an1 refd vss vss sg13_lv_nmos w=0.42u l=0.13u
xann3 an a vss vss sg13_lv_nmos w=0.42u l=0.13u
xanp1 an2 a vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xanp2 an h an2 vdd sg13_lv_pmos w=0.84u l=0.13u
xanp3 an refd an2 vdd sg13_lv_pmos w=0.84u l=0.13u
xan1 a an vss vss sg13_lv_nmos w=0.42u l=0.13u
xan2 a hn vss vss sg13_lv_nmos w=0.42u l=0.13u
xap1 ap1 an vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xap2 a hn ap1 vdd sg13_lv_pmos w=0.84u l=0.13u
* rx = NAND(hn, rstb) = rst OR h: into the reset's pull-down and pull-up (above); its PMOS 1u on hn
* (the hold's edge), NMOS 0.84u in series
xrxp1 rx hn vdd vdd sg13_lv_pmos w=1u l=0.13u
xrxp2 rx rstb vdd vdd sg13_lv_pmos w=0.42u l=0.13u
xrxn1 rx hn rx1 vss sg13_lv_nmos w=0.84u l=0.13u
xrxn2 rx1 rstb vss vss sg13_lv_nmos w=0.84u l=0.13u
.ends pfd
