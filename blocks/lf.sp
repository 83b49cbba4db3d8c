* MEELO lf: third-order passive loop filter (architecture section 2, DR-4).
* in (CP out) -- R1 = R1a + R1b (2 x 7.2 kohm) -- C1 613 pF to vss;  C2 25.5 pF from in to vss;
* in -- R3 57.7 kohm -- vtune, C3 2.49 pF from vtune to vss (with the VCO's ~60 fF at vtune, 2.55 pF).
* Computed for Icp x K_VCO = 2100 A.Hz/V (the pump's trim holds it: model/measure.py, TRIM_ICP_TT and
* ICP_K_DESIGN), K_VCO at the VCO (K_V,LO = K_VCO / 2), N = 25.4, alpha = 1, as the loop of
* model/loopeq.py:
*   crossover f_c 90 kHz; zero 1/(2 pi R1 C1) = f_c / 5 = 18.0 kHz; pole (C1 + C2)/(2 pi R1 C1 C2) =
*   5 f_c = 450 kHz; pole 1/(2 pi R3 C3) = 12 f_c = 1.08 MHz; C3 = C2 / 10 (the third pole stands
*   apart; a smaller C3 needs a larger, noisier R3); phase margin 61.6 deg, -3 dB of G 145 kHz.
*   fast (the wake's gear, R-11: Icp x 16 from the pump, R1/4 here): the zero keeps its ratio to the
*   crossover (x4); the R3-C3 pole is not switched and comes to ~3 f_c: crossover 345 kHz, margin 49 deg
*   on the tt fit below at the design point (model/loopeq.py loop_figures).
* R1 in fast over R1 (lf_gear bench, commit 31d879f; in = 0.30-0.85 V, R1/4 = 0.25):
*   tt 0.2396-0.2502, ss 0.2418-0.2615, ff 0.2386-0.2446 (ff at 85 C 0.2406-0.2435, tt at 85 C
*   0.2400-0.2478): inside -4.6 / +4.6 % of R1/4. At ss, -40 C (not a corner of the limits) the
*   mid-rail hump lifts it to 0.298 (+19 %) at 0.55 V. R1 off 14.43 / 16.03 / 12.89 kohm, in fast
*   3.60 / 4.19 / 3.14 kohm at 0.575 V (tt / ss / ff).
*   The budget's fit (model/measure.py filter_values, in at vmid, on the same netlist from a script
*   outside the repository): r1 14429 / 16026 / 12886 ohm, fast r1 3603 / 4190 / 3144 ohm, r1 fast
*   over r1 0.2497 / 0.2615 / 0.2440 at tt / ss / ff; the budget bench at ss (commit 74c19ab) prints
*   lf_r1_kohm 16.03 and lf_r1_fast_kohm 4.19.
* The gear's own leakage into the filter, fast low (lf_gear, commit 31d879f, in at 0.35 / 0.575 /
*   0.80 V): +0.18 / -0.16 / -0.53 pA at tt, +0.22 / -0.17 / -0.59 at ss (85 C), +2.08 / -0.67 / -3.07 at
*   ff at 85 C. Its charge step, as the filter's level: at fast's rise +4.6 / -5.4 / -15.5 uV at tt,
*   at most 17.6 uV (ff at 85 C, 0.80 V); at its fall after 8 us of fast at most 2.8 uV (ff); while
*   fast is high at most 5.5 uV over 8 us (ff at 85 C) - all under the relock budget's ~50 uV.
* Why these placements: the measured local K (64-98 MHz/V over the three channels and the window
* ends, tt/ss/ff) with the trim table's codes leaves +-5 % of Icp x K, and rppd and cap_cmim at their
* corners move R1 by -11/+11 % and C by -10/+10 % (the bias block's Icp moves the other way, -6/+22 %),
* so the bandwidth spans 139-163 kHz (inside 120-180) with the margin 59.3-62.2 deg over the three
* channels and the window ends at tt, ss and ff (budget bench); the zero and pole at f_c/5 and 5 f_c
* give ~2 deg more margin at the R/C corners than 4.5 and 4.5, for 11 % more C_tot.
* C_tot 641 pF, 0.427 mm2 of cap_cmim (limit 0.5 mm2).
* Devices: 4 rppd, 3 cap_cmim, 10 MOS (the gear's transmission gate, its gate drive and an inverter).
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
* ---- the gear: R1/2 in fast, to match the pump's x4 (R-11 asks for R1/4 with Icp x16; the pump's x16
* is not built, signoff/pending cp-fast-high-code, and R1/4 with Icp x4 would keep the crossover and
* move the zero up 4x) ----
* A leg of R_L = 13.95 kohm (53.74 um) and a transmission gate from in to C1's top plate, across all of
* R1: in fast R1 || (R_L + Ron) = R1/2 with Ron at the middle of its spread (~0.48 kohm). The leg
* carries 1/2 of the current, so R1 in fast moves by only (1/2)^2 = 0.25 of the gate's Ron spread
* (series segments of R1 shorted by switches carry all of it: 1.0); for R1/4 the leg is R1/3 less the
* same Ron, 4.33 kohm (16.68 um). No
* capacitor is switched: C1 keeps its charge, and the gate moves only its own channel's and overlaps'
* charge, all of it between nodes of the filter but for the gates' rail-side capacitance.
xrl in x vss rppd w=1u l=53.74u
* The pair: the NMOS carries the bottom of the window (in 0.30 V, where the PMOS is off), the PMOS the
* top; both are weak at mid-rail (the NMOS's body effect), worst at ss: 6u and 12u hold R1 in fast
* inside +-5 % of R1/4 there. The PMOS on a well of its own (c1t): no body effect, and no junction to vdd.
xsn x gn c1t vss sg13_lv_nmos w=6u l=0.13u
xsp x gp c1t c1t sg13_lv_pmos w=12u l=0.13u
* Gate drive. In fast gn = vdd and gp = vss. Off (operation and standby) each gate is tied to C1's top
* plate by a transmission gate of least-width devices (xtp/xtpn for gp, xtn/xtnp for gn: a PMOS alone
* passes the window's bottom only weakly when cold, an NMOS its top), so neither oxide of the pair
* stands across a voltage and its channel has none either: the pair's width costs the filter no
* leakage. With its gates on the rails instead, the overlaps' tunnelling feeds the filter ~3 pA per um
* of NMOS at 0.80 V and ~5 pA per um of PMOS at 0.35 V at ff, 85 C (scratch op of single devices),
* which within ~8 pA would hold the pair near 3u / 1.5u, Ron ~4-5 kohm at ss mid-rail. The pair's off
* conductance at Vgs = 0 (the PMOS's, ~42 nS per um at ff, 85 C) lowers R1 by 0.5 % at ff, 85 C.
* xdp pulls gp down to fastb and xup pulls gn up to fast, not to the rails: off, each has its far side
* on its own gate's rail, so its gate stands 0.3-0.95 V beyond the filter-side terminal in the off
* direction; a pull-down to vss with its gate at vss would draw its zero-bias subthreshold current
* (~0.3 nA for 0.15u at ff, 85 C) from the filter. All six drive devices at the least width: each leaks
* into the filter in proportion to its width (junctions, gate overlaps). xup's well at vdd: its well's
* junction to the substrate stays off the filter and none of its junctions forward-biases at the gear's
* edges (its filter-side junction feeds the filter <= 1 pA at ff, 85 C); xtnp's well on gn, so that off
* its junctions stand at 0 V and in fast (gn at vdd) none forward-biases.
* At the gear's fall each gate is recharged from C1 itself, so the gate charge that the pair took from
* the filter at the rise returns to it; in fast xtpn and xtnp (Vgs = 0) pass their subthreshold current
* between C1 and the gates' drivers, which the wide loop holds.
* Large signal: off, the gates sit at C1's level, so when a pump current held for long (acquisition,
* cycle slips: up to Icp x R1 ~ 0.3 V) lifts in over C1 the PMOS opens in part (the NMOS when in falls
* under C1): with in 0.3 V over C1, R1 falls 7.5 / 5.9 / 7.8 % at tt / ss / ff and 32 % at ff, 85 C;
* within 0.1 V (lock, the relock's settling) by under 2 % (scratch op of the block, C1's plate held).
* fastb: a small inverter; at the gear's rise it sinks gp's charge through xdp
xip fastb fast vdd vdd sg13_lv_pmos w=0.42u l=0.13u
xin fastb fast vss vss sg13_lv_nmos w=0.42u l=0.13u
xdp gp fast fastb vss sg13_lv_nmos w=0.15u l=0.13u
xup gn fastb fast vdd sg13_lv_pmos w=0.15u l=0.13u
xtp gp fast c1t c1t sg13_lv_pmos w=0.15u l=0.13u
xtpn gp fastb c1t vss sg13_lv_nmos w=0.15u l=0.13u
xtn gn fastb c1t vss sg13_lv_nmos w=0.15u l=0.13u
xtnp gn fast c1t gn sg13_lv_pmos w=0.15u l=0.13u
.ends lf
