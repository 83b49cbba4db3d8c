* MEELO vco: complementary cross-coupled LC VCO, 4-bit binary switched cap_cmim bank, NMOS varactor
* AC-coupled to the tank through cap_cmim with its gate bias from a fixed reference (R-1).
* The coil (blocks/coil.sp: 4 nH, Q 10 at 3.8 GHz) is outside the block, across outp/outn.
* Band code: a bit high closes its switch and adds its MIM pair to the tank, so a HIGHER code means MORE
*   capacitance and a LOWER frequency (code 0 highest band, code 15 lowest); LSB step ~21-27 MHz at the
*   VCO (the step grows as f^3 toward code 0).
* Tuning: vtune up -> varactor gate-to-channel voltage (vb - vtune) down -> less inversion -> less C ->
*   frequency up (K_VCO > 0). The varactor's gate sits at vb = 0.92 vdd through 10 kohm, its channel
*   on vtune, so its C-V transition lies at vtune ~ vb - Vt ~ 0.57 V, in the middle of the 0.35-0.80 V
*   window, whatever the tank's common mode; the tank's ~0.5 V peak, coupled onto the gate, spreads
*   the transition over the whole window, so the local slope varies about +-12 % across it.
* Tank capacitance a side (tt, band 8, vtune 0.575 V, ~885 fF with the 4 nH coil): fixed MIM 436 fF,
*   bank 86 fF (0-162 fF over codes 0-15, ~10.8 fF a step), varactor branch 26 fF (+-9 fF over the
*   window), div2's AC-coupled clock input 40 fF, and ~297 fF of the rest (cross-coupled pairs, coil
*   ends, the bank's off switches, park switches), from the frequency with each part taken out; one
*   LSB step is ~11 fF, so the bands can be re-centred by the fixed MIM (~7 fF a side per 0.1 um of its
*   side).
* en low: the tail switch and the vb divider's foot open, so no current flows.
* park high (standby, with en low): the PMOS header and the vb divider's head open, and three small
*   switches tie both tank nodes and vb to vtune, so the varactor's gate (through its bias resistors)
*   and its channel sit at the same voltage (oxide at ~0 V, DR-5); park low in operation.
* Devices: 31 MOS (sg13_lv) + 12 cap_cmim + 4 rppd.
.subckt vco outp outn vtune band0 band1 band2 band3 park ib en vdd vss
* ---- tail: mirrors the 40 uA of ib ----
* diode: takes ib (40 uA) at Vgs ~0.5 V; L 0.5 um, as the tail, for mirror accuracy and low flicker
XD   ib   ib   vss  vss sg13_lv_nmos w=5u   l=0.5u  ng=1
* tail: 30 x the diode, 1.2 mA nominal: under the 0.61-0.70 V tank common mode it sits in triode
* (Vds ~0.1-0.15 V), so the swing is voltage-limited, >= 0.46 V peak a side at ss in every band, and the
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
* park switches: only hold the idle tank at vtune against leakage; off in operation (gate 0 V, both
* sides >= 0.27 V); 1 um adds ~1 fF a side
XK1  outp park vtune vss sg13_lv_nmos w=1u   l=0.13u ng=1
XK2  outn park vtune vss sg13_lv_nmos w=1u   l=0.13u ng=1
* ---- varactor: AC-coupled; gate (gp, gn) biased from vb, channel (source/drain) on vtune, bulk vss ----
* coupling MIM: 13 um square, ~256 fF, ~5 x the varactor's largest C, so ~85 % of the tank's swing
* reaches the gate and the series MIM keeps ~75 % of the varactor's C change
XCCP outp gp   cap_cmim w=13u l=13u
XCCN outn gn   cap_cmim w=13u l=13u
* varactor: 4.4 um x 0.5 um (2.2 um2, ~35 fF at full inversion a side): its swept C change over the
*   window (~18 fF a side through the coupling MIM) is ~1.35 LSB steps with the off switch nodes held
*   at vdd (overlap 35 % at tt, 34 % at ss with cap wcs, 51 % at ff; tuning bench), over the 30 % that
*   DR-3 asks at every corner; the local K is then ~64-105 MHz/V at the VCO over all bands and corners
*   (60-120 budget); L 0.5 um keeps the overlap
*   capacitance (a fixed C) small against the channel's
XV1  vtune gp  vtune vss sg13_lv_nmos w=4.4u l=0.5u ng=8 rfmode=1
XV2  vtune gn  vtune vss sg13_lv_nmos w=4.4u l=0.5u ng=8 rfmode=1
* gate bias resistors: rppd 0.5 x 20 um, ~10 kohm: far above the ~0.5 kohm of the coupling MIM and
*   varactor at 3.8 GHz (they take ~5 % of the tank's Q), low enough that their noise on the gates
*   stays ~-130 dBc/Hz at 1.728 MHz (VCO, estimate through K_VCO) and that the gates' bias, shifted by
*   the start of oscillation, settles in ~3 ns (20 kohm: ~6 ns, beyond the tuning bench's skip)
XRP  gp   vb   vss  rppd w=0.5u l=20u
XRN  gn   vb   vss  rppd w=0.5u l=20u
* vb: 0.92 x vdd from a ratio of like rppd (head 0.5 x 5 um ~2.8 kohm, foot 0.5 x 72 um ~37 kohm;
*   ~28 uA), Thevenin ~3 kohm, whose noise through K_VCO stays ~-131 dBc/Hz at 1.728 MHz (VCO,
*   estimate); the ratio holds over process and temperature, and the varactor's Vt shifts (ss +, hot -;
*   ff -, cold +) largely cancel, so the transition stays inside the window at every corner
XRBT vbt  vb   vss  rppd w=0.5u l=5u
XRBB vb   vbf  vss  rppd w=0.5u l=72u
* divider head and foot: opened by park and by en, so standby draws nothing; the head 4 um (~0.3 kohm,
*   a tenth of the head resistor; at L 0.5 um its ~5 kohm pulled vb down to 0.82 vdd), the foot 2 um
*   (~0.3 kohm, 1 % of the foot); the head's off leakage reaches vtune through the vb park switch
*   (~0.1 nA at ss, against the tank header's ~4.6 nA)
XBT  vbt  park vdd  vdd sg13_lv_pmos w=4u   l=0.13u ng=1
XBF  vbf  en   vss  vss sg13_lv_nmos w=2u   l=0.13u ng=1
* vb park switch: ties vb, and through the bias resistors the varactor gates, to vtune in standby
XKB  vb   park vtune vss sg13_lv_nmos w=1u   l=0.13u ng=1
* vb decoupling: 20 um square, ~0.6 pF, ~35 ohm at 2 f_VCO for the gates' common-mode current; tau
*   ~2.3 ns against the 0.5 us wake
XCB  vb   vss  cap_cmim w=20u l=20u
* ---- fixed MIM across the tank: 12 um square, ~218 fF differential (~0.44 pF a side) ----
* centres the bands with the 4 nH coil: LO 1.80-2.00 GHz at tt, so that 1.87-1.94 GHz holds at ss and
* ff with ~1.8 % left at each end for div2's redesigned load; MIM share of the tank ~58 % with the bank
* and the coupling MIM, so the bands move ~-1.9 % (ss) and ~+1.6 % (ff) with the corners (DR-3)
XCF  outp outn cap_cmim w=12u l=12u
* ---- 4-bit binary bank: per bit a MIM from each tank node to a switch node, an NMOS switch between
* the two switch nodes (its on-resistance shared by both sides: Q ~30 at 3.8 GHz), a 0.3 um pull-down
* that gives the switch nodes a DC level when on (else gate leakage floats them up and the switch opens),
* and a weak PMOS pull-up on each switch node that holds it at vdd when off: a floating off node charges
* through its junction under the tank swing (rectified), and the bank's capacitance, with it the LO,
* drifts for microseconds at a fixed vtune. At vdd the switch's junctions stay reverse-biased through
* the whole swing and the switch stays off (Vgs = -vdd). Pull-up 0.15/2 um: ~200 kohm, a time constant
* of a few ns on the node; in series with the node's capacitance it loads each tank side by > 100 kohm
* a node (~1 % of the tank's loss); off (bit on) it leaks nothing against the 0.3 um pull-down.
* LSB: 2.9 um square MIM ~13 fF a side in series with the switch; off, the switch's ~2 fF of junction
* leaves ~1.8 fF, so a step is ~11 fF a side, ~24 MHz at the VCO; each bit doubles MIM area and W.
XC0P outp a0   cap_cmim w=2.9u l=2.9u
XC0N outn b0   cap_cmim w=2.9u l=2.9u
XS0  a0   band0 b0  vss sg13_lv_nmos w=3.2u  l=0.13u ng=2
XR0  a0   band0 vss vss sg13_lv_nmos w=0.3u  l=0.13u
XUA0 a0   band0 vdd vdd sg13_lv_pmos w=0.15u l=2u
XUB0 b0   band0 vdd vdd sg13_lv_pmos w=0.15u l=2u
XC1P outp a1   cap_cmim w=4.1u l=4.1u
XC1N outn b1   cap_cmim w=4.1u l=4.1u
XS1  a1   band1 b1  vss sg13_lv_nmos w=6.4u  l=0.13u ng=4
XR1  a1   band1 vss vss sg13_lv_nmos w=0.3u  l=0.13u
XUA1 a1   band1 vdd vdd sg13_lv_pmos w=0.15u l=2u
XUB1 b1   band1 vdd vdd sg13_lv_pmos w=0.15u l=2u
XC2P outp a2   cap_cmim w=5.8u l=5.8u
XC2N outn b2   cap_cmim w=5.8u l=5.8u
XS2  a2   band2 b2  vss sg13_lv_nmos w=12.8u l=0.13u ng=8
XR2  a2   band2 vss vss sg13_lv_nmos w=0.3u  l=0.13u
XUA2 a2   band2 vdd vdd sg13_lv_pmos w=0.15u l=2u
XUB2 b2   band2 vdd vdd sg13_lv_pmos w=0.15u l=2u
XC3P outp a3   cap_cmim w=8.2u l=8.2u
XC3N outn b3   cap_cmim w=8.2u l=8.2u
XS3  a3   band3 b3  vss sg13_lv_nmos w=25.6u l=0.13u ng=16
XR3  a3   band3 vss vss sg13_lv_nmos w=0.3u  l=0.13u
XUA3 a3   band3 vdd vdd sg13_lv_pmos w=0.15u l=2u
XUB3 b3   band3 vdd vdd sg13_lv_pmos w=0.15u l=2u
.ends vco
