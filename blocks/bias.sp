* MEELO bias: constant-gm (beta multiplier) reference for the CML and VCO currents, a Vgs/R reference
* for the pump's ib_cp, start-ups, PMOS mirror outputs, vmid divider. Ports as docs/blocks.md.
* 28 devices. Constant-gm core 2 x 5 uA, I ~ 1/(mu Cox R^2): ib_vco and ib_cml0..4 are PMOS copies of
* its 5 uA PMOS diode (the VCO and CML are sized for it).
* ib_cp: the loop gain goes with Icp x R1 (R1 the filter's rppd, w = 1 um). A copy of a current
* I = Vgs(xcn1) / R_ref, R_ref an rppd of the filter's width, gives Icp x R1 = gain_cp x Vgs x R1/R_ref:
* R1/R_ref holds over process and temperature (like rppd), so Icp x R1 follows Vgs. At xcn1's density
* Vgs rises at slow-hot (ss, 85 C) and falls at fast-cold (ff, -40 C) by about what the pump's own
* mirror gain loses and gains there (-4 % ss, +4 % ff), and it hardly depends on vdd. Bench bias:
* ib_cp x R1 +5.7 % (ss), -4.7 % (ff) over tt, so Icp x R1 at code 7 is +1.4 / +0.1 % (cp bench; the
* constant-gm copy gave +4.3 / +9.1 %); vdd 1.14 / 1.26 V at tt -0.5 / +0.5 %. It holds the corners as
* the specification pairs them (slow with hot, fast with cold), not temperature or process apart:
* ib_cp x R1 at tt -40 / 85 C +5.7 / -5.7 %, slow at -40 / 27 C +16 / +11 %, fast at 27 / 85 C
* -10 / -4.7 %.
* en low: xpu and xcpu hold pb and pr at vdd (every PMOS off), the start-up branches, R_ref's foot and
* the vmid divider are open: no static current; ib_* source nothing; vmid floats up to vdd through xrt.
.subckt bias en ib_cp ib_vco ib_cml0 ib_cml1 ib_cml2 ib_cml3 ib_cml4 vmid vdd vss
* -- core: M1 diode, M2 = 4 x M1 over R1; L = 1 um keeps lambda low so the two branches match
xm1 nb nb vss vss sg13_lv_nmos w=2u l=1u
* 4:1 sets dVgs = I.R1 (constant gm of M1 ~ 1/R1); four unit fingers match M1
xm2 pb nb rs vss sg13_lv_nmos w=8u l=1u ng=4
* R1: 32.5 um x 0.5 um rppd (~17 kOhm) gives 5 uA a branch at tt
xr1 rs vss vss rppd w=0.5u l=32.5u
* PMOS mirror: xm3 feeds M1, xm4 is the diode that every output copies (5 uA at Vsg ~0.6 V)
xm3 nb pb vdd vdd sg13_lv_pmos w=2u l=1u
xm4 pb pb vdd vdd sg13_lv_pmos w=2u l=1u
* -- start-up: with no current pb sits near vdd and nb near 0, so xsu (diode pb -> nb) conducts and
* kicks the loop; running, pb - nb ~ 0.2 V < Vt and xsu is off (long L keeps its leakage low).
xsu pb pb sm vss sg13_lv_nmos w=0.5u l=2u
* xsw opens the start-up branch when en is low (pb is then at vdd and nb at 0)
xsw sm en nb vss sg13_lv_nmos w=0.5u l=0.5u
* -- enable: en low pulls pb to vdd: core, start-up and all outputs off
xpu pb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* -- outputs: 10 uA = 2 x the 5 uA diode (two unit fingers), 40 uA = 8 x; same L as xm4
xovco ib_vco pb vdd vdd sg13_lv_pmos w=16u l=1u ng=8
xoc0 ib_cml0 pb vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xoc1 ib_cml1 pb vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xoc2 ib_cml2 pb vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xoc3 ib_cml3 pb vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xoc4 ib_cml4 pb vdd vdd sg13_lv_pmos w=4u l=1u ng=2
* -- Vgs/R reference for ib_cp: xcn1's Vgs stands across R_ref (xcn2 follows it to g), so the loop
* sets I = Vgs(xcn1) / R_ref, 5 uA a branch at tt.
* xcn1: W/L 1.2 at 5 uA (Vgs ~0.40 V, moderate to strong inversion): the density where the mobility's
* fall with heat outweighs the Vt's, so Vgs rises at slow-hot (ss, 85 C) and falls at fast-cold (ff,
* -40 C) by about what the pump's own mirror gain loses there (-4 %) and gains (+4 %): ib_cp x R1
* +5.5 / -5.5 % at ss / ff, Icp x R1 at code 7 within +-1.5 % of tt; L = 1 um for low DIBL
xcn1 a g vss vss sg13_lv_nmos w=1.2u l=1u
* xcn2: a follower in weak inversion (W/L 8, Vgs ~0.3 V), so a = Vgs1 + Vgs2 leaves xcp2 >= 0.5 V at
* 1.14 V, and its drain pr (vdd - Vsg) stays >= 0.2 V above g at ss
xcn2 pr a g vss sg13_lv_nmos w=8u l=1u
* R_ref: rppd w = 1 um like the filter's R1 (their ratio holds at every corner), 6 legs of 50.6 um
* (b = 5), ~78 kOhm: 5 uA at tt
xcr g rf vss rppd w=1u l=50.6u b=5
* R_ref's foot: opens with en low (the follower would otherwise run from a floating a); 4u/0.13u is
* ~0.2 kOhm, 0.3 % of R_ref
xcs rf en vss vss sg13_lv_nmos w=4u l=0.13u
* PMOS mirror: xcp1 diode, xcp2 feeds xcn1; 4u/1u (Vsg ~0.45-0.55 V at 5 uA) for xcn2's headroom
xcp1 pr pr vdd vdd sg13_lv_pmos w=4u l=1u
xcp2 a pr vdd vdd sg13_lv_pmos w=4u l=1u
* start-up: with no current pr sits at vdd and a low, so xcsu (diode pr -> a) conducts and kicks
* the loop; running, pr sits below a and xcsu is off (long L keeps its leakage low); 1 um wide, so
* that the wake stays ~30 ns at ff with R_ref 10 % either side (0.5 um: 0.95 us at +10 %)
xcsu pr pr sc vss sg13_lv_nmos w=1u l=2u
xcsw sc en a vss sg13_lv_nmos w=0.5u l=0.5u
* en low pulls pr to vdd: the reference and ib_cp off
xcpu pr en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* ib_cp: 10 uA = 2 x the 5 uA diode (two unit fingers of xcp1's size)
xocp ib_cp pr vdd vdd sg13_lv_pmos w=8u l=1u ng=2
* -- vmid: a ratio of like rppd resistors, 0.479 x vdd = 0.575 V at 1.2 V; the ratio holds over
* process and temperature (both legs move together), and ~5 uA keeps the Thevenin resistance ~60 kOhm
xrt vdd vmid vss rppd w=0.5u l=250u
xrb vmid vd vss rppd w=0.5u l=230u
* the switch opens the divider when en is low (Ron ~1 kOhm, 0.5 % of the bottom leg)
xdv vd en vss vss sg13_lv_nmos w=1u l=0.13u
* 0.6 pF holds vmid against gate kickback (tau ~35 ns, well inside the 0.5 us wake)
xcm vmid vss cap_cmim w=20u l=20u
.ends bias
