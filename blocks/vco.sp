* MEELO vco: complementary cross-coupled LC VCO, 4-bit binary switched cap_cmim bank, NMOS varactor.
* The coil (blocks/coil.sp: 4 nH, Q 10 at 3.8 GHz) is outside the block, across outp/outn.
* Bands (tuning bench, with div2 and bias, LO = f_VCO/2): LO 1.810-2.010 GHz at tt, 1.764-1.964 at ss,
* 1.852-2.047 at ff; least overlap in 1.87-1.94 GHz 112 % (tt), 43 % (ss), 163 % (ff) of a step;
* K_VCO (window mean) 85-103 MHz/V at tt, 55-75 at ss, 101-124 at ff. The C-V is compressive: the local
* K at vtune 0.5 V is ~1.3 x the window mean, over 0.575-0.85 V ~0.6 x (ss: the knee falls to ~0.7 V).
* Band code: a bit high closes its switch and adds its MIM pair to the tank, so a HIGHER code means MORE
*   capacitance and a LOWER frequency (code 0 highest band, code 15 lowest); LSB step ~25 MHz at the VCO.
* Tuning: vtune up -> varactor capacitance down -> frequency up (K_VCO > 0), window 0.30-0.85 V.
* Tank: ~0.87 pF a side; common mode 0.70 V, 0.45 V peak a side, 0.80 mA, 0.96 mW (vco bench, tt,
* band 8, vtune 0.575 V).
* en low: the tail switch opens, so no current flows (the tank floats up to vdd through the PMOS pair).
* park high (standby, with en low): the PMOS header opens and two small switches tie both tank nodes to
*   vtune, so the varactor's gate and its source/drain sit at the same voltage (oxide at 0 V, DR-5);
*   park low in operation. Standby leakage into vtune is still ~2.7 nA (tt) / 4.6 nA (ss, 85 C): the
*   header's subthreshold current reaches vtune through the PMOS pair and the park switches (open item).
* Devices: 20 MOS (sg13_lv) + 9 cap_cmim = 29 instances.
.subckt vco outp outn vtune band0 band1 band2 band3 park ib en vdd vss
* ---- tail: mirrors the 40 uA of ib ----
* diode: takes ib (40 uA) at Vgs ~0.5 V; L 0.5 um, as the tail, for mirror accuracy and low flicker
XD   ib   ib   vss  vss sg13_lv_nmos w=5u   l=0.5u  ng=1
* tail: 20 x the diode, 0.8 mA nominal; sits near the triode edge (Vds ~0.15-0.2 V) under the 0.7 V
* tank common mode, so the swing is partly voltage-limited (measured ~0.8 mA at tt)
XT   tail ib   ten  vss sg13_lv_nmos w=100u l=0.5u  ng=10
* enable: ~11 ohm at Vgs = vdd, ~9 mV at 0.8 mA; en low opens the only path from the tank to vss
XE   ten  en   vss  vss sg13_lv_nmos w=60u  l=0.13u ng=6
* ---- cross-coupled pairs ----
* NMOS pair: gm ~8 mS each at 0.4 mA; with the PMOS pair the negative conductance (gmn + gmp)/2
* ~7 mS is ~6 x the tank loss 1/Rp (Rp ~0.8 kohm differential), for start-up at ss
XN1  outp outn tail vss sg13_lv_nmos w=16u  l=0.13u ng=8
XN2  outn outp tail vss sg13_lv_nmos w=16u  l=0.13u ng=8
* PMOS pair: 2.5 x the NMOS width, so the tank top reaches ~vdd - 0.05 V and the common mode ~0.7 V:
* the top of the swing sets the varactor's upper knee (vtune ~0.85 V at tt, ~0.7 V at ss)
XP1  outp outn ptop vdd sg13_lv_pmos w=40u  l=0.13u ng=20
XP2  outn outp ptop vdd sg13_lv_pmos w=40u  l=0.13u ng=20
* park header: ~7.5 ohm, ~6 mV at 0.8 mA (a 60 um header's 20 mV lowered the tank top and cut the ss
* tuning range by ~15 %); park high opens it so the parked tank draws nothing from vdd
XH   ptop park vdd  vdd sg13_lv_pmos w=200u l=0.13u ng=40
* park switches: only hold the idle tank at vtune against leakage; off in operation (gate 0 V, both
* sides >= 0.27 V); 1 um adds ~1 fF a side
XK1  outp park vtune vss sg13_lv_nmos w=1u   l=0.13u ng=1
XK2  outn park vtune vss sg13_lv_nmos w=1u   l=0.13u ng=1
* ---- varactor: gate on the tank, source/drain on vtune, bulk vss ----
* inverts while the tank node is above vtune + Vt: lower vtune, more of the cycle inverted, more C.
* 5.5 um x 0.5 um x 10 fingers (27.5 um2 of gate, ~50 fF at full inversion a side): the band range is
* ~1.9 LSB steps at tt so that ~1.3 remain at ss, where the knee below cuts the range by ~30 %;
* L 0.5 um: at L 0.13 um the overlap capacitance left only ~10 MHz of range over the window
XV1  vtune outp vtune vss sg13_lv_nmos w=5.5u l=0.5u ng=10 rfmode=1
XV2  vtune outn vtune vss sg13_lv_nmos w=5.5u l=0.5u ng=10 rfmode=1
* ---- fixed MIM across the tank: 12.8 um square, ~246 fF differential (~0.49 pF a side) ----
* centres the bands with the 4 nH coil: LO 1.81-2.01 GHz at tt, so that 1.87-1.94 GHz holds at ss and ff;
* MIM share of the tank ~70 % at band 8: the bands move -2.5 % (ss) and +2.2 % (ff) with the corners (DR-3)
XCF  outp outn cap_cmim w=12.8u l=12.8u
* ---- 4-bit binary bank: per bit a MIM from each tank node to a switch node, an NMOS switch between
* the two switch nodes (its on-resistance shared by both sides: Q ~30 at 3.8 GHz), and a 0.3 um pull-down
* that gives the switch nodes a DC level when on (else gate leakage floats them up and the switch opens).
* LSB: 2.88 um square MIM ~12.5 fF a side in series with the switch; off, the switch's ~2 fF of junction
* leaves ~1.8 fF, so a step is ~10.7 fF a side, ~25 MHz at the VCO; each bit doubles MIM area and W.
XC0P outp a0   cap_cmim w=2.88u l=2.88u
XC0N outn b0   cap_cmim w=2.88u l=2.88u
XS0  a0   band0 b0  vss sg13_lv_nmos w=3.2u  l=0.13u ng=2
XR0  a0   band0 vss vss sg13_lv_nmos w=0.3u  l=0.13u
XC1P outp a1   cap_cmim w=4.08u l=4.08u
XC1N outn b1   cap_cmim w=4.08u l=4.08u
XS1  a1   band1 b1  vss sg13_lv_nmos w=6.4u  l=0.13u ng=4
XR1  a1   band1 vss vss sg13_lv_nmos w=0.3u  l=0.13u
XC2P outp a2   cap_cmim w=5.77u l=5.77u
XC2N outn b2   cap_cmim w=5.77u l=5.77u
XS2  a2   band2 b2  vss sg13_lv_nmos w=12.8u l=0.13u ng=8
XR2  a2   band2 vss vss sg13_lv_nmos w=0.3u  l=0.13u
XC3P outp a3   cap_cmim w=8.16u l=8.16u
XC3N outn b3   cap_cmim w=8.16u l=8.16u
XS3  a3   band3 b3  vss sg13_lv_nmos w=25.6u l=0.13u ng=16
XR3  a3   band3 vss vss sg13_lv_nmos w=0.3u  l=0.13u
.ends vco
