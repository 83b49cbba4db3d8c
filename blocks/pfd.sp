* MEELO pfd: tristate phase-frequency detector from two kit flip-flops (sg13g2_dfrbp_1).
* Kit cells: signoff finds the sg13g2_* cells that a block instantiates and writes their subcircuits
* from $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice into the run's
* cells.spice itself; a block needs no .include (signoff drops one). A plain ngspice run includes that file.
*
* up, dn: flop Q; upb, dnb: flop Q_N (one inverter earlier than Q, so the CP's dummy-side switch
* is released slightly before the out-side switch closes: make-before-break on the source node).
* Reset: rb -> RESET_B of both flops falls on up.dn (or rst) and rises only after both flops have
* reset plus a delay element (below); rst = 1 holds up = dn = 0.
* win: 1 when the latest up/dn pulse was shorter than ~2 ns + the reset pulse, i.e. the cycle's phase
* error is inside +-2 ns (DR-1). Valid from 2 ns after a pulse starts until the next pulse starts:
* sample it on the falling edge of ref. Devices: 2 x 34 (flops) + 14 (reset with its delay) + 12 MOS,
* 1 rppd and 1 cap_cmim (win) = 96 (the first cut's budget of 90, plus the reset delay's 8).
.subckt pfd ref fb rst up upb dn dnb win vdd vss
* ---- the two flip-flops, D tied high ----
x1 up upb ref vdd rb vdd vss sg13g2_dfrbp_1
x2 dn dnb fb vdd rb vdd vss sg13g2_dfrbp_1
* ---- reset path with a reset delay: rb (RESET_B of both flops) falls as soon as up and dn are
* both high (or rst), and rises only once BOTH flops have reset (upb and dnb high) and a delay element
* has passed: a C-element with a keeper, whose pull-up is gated by ud = NOT upb, dd = NOT dnb
* through slow-falling inverters. So the reset pulse never ends before the slower flop has reset
* (no race between the two flops at any corner or under mismatch), yet the overlap stays the kit
* flop's reset-to-Q plus one pull-down: no delay is added before the reset. Bench pfd: overlap at
* zero offset 324 / 452 / 237 ps (tt / ss / ff), reset held >= 281 ps past the slower flop's reset.
* pull-down: up, dn in series (2x the cell's 0.74u each, as a series pair), rst alone
xmna1 rb up na vss sg13_lv_nmos w=1.48u l=0.13u
xmna2 na dn vss vss sg13_lv_nmos w=1.48u l=0.13u
xmnr rb rst vss vss sg13_lv_nmos w=0.74u l=0.13u
* pull-up: rst, ud, dd in series, 1u each (rb needs no speed here: it rises after the reset)
xmpr nr1 rst vdd vdd sg13_lv_pmos w=1u l=0.13u
xmpu nr2 ud nr1 vdd sg13_lv_pmos w=1u l=0.13u
xmpd rb dd nr2 vdd sg13_lv_pmos w=1u l=0.13u
* keeper: holds rb while only one of up, dn is high (neither network conducts); 0.3u/1u, weak
* against the 1.48u pull-down pair
xmki rbi rb vdd vdd sg13_lv_pmos w=0.42u l=0.13u
xmkin rbi rb vss vss sg13_lv_nmos w=0.42u l=0.13u
xmkp rb rbi vdd vdd sg13_lv_pmos w=0.3u l=1u
xmkn rb rbi vss vss sg13_lv_nmos w=0.3u l=1u
* delay element: ud = NOT upb (dd = NOT dnb). Rises fast (PMOS 1u) so the pull-up is off by the time
* both outputs are high; falls slowly (NMOS 0.3u/1u into the pull-up gate) after the flop's Q_N has
* risen: with the pull-up stack, the reset is held 391 / 519 / 281 ps (tt / ss / ff) past the later
* of up and dn falling
xmdup ud upb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmdun ud upb vss vss sg13_lv_nmos w=0.3u l=1u
xmddp dd dnb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmddn dd dnb vss vss sg13_lv_nmos w=0.3u l=1u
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
* the PMOS halves (upb, dnb) open one inverter before the NMOS halves, both long before c recovers
xmsp1 s upb t vdd sg13_lv_pmos w=0.42u l=0.13u
xmsn1 s up t vss sg13_lv_nmos w=0.42u l=0.13u
xmsp2 s dnb t vdd sg13_lv_pmos w=0.42u l=0.13u
xmsn2 s dn t vss sg13_lv_nmos w=0.42u l=0.13u
* win = NOT s (s holds the last pulse's verdict between pulses)
xmop win s vdd vdd sg13_lv_pmos w=0.42u l=0.13u
xmon win s vss vss sg13_lv_nmos w=0.42u l=0.13u
.ends pfd
