* MEELO lf: third-order passive loop filter (architecture section 2, DR-4).
* in (CP out) -- R1 = R1a + R1b (2 x 7.2 kohm) -- C1 613 pF to vss;  C2 25.5 pF from in to vss;
* in -- R3 57.7 kohm -- vtune, C3 2.49 pF from vtune to vss (with the VCO's ~60 fF at vtune, 2.55 pF).
* Computed for Icp x K_VCO = 2100 A.Hz/V (the pump's trim holds it: model/measure.py, TRIM_ICP_TT and
* ICP_K_DESIGN), K_VCO at the VCO (K_V,LO = K_VCO / 2), N = 25.4, alpha = 1, as the loop of
* model/loopeq.py:
*   crossover f_c 90 kHz; zero 1/(2 pi R1 C1) = f_c / 5 = 18.0 kHz; pole (C1 + C2)/(2 pi R1 C1 C2) =
*   5 f_c = 450 kHz; pole 1/(2 pi R3 C3) = 12 f_c = 1.08 MHz; C3 = C2 / 10 (the third pole stands
*   apart; a smaller C3 needs a larger, noisier R3); phase margin 61.6 deg, -3 dB of G 145 kHz.
*   fast (Icp x 4, R1/2): crossover 178 kHz, phase margin 57 deg (the gear shift keeps zeta).
* Why these placements: the measured local K (64-98 MHz/V over the three channels and the window
* ends, tt/ss/ff) with the trim table's codes leaves +-5 % of Icp x K, and rppd and cap_cmim at their
* corners move R1 by -11/+11 % and C by -10/+10 % (the bias block's Icp moves the other way, -6/+22 %),
* so the bandwidth spans 139-163 kHz (inside 120-180) with the margin 59.3-62.2 deg over the three
* channels and the window ends at tt, ss and ff (budget bench); the zero and pole at f_c/5 and 5 f_c
* give ~2 deg more margin at the R/C corners than 4.5 and 4.5, for 11 % more C_tot.
* C_tot 641 pF, 0.427 mm2 of cap_cmim (limit 0.5 mm2).
* Devices: 3 rppd, 3 cap_cmim, 4 MOS (the fast transmission gate and its inverter).
.subckt lf in fast vtune vdd vss
* rppd w = 1u (wide enough that +-0.01 um of width is 1 %), 259 ohm per um of length at res_typ
* (the first cut's 27 um leg measured 7.005 kohm):
* R1 halves 27.81 um each, 7.22 kohm
xr1a in m1 vss rppd w=1u l=27.81u
xr1b m1 c1t vss rppd w=1u l=27.81u
* R3: one meander of 6 legs of 36.3 um (b = 5 bends), 57.7 kohm
xr3 in vtune vss rppd w=1u l=36.3u b=5
* cap_cmim, 1.50 fF/um2 at cap_typ (the first cut's 611 um square measured 560 pF):
* C1 639 um square = 613 pF (0.408 mm2; drawn as an array of unit cells), C2 130.4 um = 25.5 pF,
* C3 40.6 um = 2.49 pF
xc1 c1t vss cap_cmim w=639u l=639u
xc2 in vss cap_cmim w=130.4u l=130.4u
xc3 vtune vss cap_cmim w=40.6u l=40.6u
* fast: transmission gate across R1b. An NMOS alone (gate at vdd) is off at vtune = 0.85 V
* (Vgs 0.35 V with body effect), so a PMOS on the inverted fast shares it. Off (fast low, standby
* included), both sides sit at the same DC voltage, so the channel leaks nothing; what the filter sees is
* each device's drain and source to its body and gate at 85 C (relock budget, architecture section 3:
* <= 40 pA at vtune in all). The PMOS's body is c1t, a well of its own, not vdd: with the well at vdd its
* junctions and gate-induced drain leakage feed the filter a few hundred pA at 85 C (docs/failures.md);
* on c1t only its gate's tunnelling (vdd over the accumulated well) remains. Both kept small for it: NMOS 3u/0.13u, PMOS 1.5u/0.13u leak
* +1.6 / +0.3 / +6.8 pA at 0.35 V and -2.0 / -0.7 / -6.9 pA at 0.80 V into the filter (scratch op of the
* pair alone, 85 C). The well's own junction to the substrate is not in the model. Off in operation, c1t
* and m1 differ by Icp x R1b <= 0.3 V, under the well junction's turn-on; on (fast), the switch holds
* them together. Its on-resistance, 0.34-0.61 kohm at 0.30 V and 0.7-3.9 kohm at 0.575 V (ss worst,
* the transmission gate's mid-rail hump), makes R1 in fast 0.52-0.67 of R1 against the 0.5 aimed at:
* the gear shift's own switch comes with the relock issue's R1/4 (R-11; signoff/pending lf-fast-switch).
xsn m1 fast c1t vss sg13_lv_nmos w=3u l=0.13u
xsp m1 fastb c1t c1t sg13_lv_pmos w=1.5u l=0.13u
xip fastb fast vdd vdd sg13_lv_pmos w=0.42u l=0.13u
xin fastb fast vss vss sg13_lv_nmos w=0.42u l=0.13u
.ends lf
