* MEELO lf: third-order passive loop filter, first cut (architecture section 2, DR-4).
* in (CP out) -- R1 = R1a + R1b (2 x 7 kohm) -- C1 560 pF to vss;  C2 28 pF from in to vss;
* in -- R3 53 kohm -- vtune, C3 2.8 pF from vtune to vss.
* Computed for K_VCO = 100 MHz/V at the VCO (50 MHz/V LO-referred), Icp = 21 uA, N = 25, alpha = 1:
*   zero 1/(2 pi R1 C1) = 20.3 kHz (f_c / 4.4); pole (C1 + C2)/(2 pi R1 C1 C2) = 426 kHz (4.8 f_c);
*   pole 1/(2 pi R3 C3) = 1.07 MHz (12 f_c); crossover 89 kHz, phase margin 61 deg, -3 dB of G 145 kHz.
*   fast (Icp x 4, R1/2): zero 40.6 kHz, pole 853 kHz, crossover 177 kHz, phase margin 56 deg.
*   (ideal R and C in a numpy evaluation of A(f) = (Icp/2pi) Z(f) (2 pi K_V,LO / s) / N.)
* These values are recomputed from the measured K_VCO and Icp once the VCO and CP benches run at
* every corner; the varactor's capacitance adds to C3.
* Devices: 3 rppd, 3 cap_cmim, 4 MOS (the fast transmission gate and its inverter).
.subckt lf in fast vtune vdd vss
* rppd, 260 ohm/sq at typ, w = 1u (wide enough that +-0.01 um of width is 1 %):
* R1 halves 27 squares each, 7.01 kohm (res_typ, plain ngspice op)
xr1a in m1 vss rppd w=1u l=27u
xr1b m1 c1t vss rppd w=1u l=27u
* R3: 204 squares as one meander of 6 legs of 33.3 um (b = 5 bends), 53.0 kohm
xr3 in vtune vss rppd w=1u l=33.3u b=5
* cap_cmim, 1.50 fF/um2 (cap_typ): C1 611 um square = 560 pF (0.37 mm2; drawn as an array of
* unit cells later), C2 136.6 um = 28.0 pF, C3 43.15 um = 2.80 pF
xc1 c1t vss cap_cmim w=611u l=611u
xc2 in vss cap_cmim w=136.6u l=136.6u
xc3 vtune vss cap_cmim w=43.15u l=43.15u
* fast: transmission gate across R1b. An NMOS alone (gate at vdd) is off at vtune = 0.85 V
* (Vgs 0.35 V with body effect), so a PMOS on the inverted fast shares it:
* NMOS 10u/0.13u (~100 ohm at 0.3 V), PMOS 20u/0.13u (carries the top of the window); both
* sides sit at the same DC voltage, so the open gate leaks no subthreshold current.
* R1 measured 14.01 kohm; with fast 7.11 / 7.37 / 7.29 kohm at in = 0.30 / 0.575 / 0.85 V (plain
* ngspice op, tt)
xsn m1 fast c1t vss sg13_lv_nmos w=10u l=0.13u
xsp m1 fastb c1t vdd sg13_lv_pmos w=20u l=0.13u
xip fastb fast vdd vdd sg13_lv_pmos w=0.42u l=0.13u
xin fastb fast vss vss sg13_lv_nmos w=0.42u l=0.13u
.ends lf
