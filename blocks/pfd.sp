* MEELO pfd: tristate phase-frequency detector from two kit flip-flops (sg13g2_dfrbp_1).
* Kit cells: signoff finds the sg13g2_* cells that a block instantiates and writes their subcircuits
* from $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice into the run's
* cells.spice itself; a block needs no .include (signoff drops one). A plain ngspice run includes that file.
*
* up, dn: flop Q; upb, dnb: flop Q_N (one inverter earlier than Q, so the CP's dummy-side switch
* is released slightly before the out-side switch closes: make-before-break on the source node).
* Reset: rb = NOT(up.dn + rst) -> RESET_B of both flops; rst = 1 holds up = dn = 0.
* win: 1 when the latest up/dn pulse was shorter than ~2 ns + the reset pulse, i.e. the cycle's phase
* error is inside +-2 ns (DR-1). Valid from 2 ns after a pulse starts until the next pulse starts:
* sample it on the falling edge of ref. Devices: 2 x 34 (flops) + 6 (reset) + 12 MOS, 1 rppd and
* 1 cap_cmim (win) = 88 (budget 90).
.subckt pfd ref fb rst up upb dn dnb win vdd vss
* ---- the two flip-flops, D tied high ----
x1 up upb ref vdd rb vdd vss sg13g2_dfrbp_1
x2 dn dnb fb vdd rb vdd vss sg13g2_dfrbp_1
* ---- reset path: rb = NOT(up.dn + rst), one AOI21 stage. The kit flop's reset-to-Q (~0.26 ns)
* plus this gate (~0.09 ns) already make the up/dn overlap ~0.35 ns, longer than the CP switches'
* turn-on, so no delay element is added (bench pfd, tt) ----
* pull-down: up, dn in series (2x the cell's 0.74u each, as a series pair), rst alone
xmna1 rb up na vss sg13_lv_nmos w=1.48u l=0.13u
xmna2 na dn vss vss sg13_lv_nmos w=1.48u l=0.13u
xmnr rb rst vss vss sg13_lv_nmos w=0.74u l=0.13u
* pull-up: up, dn in parallel, then rst in series (2x for the series stack)
xmpa1 rb up nr vdd sg13_lv_pmos w=1.12u l=0.13u
xmpa2 rb dn nr vdd sg13_lv_pmos w=1.12u l=0.13u
xmpr nr rst vdd vdd sg13_lv_pmos w=2.24u l=0.13u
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
