* MEELO vco: complementary cross-coupled LC VCO, 4-bit binary switched cap_cmim bank, NMOS varactor
* AC-coupled to the tank through cap_cmim with its gate bias from a fixed reference (R-1).
* The coil (blocks/coil.sp: 4 nH, Q 10 at 3.8 GHz) is outside the block, across outp/outn.
* Band code: a bit high closes its switch and adds its MIM pair to the tank, so a HIGHER code means MORE
*   capacitance and a LOWER frequency (code 0 highest band, code 15 lowest); LSB step ~21-27 MHz at the
*   VCO (the step grows as f^3 toward code 0).
* Tuning: vtune up -> varactor gate-to-channel voltage (vb - vtune) down -> less inversion -> less C ->
*   frequency up (K_VCO > 0). The varactor is two slices, each AC-coupled, with gates at vba = 0.87 vdd
*   and vbb = 0.97 vdd through 10 kohm and channels on vtune, so their C-V transitions lie at vtune
*   ~ vb - Vt ~ 0.51 and ~0.63 V, either side of the 0.35-0.80 V window's middle, whatever the tank's
*   common mode; the tank's ~0.5 V peak, coupled onto the gates, spreads each transition, and their
*   sum keeps the local slope within about +-12 % across the window (R-1).
* Tank capacitance a side (tt, band 8, vtune 0.575 V, ~885 fF with the 4 nH coil): fixed MIM 436 fF,
*   bank 86 fF (0-162 fF over codes 0-15, ~10.8 fF a step), varactor branches ~26 fF (+-9 fF over
*   the window), div2's AC-coupled clock input 40 fF, and ~297 fF of the rest (cross-coupled pairs, coil
*   ends, the bank's off switches, park switches), from the frequency with each part taken out; one
*   LSB step is ~11 fF, so the bands can be re-centred by the fixed MIM (~7 fF a side per 0.1 um of its
*   side).
* en low: the tail switch and the vb divider's foot open, so no current flows.
* park high (standby, with en low; R-9, DR-5): the PMOS header and the vb divider's head open; two
*   switches hold the tank nodes at vss; two switches part the gate-bias resistors' common nodes (vga,
*   vgb) from the decoupled references (vba, vbb), whose MIMs keep their charge for the wake (vba and
*   vbb share it through the string's middle resistor and sit near 0.9 vdd); and a copy of
*   vtune (two complementary single-stage followers, ~0.2-0.5 uA a branch from their own reference, on
*   only while park is high) drives vga and vgb, so the varactor's gate sits at its channel's level
*   (oxide <= 0.1 V) with the coupling MIMs' charge taken from the copy's supply, not from vtune. vtune
*   then feeds only the varactor's own gate charge at entry and wake, and in park the copy's two input
*   gates and the varactor's junctions; every other parked leakage ends on a rail. park low in operation:
*   the copy off (no current), vga and vgb on vba and vbb.
*   Parked at 85 C on the corner's process and supply, vtune 0.35-0.80 V (vco bench, tt / ss / ff,
*   netlist of commit f4807f1): vtune's source delivers at most 1.06 / 0.82 / 2.12 pA (budget 10 pA),
*   the gates sit within 8.6 / 8.7 / 8.4 mV of vtune (also at the corner's own temperature), and the
*   block draws 2.40 / 1.64 / 3.66 uA.
* Devices: 75 MOS (sg13_lv) + 16 cap_cmim + 9 rppd.
.subckt vco outp outn vtune band0 band1 band2 band3 park ib en vdd vss
* ---- tail: mirrors the 40 uA of ib ----
* diode: takes ib (40 uA) at Vgs ~0.5 V; L 0.5 um, as the tail, for mirror accuracy and low flicker
XD   ib   ib   vss  vss sg13_lv_nmos w=5u   l=0.5u  ng=1
* tail: 30 x the diode, 1.2 mA nominal: under the 0.61-0.70 V tank common mode it sits in triode
* (Vds ~0.1-0.15 V), so the swing is voltage-limited, >= 0.44 V peak a side at ss in every band (0.447 V
* least, tuning bench, commit 7bf00bf; the contract asks 0.4 V), and the
* current settles at ~1.1 mA (tt), ~0.9 mA (ss), ~1.4 mA (ff); 20 x gave 0.32 V a side at ss in the
* lowest band
XT   tail ib   ten  vss sg13_lv_nmos w=150u l=0.5u  ng=10
* enable: ~11 ohm at Vgs = vdd, ~12 mV at 1.1 mA; en low opens the only path from the tank to vss
XE   ten  en   vss  vss sg13_lv_nmos w=60u  l=0.13u ng=6
* ---- cross-coupled pairs ----
* NMOS pair: 24 um, so that at 0.55 mA a side Vgs stays low and the tail node keeps ~0.1 V of
* headroom; gm ~10 mS each; with the PMOS pair the negative conductance ~8 mS is ~7 x the tank
* loss 1/Rp (Rp ~0.85 kohm differential), for start-up at ss in the lowest band
XN1  outp outn tail vss sg13_lv_nmos w=24u  l=0.13u ng=8
XN2  outn outp tail vss sg13_lv_nmos w=24u  l=0.13u ng=8
* PMOS pair: 2 x the NMOS width: centres the tank's common mode at ~0.61 V (ss) to 0.70 V (ff), so
* the swing clips about equally at the tail and at the header
XP1  outp outn ptop vdd sg13_lv_pmos w=48u  l=0.13u ng=20
XP2  outn outp ptop vdd sg13_lv_pmos w=48u  l=0.13u ng=20
* park header: ~7.5 ohm, ~8 mV at 1.1 mA (a 60 um header's 20 mV lowered the tank top and cut the
* swing); park high opens it so the parked tank draws nothing from vdd
XH   ptop park vdd  vdd sg13_lv_pmos w=200u l=0.13u ng=40
* tank park switches: hold the idle tank at vss, so the header's off current and div2's gate-bias step
* end on a rail and nothing reaches vtune; ~1 kohm discharges the tank in ~1 ns at entry; off in
* operation (gate and source at 0 V); 1 um adds ~1 fF a side
XK1  outp park vss  vss sg13_lv_nmos w=1u   l=0.13u ng=1
XK2  outn park vss  vss sg13_lv_nmos w=1u   l=0.13u ng=1
* ---- varactor: AC-coupled; gates (gap, gan; gbp, gbn) biased from vba, vbb; channel (source/drain) on
*      vtune; bulk vss ----
* Two slices at staggered gate biases (4:1 in size): each slice's C-V transition lies at vtune ~ vb - Vt,
*   slice A's at ~0.51 V, slice B's at ~0.63 V (tt), so their sum lifts the local slope at the window's
*   low end, where one slice's inversion side falls steeply: over 0.35-0.80 V the local K spans
*   1.26 / 1.31 / 1.31:1 (tt / ss / ff, band 10), where one slice at 0.92 vdd spans 1.32 / 1.28 / 1.44:1
* coupling MIM: ~5 x each slice's largest C, so ~85 % of the tank's swing reaches its gate and the series
*   MIM keeps ~75 % of its C change; A 11 um square (~185 fF), B 5.5 um square (~46 fF)
XCAP outp gap  cap_cmim w=11u   l=11u
XCAN outn gan  cap_cmim w=11u   l=11u
XCBP outp gbp  cap_cmim w=5.5u  l=5.5u
XCBN outn gbn  cap_cmim w=5.5u  l=5.5u
* varactors: 3.9 um x 0.5 um in all a side (~31 fF at full inversion), split 3.1 um (A) and 0.8 um
*   (B): the swept C change over the window (~18 fF a side through the coupling MIM) is ~1.35
*   LSB steps of a bank whose off switch nodes sat at vdd (more with them at vdd/2: overlap 55.4 / 46.7
*   / 75.1 % at tt / ss / ff, tuning bench, commit 99f27e3), over the 30 % overlap that DR-3 asks at every
*   corner; the local K 64-111 MHz/V at the VCO over all bands, vtunes and corners (60-120 budget); L 0.5 um
*   keeps the overlap capacitance (a fixed C) small against the channel's
XVA1 vtune gap vtune vss sg13_lv_nmos w=3.1u l=0.5u ng=8 rfmode=1
XVA2 vtune gan vtune vss sg13_lv_nmos w=3.1u l=0.5u ng=8 rfmode=1
XVB1 vtune gbp vtune vss sg13_lv_nmos w=0.8u l=0.5u ng=2 rfmode=1
XVB2 vtune gbn vtune vss sg13_lv_nmos w=0.8u l=0.5u ng=2 rfmode=1
* gate bias resistors: rppd 0.5 x 20 um, ~10 kohm: far above the ~0.5 kohm of the coupling MIM and
*   varactor at 3.8 GHz (they take ~5 % of the tank's Q), low enough that their noise on the gates
*   stays ~-130 dBc/Hz at 1.728 MHz (VCO, estimate through K_VCO) and that the gates' bias, shifted by
*   the start of oscillation, settles in ~3 ns (20 kohm: ~6 ns, beyond the tuning bench's skip)
XRAP gap  vga  vss  rppd w=0.5u l=20u
XRAN gan  vga  vss  rppd w=0.5u l=20u
XRBP gbp  vgb  vss  rppd w=0.5u l=20u
XRBN gbn  vgb  vss  rppd w=0.5u l=20u
* vba ~0.87 x vdd and vbb ~0.97 x vdd from one string of like rppd (head 0.5 x 1.4 um, middle 0.5 x
*   7.3 um, foot 0.5 x 67 um; ~28 uA), Thevenin ~3 kohm at vba, whose noise through K_VCO stays ~-131
*   dBc/Hz at 1.728 MHz (VCO, estimate); the ratios hold over process and temperature, and the
*   varactor's Vt shifts (ss +, hot -; ff -, cold +) largely cancel, so both transitions stay inside
*   the window at every corner
XRBT vbt  vbb  vss  rppd w=0.5u l=1.4u
XRBM vbb  vba  vss  rppd w=0.5u l=7.3u
XRBB vba  vbf  vss  rppd w=0.5u l=67u
* divider head and foot: opened by park and by en, so standby draws nothing; the head 4 um (~0.3 kohm),
*   the foot 2 um (~0.3 kohm, 1 % of the foot); in park their off currents and the isolation switches'
*   set where vba and vbb drift, with no path to vtune
XBT  vbt  park vdd  vdd sg13_lv_pmos w=4u   l=0.13u ng=1
XBF  vbf  en   vss  vss sg13_lv_nmos w=2u   l=0.13u ng=1
* isolation switches: vga, vgb (the gate resistors' common nodes) on vba, vbb in operation; park opens
*   them, so vba, vbb and their decoupling keep their charge (the wake does not recharge 0.6 pF from
*   vtune's level) and none of it goes to the gates or vtune. In series with the two 10 kohm resistors (5 kohm), not with the decoupling,
*   so the decoupling's ~35 ohm at 2 f_VCO stays as it was; PMOS (Vsg ~1 V at vba): A 8 um ~0.4 kohm at
*   ss, 85 C, whose noise adds ~13 % to the divider's 3 kohm at vga; B 2 um ~1.7 kohm (slice B's share
*   of K is a fifth). Off in park: gate at vdd, both sides below it
XSA  vga  park vba  vdd sg13_lv_pmos w=8u   l=0.13u ng=2
XSB  vgb  park vbb  vdd sg13_lv_pmos w=2u   l=0.13u ng=1
* vb decoupling: ~35 ohm at 2 f_VCO for the gates' common-mode current, each tap in proportion to its
*   slice (A 18 um square ~0.5 pF, B 9 um square ~0.12 pF); tau ~2 ns against the 0.5 us wake
XCBA vba  vss  cap_cmim w=18u l=18u
XCBB vbb  vss  cap_cmim w=9u  l=9u
* ---- copy of vtune for park: drives vga and vgb to vtune while park is high ----
* Why a copy: with vga, vgb switched to vtune itself, the coupling MIMs' charge as the tank falls to
*   vss, C_mim x (vtune - (vb - Vcm)) (370 fF on A, 92 fF on B), would come from vtune: ~180 fC at 0.80 V
*   (~6 ppm, over the 5 ppm of an entry). From the copy, vtune gives only the varactors' gate charge.
* parkb: a minimal inverter (no static current)
XIP  parkb park vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1
XIN  parkb park vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* reference: a long PMOS with its gate on parkb (on only in park) into an NMOS diode, ~0.35 / 0.49 /
*   0.64 uA at 85 C (ss / tt / ff process and supply), 0.95 uA at ff, -40 C; no bias block in standby.
*   With park low, parkb turns it off and XRN holds nb at vss, so every copy branch is off
XRP  nb   parkb vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
XRD  nb   nb   vss  vss sg13_lv_nmos w=1u   l=2u  ng=1
XRN  nb   parkb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* PMOS tail reference: an NMOS copy of nb (1:1) into a PMOS diode; XRU holds pb at vdd with park low
XRM  pb   nb   vss  vss sg13_lv_nmos w=1u   l=2u  ng=1
XRPD pb   pb   vdd  vdd sg13_lv_pmos w=2u   l=2u  ng=1
XRU  pb   park vdd  vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
* follower N (works from vtune ~0.45 V up): NMOS pair 1u/0.5u, weak inversion at ~0.2-0.5 uA a side
*   (Vgs ~0.2-0.3 V); the input gate is kept at 0.5 um2 for its tunnelling into vtune (<= 0.6 pA at
*   85 C, ff), at a mismatch offset of ~8 mV (1 sigma, from the kit's mismatch coefficients) against
*   the oxide's 100 mV; PMOS mirror 2u/1u (Vsd >= 0.3 V at vc = 0.80 V, vdd 1.14 V); tail 1u/2u, 1:1 of nb
XFN1 fna  vtune fnt vss sg13_lv_nmos w=1u   l=0.5u ng=1
XFN2 vc   vc   fnt  vss sg13_lv_nmos w=1u   l=0.5u ng=1
XFN3 fna  fna  vdd  vdd sg13_lv_pmos w=2u   l=1u  ng=1
XFN4 vc   fna  vdd  vdd sg13_lv_pmos w=2u   l=1u  ng=1
XFN5 fnt  nb   vss  vss sg13_lv_nmos w=1u   l=2u  ng=1
* follower P (works up to vtune ~0.6 V at ss): PMOS pair 2u/0.5u (Vsg ~0.35 V); its input gate, 1 um2,
*   tunnels <= 1.9 pA into vtune at 85 C (ff, vtune 0.35 V); NMOS mirror 1u/1u; tail 2u/2u, 1:1 of pb.
*   At either end of the window one follower starves and the other holds vc within ~9 mV of vtune
XFP1 fpa  vtune fpt vdd sg13_lv_pmos w=2u   l=0.5u ng=1
XFP2 vc   vc   fpt  vdd sg13_lv_pmos w=2u   l=0.5u ng=1
XFP3 fpa  fpa  vss  vss sg13_lv_nmos w=1u   l=1u  ng=1
XFP4 vc   fpa  vss  vss sg13_lv_nmos w=1u   l=1u  ng=1
XFP5 fpt  pb   vdd  vdd sg13_lv_pmos w=2u   l=2u  ng=1
* copy to vga, vgb: transmission gates (an NMOS alone barely conducts at 0.80 V with vdd 1.14 V, a PMOS
*   alone at 0.35 V); they carry only the gates' charge at entry, no DC; open with park low (the NMOS's
*   gate at vss, the PMOS's at vdd, both sides between them); 0.5 um, ~1 fF on vga
XTAN vga  park vc   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XTAP vga  parkb vc  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XTBN vgb  park vc   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XTBP vgb  parkb vc  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* ---- fixed MIM across the tank: 12 um square, ~218 fF differential (~0.44 pF a side) ----
* centres the bands with the 4 nH coil: LO 1.80-2.00 GHz at tt, so that 1.87-1.94 GHz holds at ss and
* ff with ~1.8 % left at each end for div2's redesigned load; MIM share of the tank ~58 % with the bank
* and the coupling MIM, so the bands move ~-1.9 % (ss) and ~+1.6 % (ff) with the corners (DR-3)
XCF  outp outn cap_cmim w=12u l=12u
* ---- 4-bit binary bank: per bit a MIM from each tank node to a switch node, an NMOS switch between
* the two switch nodes (its on-resistance shared by both sides: Q ~30 at 3.8 GHz), a 0.3 um pull-down
* that gives the switch nodes a DC level when on (else gate leakage floats them up and the switch opens),
* and, when off, a weak transmission gate on each switch node to the bank's level vbk = vdd/2: a
* floating off node charges through its junction under the tank swing (rectified), and the bank's
* capacitance, with it the LO, drifts for microseconds at a fixed vtune. Off, a node carries ~0.87 of
* the tank's swing (~0.53 V peak at ff, band 0) about its level: at vdd/2 it spans 0.149-1.198 V at ff
* and 0.175-1.038 V at ss (oxide bench, band 0, commit 82cad40), under the lv oxide's 1.6 V against
* the 0 V gates of the switch, the pull-down and the PMOS, and inside the rails, so the switch's
* junctions (to vss) and the PMOS's (to its well at vdd) stay reverse-biased and the switch (gate 0 V)
* stays off through the whole swing.
* A transmission gate, because a lone PMOS to vbk (gate 0 V) conducts hard only above vbk and the
* node's mean sags toward its trough; its NMOS (gate at the bit's complement) conducts hard below vbk,
* so the pair holds the node's mean within ~0.05 V of vbk. NMOS 0.15/0.5 um, PMOS 0.3/0.5 um (the
* PMOS twice as wide for its mobility): weak, so the top band's swing falls ~1 % (tuning bench at tt,
* amp_max_mv 559.4 on commit 9eae77b, 553.2 mV on 82cad40); off (bit on) both gates are reversed and
* the pull-down holds the node.
* LSB: 2.9 um square MIM ~13 fF a side in series with the switch; off, the switch's ~2 fF of junction
* leaves ~1.8 fF, so a step is ~11 fF a side, ~24 MHz at the VCO; each bit doubles MIM area and W.
XC0P outp a0   cap_cmim w=2.9u l=2.9u
XC0N outn b0   cap_cmim w=2.9u l=2.9u
XS0  a0   band0 b0  vss sg13_lv_nmos w=3.2u  l=0.13u ng=2
XR0  a0   band0 vss vss sg13_lv_nmos w=0.3u  l=0.13u
XUA0 a0   band0 vbk vdd sg13_lv_pmos w=0.3u  l=0.5u
XUB0 b0   band0 vbk vdd sg13_lv_pmos w=0.3u  l=0.5u
XLA0 a0   bn0   vbk vss sg13_lv_nmos w=0.15u l=0.5u
XLB0 b0   bn0   vbk vss sg13_lv_nmos w=0.15u l=0.5u
XC1P outp a1   cap_cmim w=4.1u l=4.1u
XC1N outn b1   cap_cmim w=4.1u l=4.1u
XS1  a1   band1 b1  vss sg13_lv_nmos w=6.4u  l=0.13u ng=4
XR1  a1   band1 vss vss sg13_lv_nmos w=0.3u  l=0.13u
XUA1 a1   band1 vbk vdd sg13_lv_pmos w=0.3u  l=0.5u
XUB1 b1   band1 vbk vdd sg13_lv_pmos w=0.3u  l=0.5u
XLA1 a1   bn1   vbk vss sg13_lv_nmos w=0.15u l=0.5u
XLB1 b1   bn1   vbk vss sg13_lv_nmos w=0.15u l=0.5u
XC2P outp a2   cap_cmim w=5.8u l=5.8u
XC2N outn b2   cap_cmim w=5.8u l=5.8u
XS2  a2   band2 b2  vss sg13_lv_nmos w=12.8u l=0.13u ng=8
XR2  a2   band2 vss vss sg13_lv_nmos w=0.3u  l=0.13u
XUA2 a2   band2 vbk vdd sg13_lv_pmos w=0.3u  l=0.5u
XUB2 b2   band2 vbk vdd sg13_lv_pmos w=0.3u  l=0.5u
XLA2 a2   bn2   vbk vss sg13_lv_nmos w=0.15u l=0.5u
XLB2 b2   bn2   vbk vss sg13_lv_nmos w=0.15u l=0.5u
XC3P outp a3   cap_cmim w=8.2u l=8.2u
XC3N outn b3   cap_cmim w=8.2u l=8.2u
XS3  a3   band3 b3  vss sg13_lv_nmos w=25.6u l=0.13u ng=16
XR3  a3   band3 vss vss sg13_lv_nmos w=0.3u  l=0.13u
XUA3 a3   band3 vbk vdd sg13_lv_pmos w=0.3u  l=0.5u
XUB3 b3   band3 vbk vdd sg13_lv_pmos w=0.3u  l=0.5u
XLA3 a3   bn3   vbk vss sg13_lv_nmos w=0.15u l=0.5u
XLB3 b3   bn3   vbk vss sg13_lv_nmos w=0.15u l=0.5u
* the bits' complements for the gates' NMOS: minimum inverters, each drives two 0.15 um gates
XIP0 bn0  band0 vdd vdd sg13_lv_pmos w=0.3u  l=0.13u
XIN0 bn0  band0 vss vss sg13_lv_nmos w=0.15u l=0.13u
XIP1 bn1  band1 vdd vdd sg13_lv_pmos w=0.3u  l=0.13u
XIN1 bn1  band1 vss vss sg13_lv_nmos w=0.15u l=0.13u
XIP2 bn2  band2 vdd vdd sg13_lv_pmos w=0.3u  l=0.13u
XIN2 bn2  band2 vss vss sg13_lv_nmos w=0.15u l=0.13u
XIP3 bn3  band3 vdd vdd sg13_lv_pmos w=0.3u  l=0.13u
XIN3 bn3  band3 vss vss sg13_lv_nmos w=0.15u l=0.13u
* the bank's level vbk = vdd/2 from two like rppd (0.5 x 112 um each, ~10 uA by their length), so the
*   ratio holds over process and temperature and the level tracks the supply that sets the swing's
*   centre; its 10 um square MIM (~150 fF) holds it against the gates' currents at 2 f_VCO. Head
*   opened by park, foot by en (as the vb divider): no current with en low; in standby (park high) a
*   0.3 um switch ties vbk to vss, so a wake starts the off nodes from vss (below the rating whatever
*   the swing) and no parked path ends on a floating node.
XKT  vbkt park vdd  vdd sg13_lv_pmos w=2u   l=0.13u ng=1
XRKT vbkt vbk  vss rppd w=0.5u l=112u
XRKB vbk  vbkf vss rppd w=0.5u l=112u
XKF  vbkf en   vss  vss sg13_lv_nmos w=1u   l=0.13u ng=1
XKP  vbk  park vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XCBK vbk  vss  cap_cmim w=10u l=10u
.ends vco
