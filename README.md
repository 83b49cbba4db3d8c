# MEELO

MEELO is the receive LO synthesizer of a DECT handset transceiver: a sigma-delta fractional-N
charge-pump PLL that makes a 1.87-1.94 GHz quadrature LO from a 75 MHz reference, on IHP SG13G2
sg13_lv devices at 1.2 V +-5 %, -40 to 85 C. Its analog blocks are hand-written SPICE subcircuits on
the kit's transistors (`blocks/`), its logic is synthesisable SystemVerilog (`rtl/`) whose modulator
runs inside the transistor loop through ngspice's d_cosim, its loop model is Python (`model/`), and
its benches are plain ngspice decks and Python scripts (`benches/`, `model/`, `tb/`).

```
 ref 75 MHz ─► PFD ─up/dn─► CP ─► LF (3rd order) ─vtune─► VCO 3.54–4.04 GHz ─► DIV2 (CML) ─► I,Q ─► LOBUF ─► mixer switch gates
               ▲ rst  win      trim[3:0], hold, fast      ▲ band[3:0], park        │I        Q│          ▲ lo_en, one gate per output
               │ fdiv ≈ 75 MHz  vt_lo/hi                                           ▼          ▼ (matched dummy)
               └──────────── MMD: 2/3 CML ─ 2/3 CMOS ×3 (16–31), retimed ◄── P = N[k]−16 ◄── MASH 1-1-1, 20 b (clock fdiv)
   logic (rtl/meelo_logic.sv): sequencer · band search · lock detect · ref-loss detect · standby · registers · mash111
```

State: issue "At ss with mismatch the LO buffer leaves mixer-switch gates stuck or far from 50 %" is
built: the LO buffer has a CML pre-amplifier ahead of wider self-biased inverters, so at ss over 30
mismatch samples every output swings under 0.2 vdd and over 0.8 vdd within 49.2-51.4 % of a period
from the contract's least swing at 1.94 GHz (rows lobuf_duty, lobuf_swing), and in the iq bench's 30
samples every mixer-switch gate is driven under 0.2 vdd and over 0.8 vdd (row lobuf_gates_iq). The
I/Q row holds at div2's outputs; at the LO buffer's outputs it still misses at ss, 5 of 30 samples over 2 deg, worst 2.72 deg
(`signoff/pending` meelo:spec:iq_lobuf, with the attempts). Before it, issue "The divider miscounts
with fast devices when warm" is built: the three CMOS 2/3 cells
are static CMOS and mmd_cml regenerates with fast devices on a warm die, so every modulus 16-31 counts
right at 1.94 GHz at each crossing of 1.14 / 1.26 V and -40 / 85 C with tt, ss and ff devices (row
divider_speed_pvt). Before it, issue "A wake that relocks in 12 us", in progress (not closed). Built: the relock bench (`make
relock`, row relock: the park deck on transistors, the filter and the pump's gear measured, the logic's
cocotb wake order, then the loop model's worst wake at the row's least bandwidth, at 85 C at every
corner); the PFD's missing-edge hold (R-10: a lost reference now moves the filter 4.3-4.6 ppm, not
~114); the filter's gear switch, leak-free and exact; a two-step gear end in the logic; the wake
transient on transistors (`make wake`, a design aid). Not built: the pump's Icp x16 (tried, not taken:
its hold leakage and charge curve), so the gear is bandwidth x2 (Icp x4, R1/2) held 9.3 us, not R-11's
x4; and the divider's synchronous release (built on its own, not yet in the loop), without which the
relock bench gives no relock_us: its model gives 11.23 / 11.93 / 10.91 us at tt / ss / ff on a release
phase of +-T_LO/2 that this tree's free-running divider does not give (see "Wake and relock";
`signoff/pending`). Before it, issue "A quiet park". Standby leaves vtune where the loop left it: the VCO's park holds the
tank at vss and drives the varactor gates from a copy of vtune, the pump in hold leaks at most 15.7 pA
over 0.30-0.85 V at 85 C and the filter's gear switch ~3 pA, the divider draws nothing with en low, and
the park bench (`make park`) holds the entry's and the wake's step of vtune and the parked leakage to the relock
budget at every corner at 85 C (see "Standby: the park"). The oxide bench finds every lv device of the
VCO, div2 and the LO buffer within the thin oxide's rating from gate to channel and to drain, once the
bank's off nodes sit at vdd/2; the varactor's small slice stands 75 mV over the model card's
gate-to-bulk limit at ff (`signoff/pending` vco-varactor-oxide). Before it, issue "The logic's
OpenROAD flow": the logic goes through OpenROAD-flow-scripts on the ihp-sg13g2 platform (`flow/`,
`make flow`), routed, timed at the slow and fast Liberty corners and clean in the kit's KLayout DRC
and LVS; and issue "The drawn divide-by-two": every analog block works at tt, ss and ff on its bench,
the divide-by-two is drawn (Magic Tcl from the kit's device generators), signed off alone, and every
bench of the models configuration simulates it extracted: the whole transistor loop locks at every
corner on it and follows its model, the range, divider and budget rows hold on it, and the I/Q row
is met over 30 mismatch samples at ss. The logic passes its cocotb cases. The loop bench costs more
CPU than its 35 minutes a corner on this session's machine and less on the review's (CI on 3693121
there: 20.0 / 19.1 / 20.4 core-minutes at tt / ss / ff; `signoff/pending` loop-bench-cost,
`docs/cost.md`), and the flow bench more than the 0.75 of the loop bench at tt that its issue asks
(`signoff/pending` flow-bench-cost). Gating, standby power and the datasheet are later issues
(`signoff/pending`).

## Results

Each figure names the run that made it. "X bench, commit C" is `signoff sim signoff/meelo.toml X
--corner c` on commit C (several at once on 8 cores); "CI 11a22e1" is `.ci/run` on a clean clone of
commit 11a22e1 (empty HOME, 8 cores), whose divider bench reads blocks that have not changed since.
`make test` runs every bench a row reads at every corner (`signoff run`).

Rows of the specification (limits from `signoff/meelo.limits.toml`):

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| lo_low_end | <= 1.87 GHz | 1.798 | 1.761 | 1.827 | tuning bench on the extracted div2, warm-started points (commit 99f27e3: the park and the bank's off nodes at vdd/2) |
| lo_high_end | >= 1.94 GHz | 1.990 | 1.964 | 2.009 | the same runs |
| band_overlap | >= 30 % | 55.4 | 46.7 | 75.1 | the same runs (with the off nodes at vdd: 44.9 / 42.3 / 60.7, commit 7bf00bf; 120 ns runs at tt settled at 43.4 then: docs/failures.md) |
| divider_speed | >= 1.94 GHz | 2.4 | 2.4 | 2.4 | divider bench on the extracted div2 (every modulus 16-31 at 1.94 and 2.4 GHz, from div2 on transistors at the contract's least swing), commit 004b062 (static CMOS cells, mmd_cml's 5 um hold pairs) |
| divider_speed_pvt (this project's row) | >= 1.94 GHz at 1.14 / 1.26 V and -40 / 85 C | 1.94 | 1.94 | 1.94 | divider bench with speeds = 1 (1.94 GHz alone) at the four crossings of each corner's devices, commit 004b062: every modulus right at all 12 |
| loop_bandwidth | 120-180 kHz | 126.0 | 121.8 | 121.9 | CI 60cbec8 (the same in CI 3da49d5), budget bench (the point nearest an edge of the band, of 9; the trim the logic sets, one code a band) |
| phase_margin | >= 55 deg | 60.7 | 58.9 | 61.8 | CI 60cbec8 (the same in CI 3da49d5), budget bench (least of 9 points) |
| pn_1m728 | <= -92 dBc/Hz | -123.1 | -122.9 | -123.4 | CI 60cbec8 (the same in CI 3da49d5), budget bench (estimate) |
| pn_3m456 | <= -111 dBc/Hz | -130.0 | -129.6 | -130.2 | CI 60cbec8 (the same in CI 3da49d5), budget bench (estimate) |
| pn_5m184 | <= -117 dBc/Hz | -133.7 | -133.3 | -134.0 | CI 60cbec8 (the same in CI 3da49d5), budget bench (estimate) |
| pn_5m184_transmit (stretch) | <= -128 dBc/Hz | -133.7 | -133.3 | -134.0 | CI 60cbec8 (the same in CI 3da49d5), budget bench (estimate) |
| jitter | <= 3.5 ps rms | 1.15 | 1.19 | 0.93 | CI 60cbec8 (the same in CI 3da49d5), budget bench (estimate, 10 kHz-10 MHz) |
| ref_spur | <= -42 dBc (ss) | -163.0 | -163.0 | -162.0 | CI 60cbec8 (the same in CI 3da49d5), budget bench (estimate) |
| lock_typical | locked = 1 (tt) | **1** | | | CI 60cbec8, loop bench (extracted div2) |
| lock | locked = 1 | 1 | 1 | 1 | CI 60cbec8, loop bench |
| vtune_follows_model | <= 20 % | 8.1 | 10.9 | 9.6 | CI 60cbec8, loop bench (8.2 / 10.8 / 9.6 in CI 3da49d5, before the static divider cells) |
| power | <= 18 mW (tt) | 7.75 | | | loop bench, commit 03cb3c9 (whole transistor synthesizer in lock, LO buffer and mixer-switch gates included; the logic runs as RTL; 6.21 in CI 60cbec8, before the LO buffer's pre-amplifiers; at ss 6.25) |
| logic_failures | 0 | 0 | | | CI 60cbec8 (the same in CI 3da49d5), logic bench (24 cocotb cases, must-fail controls among them) |
| logic_cases | >= 8 | 24 | | | CI 60cbec8 (the same in CI 3da49d5), logic bench |
| flow_setup | >= 0 ns (slow and fast Liberty) | 1.120 | | | CI 60cbec8 (the same in CI 3da49d5), flow bench (worst of the slow corner's 1.120 and the fast corner's 1.942 ns, on the routed layout's extracted parasitics; 0.946 on commit 7537408, before the gear's fast_r and 10-bit count) |
| flow_hold | >= 0 ns | 0.096 | | | the same run (fast corner 0.096, slow 0.160 ns) |
| flow_drc | 0 markers | 0 | | | the same run (the kit's KLayout deck, main and extra rules; density left to the chip's fill) |
| flow_lvs | 0 mismatches | 0 | | | the same run (the kit's KLayout LVS, deep mode, GDS against the flow's netlist) |
| iq_phase | <= 2 deg (ss, each of 30 mismatch samples) | | 1.360 | | CI 60cbec8, iq bench (worst of 30 samples, sample 8; 1.260 in CI 3da49d5, before the static divider cells; the extracted div2, stripes merged, from the transistor VCO into its loop loads; 0.743 in CI 83fceef, before the bank's off nodes moved to vdd/2) |
| iq_lobuf (this project's row) | <= 2 deg at the LO buffer's outputs (ss, each of 30 samples) | | **2.72** | | iq bench, ss, 30 samples, commit 03cb3c9: 5 of 30 over 2 deg (sample 9; 26 of 30, worst 11.99, on 7d395cf's buffer); unmet, `signoff/pending` |
| lobuf_gates_iq (this project's row) | 4 gates driven under 0.2 and over 0.8 vdd (ss, each of 30 samples) | | 4 | | the same runs (as few as 1 in 19 samples on 7d395cf's buffer) |
| lobuf_duty (this project's row) | \|duty - 50\| <= 5 % (ss, each of 30 samples) | | 1.43 | | lobuf bench, short = 1, ss, 30 samples, commit 03cb3c9 (duty 49.2-51.4 %; 14.8-50 % off on 7d395cf's buffer) |
| lobuf_swing (this project's row) | 4 outputs under 0.2 and over 0.8 vdd (ss, each of 30 samples) | | 4 | | the same runs (0-3 on 7d395cf's buffer) |

Rows not met or not built yet (relock, standby_power, no_runt, iq_lobuf) stand in `signoff/pending` with their reasons.
The divider's row divider_speed_pvt holds the mmd at the supply's and temperature's ends, which the
locked corners (fast with cold, slow with hot) leave out; on its cells the whole transistor loop locks
at ff, 1.26 V, 85 C too (`signoff sim signoff/meelo.toml loop --corner ff --at temp=85`, commit
004b062: locked 1, vtune_error_pct 8.3, pull-in 20.13 against the model's 22.23 ps, power 9.371 mW).
The logic rows' figures (24 cases, 0 failures) are also those of the logic bench on commit 7537408, after
the crossings' changes to the RTL.

The loop locks at every corner on the extracted div2 (CI 60cbec8, loop bench): no slip, P's timing
right, and the pull-in of the 200 ps step within the trajectory row's 20 % of the model's: 15.09
against 16.38 ps (7.9 %) at tt, 12.70 against 14.75 (13.9 %) at ss, 15.37 against 18.69 (17.7 %) at ff
(CI 3da49d5, before the static divider cells: 6.9 / 13.4 / 15.3 %; CI 3b38cb4, before the PFD's missing-edge hold: 5.0 / 11.4 / 15.3 %; commit ee0fb1e before the park:
12.5 / 1.0 / 16.8 %). The
model takes the PFD + pump's measured charge a cycle against the offset, and the step is placed from
the pump's own static offset (docs/failures.md: the model's pump). The margin is thin at tt and ff
and moves with the band, the trim and the modulator's sequence.

The loop bandwidth holds 120-180 kHz at every corner with the trim the logic can set, one code a band
(rtl/regs.sv), wherever vtune sits in the 0.35-0.80 V window. Two changes made it hold (after two
tables that could not, docs/failures.md):
- the varactor is two slices whose gates sit at 0.87 and 0.97 vdd, so their C-V knees stagger about
  the window's middle and the local K falls less toward its ends: a band spans at most 1.30 / 1.35 /
  1.36:1 over the window at tt / ss / ff, where one slice spanned 1.40 / 1.35 / 1.47:1;
- the pump's reference is a Vgs/R current whose R is an rppd of the filter's R1 width, so Icp x R1,
  which the bandwidth follows, stays within +1.4 / +0.1 % of tt at ss / ff (the constant-gm copy gave
  +4.3 / +9.1 %).

The table (tb/trim_table.py on the trim benches' figures, tb/trim_data.json) then holds every band
that a corner uses for 1.87-1.94 GHz inside the window, over five vtunes and the corners, by 2.0 kHz at
the least (band 7 at ss; the trim benches' figures are on the schematic div2). On the extracted div2
the tank sits ~0.7 % lower, so the loop's channel lies one or two band codes lower (7 / 4 / 8 against
8 / 5 / 10 at tt / ss / ff), and the budget's nine
points give 1.4 kHz at the least (ss, band 6 at 0.80 V; budget bench, commit ee0fb1e).
The Vgs/R reference holds Icp x R1 at the specification's corners, which pair slow with hot and fast
with cold; at slow and cold, or fast and warm, it moves by up to +16 / -10 % (bias bench `--at`), which
no row here judges.

Diagnostics:

| Figure | tt | ss | ff |
|---|---|---|---|
| local K over all bands, 0.35-0.80 V (MHz/V at the VCO, tuning bench, commit 99f27e3, extracted div2, runs as the range rows; up to +-5 % off the settled slope at the window's ends, tt against 120 ns runs: the varactor model's inner nodes restart at each point) | 67.2-103.9 | 62.8-104.3 | 64.3-109.9 |
| tank swing, least peak a side (mV, the same runs) | 521 | 447 | 593 |
| tmax_bias_ppm (TMAX 4.9 ps against 2.45 ps, the same runs) | -846 | -811 | -852 |
| loop: band, preset vtune, readings (loop bench, commit c068ba1, extracted div2, the deck started on the tank's settled orbit) | 7, 0.651 V, 4 | 4, 0.533 V, 4 | 8, 0.413 V, 3 |
| loop: preset_ppm (pre-roll; the same runs) | -1.86 | 1.19 | 4.30 |
| loop: trim code, Icp (DC) | 6, 22.6 uA | 6, 20.8 uA | 7, 27.6 uA |
| loop: pump's static offset (fdiv late, ps) | -11.0 | -7.3 | -10.1 |
| loop: local K at the preset (MHz/V at the VCO) | 89.6 | 97.4 | 87.3 |
| loop: step_ps (from the locked loop's phase) | 200.05 | 199.95 | 200.03 |
| loop: raw_max_ps | 956.9 | 950.8 | 951.7 |
| loop: power_mw | 6.148 | 4.809 | 7.940 |
| loop: pump_gain_ratio, the charge a cycle measured against the model's curve over the 40 cycles (R-8; loop bench, commit c068ba1) | 0.994 | 0.994 | 0.987 |
| loop: kvco_ratio, the LO against vtune over the 40 cycles against the model's local K (the same runs; 1.005 / 1.014 / 0.975 on 133cf15, whose pre-roll still drifted) | 0.987 | 0.982 | 0.988 |
| loop: lock_point_error_ps, the charge a cycle that the model misses at each cycle's input offset over Icp (the same runs) | 12.3 | 19.4 | 11.0 |
| loop: pull-in, transistors against the model (ps; the same runs: 5.4 / 8.5 / 13.0 % under it; 133cf15: 14.0 / 0.4 / 17.1 %) | 15.65 / 16.55 | 13.40 / 14.64 | 18.90 / 21.72 |
| loop: cpu_min (the bench's own; commit c068ba1, 3-4 runs at once on this session's 8 cores; side by side at tt e31699b took 42.9; pre-roll 2.8 / 2.6 / 3.0 of it, the orbit deck ~1; limit 35, R-7: missed here, `signoff/pending` loop-bench-cost. On the review's machine, side by side at tt, 3693121's loop took 17.15 core-minutes against 2f7923c's 18.0 (0.95), and in CI on 3693121 20.0 / 19.1 / 20.4 (all of CI 108.0 core-minutes, 24.7 minutes of wall time); commit d5f7eb0 on an earlier machine: 30.1 / 29.3 / 31.4; `docs/cost.md`) | 40.2 | 38.2 | 39.6 |
| budget: bandwidth with the DC Icp, lowest point (kHz; the row takes the effective gain; budget bench, commit ee0fb1e) | 119.7 | 115.9 | 117.9 |
| bias: Icp x R1 at code 7 (mV; cp and bias benches, commit d5f7eb0) | 356.7 | 361.8 | 357.1 |
| budget: edge jitter fdiv / up / dn (ps rms, estimate, budget bench, commit ee0fb1e) | 1.02 / 0.45 / 0.45 | 1.32 / 0.65 / 0.63 | 0.72 / 0.28 / 0.29 |
| budget: ngspice CPU (s; commit d5f7eb0 on an earlier machine / ee0fb1e on this session's, 6-9 runs at once on 8 cores; at tt 43cfa6e's KLU decks took 804 against e31699b's 862 side by side, `docs/cost.md`) | 745 / 1546 | 739 / 1539 | 770 / 1561 |

At 1.728, 3.456 and 5.184 MHz the VCO leads the phase noise at every corner (budget bench); the
filter's resistors lead between ~30 and 300 kHz. The loop's gain in the budget is the pump's
effective one under the modulator's dither (the slope of its mean charge), ~3-6 % above the DC Icp.
The divider's and PFD's edge jitter and div2's noise are measured (v_n over slew at each stage's
switching bias); the reference's noise (-150 dBc/Hz flat, an external crystal) is the budget's one
stated assumption. `docs/plots/pn_ss.png` shows phase noise by source against the receive mask
(budget bench, commit d5f7eb0), `docs/plots/tuning_*.png` the bands and local slope (tuning bench,
commit f47f81b),
and `docs/plots/lock_*.png` the 40 cycles against the model (loop bench, commit d5f7eb0).

## Standby: the park

`make park` runs the park bench (`benches/park.sp`) at tt, ss and ff, each at 85 C, and holds it to
the relock budget of architecture section 3 (`benches/park_budget.py`): vco, coil, div2, lf and cp on
transistors fed by the bias block, in the order of `rtl/standby.sv` (hold, the PFD's rst and park
rise and the enables fall on one reference edge; on the wake en_bias first, en and park 19 reference
cycles later), with the filter charged to 0.35, 0.575 and 0.80 V. The steps are read as the filter's
charge level (C1, C2 and C3 weighted by their MIM areas) and turned into ppm of the LO through the
local K that the same deck measures at that level; the leakage is the current of a source that holds
vtune at the parked operating point. Figures: make park on 8cb849a (the blocks it runs have not
changed since), worst magnitude over the three levels:

| Figure (85 C) | budget | tt | ss | ff |
|---|---|---|---|---|
| entry step (ppm; mV at the worst level) | <= 5 | 1.29 (-0.073) | 1.11 (-0.051) | 1.41 (-0.101) |
| wake step (ppm) | <= 5 | 1.20 | 0.94 | 1.38 |
| leakage into the filter, in all (pA) | <= 40 | 6.48 | 2.73 | 20.3 |
| of it the pump in hold (pA) | <= 20 | 3.53 | 1.33 | 11.4 |
| of it the VCO: varactors, the copy's inputs, the park's devices (pA) | <= 10 | 1.02 | 0.68 | 2.10 |
| of it the filter's fast switch (pA, the rest) | | 1.9 | 0.7 | 6.9 |
| local K at 0.35 / 0.575 / 0.80 V (MHz/V at the VCO, band 8) | | 66.2 / 89.5 / 75.0 | 79.7 / 92.0 / 68.8 | 52.7 / 85.8 / 78.3 |
| supply current parked: vco, div2, cp, bias (uA) | | 5.40 | 3.41 | 9.10 |

On the park of 9eae77b (tank nodes, vba and vbb switched to vtune) the same bench read entry +20.0 /
+14.9 ppm at 0.35 / 0.575 V and 52.4 nA of leakage (tt, 85 C): the tank's header current through the
park switches, and the decoupling's and the tank's charge. What changed (docs/failures.md):
- `vco`: park holds the tank at vss; the varactors' gate resistors meet on nodes that a PMOS switch
  parts from the decoupled references, so the decoupling keeps its charge for the wake; a copy of
  vtune (two complementary single-stage followers, ~0.2-1 uA a branch from their own reference, on
  only in park) drives those nodes through transmission gates, so the varactor's gate sits at its
  channel's level (within 8.7 mV, vco bench) and the coupling MIMs' charge comes from the copy.
- `cp`: hold leakage into out 4.61 / 1.35 / 15.68 pA worst over 0.30-0.85 V at 85 C (tt / ss / ff;
  42.1 / 21.7 / 126.8 before; cp bench, commit 19924ff): a ~1 uA hold buffer holds the dummy node and
  the switches' inner nodes at out's level, the out-side PMOS pair's well goes to its inner node, the
  sensing gates are cut from out, force is two NMOS with its middle on the dummy node. The force
  switch's on-resistance rose 1.5-1.6x (258-10035 ohm over the window and the corners).
- `lf`: the fast switch's PMOS on a well of its own and both devices small (the 10u/20u pair with its
  well at vdd fed the filter 211 / 166 / 320 pA at 0.35 V); since then replaced by the gear's switch
  of the relock issue (below).
- `mmd_cmos`: en low resets out and modout low (in the static cells, through the slaves' keepers):
  the mmd draws 0.0038 / 0.0039 / 0.0046 uA with en low at tt / ss / ff, 0.195 uA at ff, 85 C, 1.26 V
  (divider bench, commit 004b062), and counts every modulus at 2.4 GHz at every corner.

The oxide bench (`benches/oxide.sp`, `benches/oxide_table.py`; R-12) runs vco, coil, the extracted
div2 and the LO buffer into its mixer-switch gates in band code 0 at vtune 0.35 V and prints every lv
device's largest gate-to-source, gate-to-drain and gate-to-bulk voltage over two settled LO periods
against the model card's 1.6 V (`sg13g2_moslv_parm.lib`, read at each run; the kit's process
specification gives 1.65 V at 125 C). With the bank's off switch nodes at vdd/2 (a weak transmission
gate a node from two like rppd, in place of a PMOS to vdd, which took them to 1.70 V at ff):

| Largest over a cycle (V; oxide bench, commit 99f27e3) | tt | ss | ff |
|---|---|---|---|
| vco, gate to channel or drain | 1.242 | 1.166 | 1.325 |
| div2, gate to channel or drain | 1.200 | 1.140 | 1.260 |
| lobuf, gate to channel or drain (oxide bench, commit 03cb3c9, the pre-amplified buffer) | 1.268 | 1.199 | 1.336 |
| gate to bulk, the varactor's small slice | 1.592 | 1.499 | **1.675** |
| bank's off switch nodes, lowest-highest | 0.166-1.124 | 0.175-1.038 | 0.149-1.198 |

The small slice's gate stands over its bulk by 75 mV more than the card's VGB_MAX at ff while its
channel is inverted; what the oxide stands across, gate to channel, is 1.325 V (`signoff/pending`
vco-varactor-oxide: the fix moves R-1's staggered slopes).
Costs (CPU, side by side with the loop bench at tt on this session's machine): the park bench 5.8
core-minutes at tt (`/usr/bin/time` on `signoff sim ... park --corner tt --at temp=85`, commit
bcbacc2). The oxide bench took ~45-49 s of CPU a corner in its own runs (commit 82cad40), not measured
beside the loop.

## Wake and relock

`make relock` runs the relock bench (`model/relock.py`, bench `relock`, the row relock) at tt, ss and ff,
each at 85 C. At the corner, on transistors: the park deck (`benches/park.sp`) for the standby entry's
and the wake's step and the leakage into the filter at 0.35 / 0.575 / 0.80 V, held to the park budget;
the filter's fit with the gear off and on (C_tot, R1, R1 in the gear); the pump's current with fast at
the channel band's trim code. Then the logic's cocotb cold-start, standby and wake, repeated-standby,
lost-reference and PFD-reset cases (they must pass; the wake case gives sby's fall to the PFD's
release, 0.901 us). Then the loop model (`tb/settle_from_model.py` on `model/trajectory.py`): the droop
after 10 ms is the entry step + leakage x 10 ms / C_tot + the wake step through the park deck's
local K, worst level, either sign; the loop is the measured filter and K with Icp set for the
loop_bandwidth row's least bandwidth, 120 kHz; the gear of `rtl/standby.sv`; nine release phases over
+-T_LO/2 and three MASH states. relock_us = lead + the worst settling time to 2 ppm.

| relock bench at 85 C (commit 176dcc0) | tt | ss | ff |
|---|---|---|---|
| droop after 10 ms, worst level (ppm) | 1.79 | 0.77 | 6.21 |
| park: entry / wake (ppm), leakage (pA) | 1.29 / 1.20, 5.68 | 1.11 / 0.94, 2.73 | 1.41 / 1.39, 16.5 |
| the gear measured: Icp ratio, R1 ratio | 3.80, 0.497 | 3.76, 0.504 | 3.79, 0.497 |
| worst case: droop sign, release phase, MASH edge | -, +T_LO/2, 1000 | -, -T_LO/2, 2001 | -, +T_LO/2, 2001 |
| settling from the release (us) | 10.33 | 11.03 | 10.01 |
| lead + settling (us; the row's 12) | 11.23 | 11.93 | 10.91 |

These figures stand on a release phase of +-T_LO/2, i.e. on the divider releasing on a chosen LO edge.
This tree's mmd does not (its sync port is unconnected), so the bench now prints that sum as
`relock_if_sync_us` and gives no relock_us: the row stays open (`signoff/pending` meelo:spec:relock,
mmd-sync). The wake on transistors (`make wake`, `model/wake.py`: the loop deck at ss started as a wake,
the filter drooped 18 ppm, the PFD released as `rtl/standby.sv` does) shows why: with the divider
running free the first compared edge came -5.04 ns off, no slip over 37 cycles, vtune within 1.4 % of
the model (wake bench, ss, on 3da49d5's tree: the gear measured Icp x3.76, R1 x0.504; 48.9 CPU-minutes;
on 84ca873 with the old gear -5.04 ns and 2.3 %).

What is built for it:
- `rtl/standby.sv`: the gear from the release, fast (the pump's Icp x4) for T_FAST = 700 reference
  cycles (9.33 us) and fast_r (the filter's R1/2) 37 cycles longer. Ending both at once leaves C2 off C1
  by the gear's ripple, a step the narrow loop then takes ~10 us to settle; the two-step end takes
  2-5 us off the worst case in the model. The length is the model's choice at ss, and the optimum is narrow: 650 cycles give 14.85 us of
  settling at ss against 700's 11.03 (docs/failures.md).
- `lf`: the gear's switch (R-11), a 6u/12u transmission gate in a leg across R1 whose gates sit at C1's
  level when off, so its width costs no leakage: R1 in fast 0.494-0.504 of R1 over 0.30-0.85 V at tt, ss
  and ff (lf_gear bench, commit 176dcc0's tree), its own leakage <= 3 pA at 85 C, its charge step
  <= 18 uV. The leg for R1/4 is 4.33 kohm; it is 13.95 kohm for R1/2 while the pump stays at x4.
- `pfd`: the missing-edge hold (R-10): while locked, an up or dn held past an RC timer (~2.6-4.2 ns over
  the corners) resets both flops and holds them until rst, locked low or a falling edge of ref after
  the hold. A lost reference now takes 127.5 / 129.6 / 137.4 fC from the filter (ff / tt / ss), 4.25 /
  4.32 / 4.58 ppm, against 3413.5 fC (113.9 ppm) in 100 ns before (pfd_lost bench, commit 234b8ab;
  pytest applies a patch that takes the hold out and sees 34.7 ppm in its 40 ns run).
- Not taken: the pump's x16 (commit 7865ba6, a second pump of 15x the devices: fast mismatch 1.55 /
  1.94 / 1.79 %, but hold leakage 71.3 pA at ff against 20, its gate lines engaging over ~8 us, the
  normal-mode charge curve -16 % at ss; docs/failures.md). The divider's synchronous release
  (branch h-mmd, commit e44dca8: release on one LO edge, every modulus at 2.4 GHz) is not in the loop yet
  (`signoff/pending` mmd-sync).

## Layout: the drawn divide-by-two

`layout/div2.tcl` is a short Magic Tcl script that places the kit's own device generators (`sg13_lv_nmos`,
`rppd`, `cap_cmim`) for the 29 devices of `blocks/div2.sp`, wires them with straight metal and labels
its ten ports; `layout/gds_fix.py` adds the EXTBlock layer that Magic leaves off its resistors.
`signoff/div2.toml` signs the block off alone (`make drawn`, part of `make test`; figures from `make layout`, commit dc023f8's tree): the kit's KLayout
DRC clean, LVS 29 devices and 10 ports matched, capacitance extracted, and the div2_swing row on the
extracted netlist.

| Figure | tt | ss | ff |
|---|---|---|---|
| div2_swing, extracted (V, >= 0.4; contract drive, 3.74 and 3.88 GHz) | 0.531 | 0.492 | 0.534 |
| div2_swing, schematic (V) | 0.540 | 0.508 | 0.538 |
| load on each tank side, extracted / schematic (fF) | 53.2 / 43.1 | 53.0 / 42.1 | 53.4 / 44.1 |
| I/Q error, extracted, no mismatch (deg) | 0.30 | 0.29 | 0.52 |

- Area 2540.8 um2 (36.2 x 70.1 um), most of it the two 14 um coupling capacitors and the bias
  resistors' legs. Wiring 166.7 fF in all: ip 10.6, in 11.0, qp 12.2, qn 12.4 fF on the outputs,
  3.3 / 3.2 fF on the clock inputs, 11.9 / 13.9 fF on the clock gates gp / gn with 1.75 fF between them.
- For I/Q, the master (I) latch and the slave (Q) mirror each other about one axis, each latch has
  one clock device 3.6 um and one 6.4 um from the axis, so gp and gn reach both alike, and I's buses
  run out to the mirror of the Q dummy's gate stubs, where the divider's clock pair joins I.
- The extracted div2 adds ~10 fF a tank side, which lowers the tank ~0.7 %. Every bench of the models
  configuration (tuning, divider, budget, loop, iq) simulates it: Magic's extraction (`signoff
  extract`) with each transistor's gate stripes written back as one instance of m stripes
  (`layout/merge_fingers.py`, its extracted key in signoff/meelo.toml). That is exact (a tuning point
  at tt reads the same LO to 1e-5, overlap 42.354 against 42.347 %) and spares 49 of 67 model
  instances: Magic's own netlist cost 1.57x the schematic's CPU in a VCO + div2 transient.
- Band plan against the schematic div2 (tuning bench; the range rows above): the top of band 0 falls
  from 2.003 / 1.977 / 2.021 to 1.990 / 1.964 / 2.008 GHz and the bottom of band 15 from 1.807 /
  1.771 / 1.837 to 1.797 / 1.761 / 1.827 GHz at tt / ss / ff (-0.6 to -0.7 %); 1.87-1.94 GHz stays
  covered with 24 MHz or more to spare at each end, and the least overlap is 42.4 / 40.9 / 57.9 %
  (was 42.2 / 40.4 / 58.4).
- The loop on the extracted div2 (loop bench, commit ee0fb1e): locked 1 / 1 / 1 at tt / ss / ff, band
  7 / 4 / 8 at trim 6 / 6 / 7, pull-in 13.77 / 15.76 / 19.32 ps against the model's 15.73 / 15.61 /
  23.22 (12.5 / 1.0 / 16.8 % off), vtune_error_pct 6.5 / 9.2 / 7.1 %, power 6.148 / 4.809 / 7.940 mW.
  `make layout` reruns it at tt.

The iq bench drives the extracted div2 from the transistor VCO (band 4, vtune 0.575 V) into the mmd at
modulus 25, the LO buffer and the mixer-switch gates, and takes Q's fundamental against I's over 3 LO
periods from 2 ns. Two runs of 30 mismatch samples at ss: CI on 83fceef (the netlist the models
configuration simulates, stripes merged as m) and `signoff sim -j 2 signoff/meelo.toml iq --corner ss
--samples 30` on 2a58705 (Magic's unmerged netlist: the same circuit, but each stripe draws its own
mismatch, so the samples are another draw):

| Figure, ss, 30 mismatch samples: CI 83fceef / commit 2a58705 | least | greatest | mean | sigma |
|---|---|---|---|---|
| iq_error_deg, \|error\| (row iq_phase, <= 2) | 0.002 / 0.023 | 0.743 / 1.121 | 0.293 / 0.399 | 0.190 / 0.320 |
| iq_signed_deg, Q's lag less 90 | -0.743 / -1.121 | 0.466 / 0.659 | 0.019 / -0.151 | 0.353 / 0.493 |
| f_lo_ghz | 1.8954 / 1.8954 | 1.9007 / 1.9011 | 1.8979 / 1.8980 | 0.0014 / 0.0014 |
| vco_amp_mv (tank, peak a side) | 487.6 / 487.7 | 494.3 / 494.1 | 491.4 / 491.4 | 1.5 / 1.5 |
| swing_vpp (div2's least pk-pk a side) | 0.489 / 0.475 | 0.548 / 0.532 | 0.517 / 0.506 | 0.016 / 0.014 |

A 17 ns window reads 0.06-0.13 deg more negative than the 2 ns one (samples 1, 2, 3, 13, 24; sample
13 -1.196 deg), and TMAX 1.3 ps agrees with 4.9 ps within 0.004 deg (benches/iq.sp). ~15 s of one core
a sample on 2a58705 (7.7 core-minutes for the 30; 5.5 in CI on 83fceef). A scratch copy with div2's
master cross pair 20 % wider misses the row in all 30 samples (2.41-4.15 deg, 2a58705), so the verdict
can fail. div2's own budget, I/Q error <= 1 deg at 3 sigma (architecture section 2), is not met:
3 sigma about the mean reaches -1.04 / +1.08 deg in CI's draw and -1.63 deg in the other.

`docs/plots/div2_layout.png` is the drawing (`make layout_plot`).

## The LO buffer

The iq bench reads the same 30 samples at the LO buffer's outputs into the mixer-switch gates too (rows
iq_lobuf and lobuf_gates_iq, this project's own): over 3 LO periods from 3 ns, Q's fundamental
against I's for loip - loin and loqp - loqn, and the gates driven under 0.2 vdd and over 0.8 vdd. The
lobuf bench drives the buffer alone from the contract's least swing (0.2 V peak a side) at 1.94 GHz
into its four 16 um gates, with en's gating events at five LO phases; short = 1 runs its steady
window alone, 30 mismatch samples at ss for rows lobuf_duty and lobuf_swing.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| duty, least-largest of 4 (%) | 50.1-50.6 | 50.0-50.2 | 50.5-51.0 | lobuf bench, commit 03cb3c9, no mismatch |
| the same, 30 samples (%) | | 49.2-51.4 | | lobuf bench, short = 1, commit 03cb3c9 |
| loip 10-90 % rise / fall (ps) | 65.0 / 34.7 | 85.0 / 45.7 | 48.9 / 28.6 | lobuf bench, commit 03cb3c9 |
| outputs' own I/Q (deg) | -0.23 | -0.20 | -0.10 | the same runs |
| the same, 30 samples (deg) | | -2.22..+2.07, sigma 1.03 | | lobuf bench, short = 1, commit 03cb3c9 |
| power with ib (mW) | 2.57 | 2.02 | 3.37 | lobuf bench, commit 03cb3c9 (the architecture's budget: 3.0 at tt) |
| pin_load_ratio (a 4 um NMOS gate = 1) | 0.93 | 1.05 | 0.83 | the same runs |
| shortest pulse, gating included (% of a period) | 50.3 | **20.3** | 50.5 | the same runs: at ss the first loqp pulse after the gates open (`signoff/pending` lobuf-ss-gate-open) |
| I/Q at the outputs, 30 samples (deg) | | -2.30..+2.72, 5 over 2 | | iq bench, commit 03cb3c9 (div2's outputs in the same samples: 1.34 at most) |
| outputs' duty in the iq bench, 30 samples (%) | | 46.6-50.8 | | the same runs (3 LO periods) |

On 7d395cf's buffer (self-biased 1 / 2 um inverters fed from the pins through 18 fF) the same benches
gave, at ss: 26 of 30 samples over 2 deg, worst 11.99, and 19 samples with a gate not driven rail to
rail (iq bench); outputs 14.8-50 % off 50 % and 0-3 of 4 switched in every sample (lobuf bench, short =
1); duty 54.5-55.7 % and a shortest pulse of 6.2 % without mismatch. The buffer's own I/Q spread at
ss, ~1 deg (1 sigma), is what keeps iq_lobuf unmet: a self-biased inverter at its trip point has
~0.1 V of overdrive at ss, so its delay follows Vt mismatch; five attempts are in `signoff/pending`.

## Layout: the logic's flow

`flow/config.mk` takes `rtl/` through OpenROAD-flow-scripts on the ihp-sg13g2 platform with the settings
of `signoff help closing`: the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners in one run,
a hold margin of 0.1 ns, clock-tree leaves of 8 and a buffer every 100 um, routing tracks on the
cells' grid (0.48 x 0.42 um, Metal1-Metal5) with 30 % of each layer held back for the detailed router
(half of Metal2), filler cells without decaps. `flow/meelo_logic.sdc`: ref at 13.33 ns, fdiv at 9.5 ns
(DR-6), P's output delay against fdiv so that P is settled 2.6 ns after fdiv's edge at the port
(blocks/mmd.sp: the MMD's first cell reads it 5.5 T_LO - t_cq after fdiv rises at 1.94 GHz), the bus
and the analog controls against ref, the asynchronous inputs bounded into their synchronisers, and the
crossings bounded only into the synchronisers' registers, each named (`*_meta`, `det_rsync`,
`*_cdc`): any other path between the clocks is timed against their edges and fails.
`tests/test_crossings.py` checks on the synthesised netlist that nothing else crosses.

The `flow` bench (`flow/run.py`, `make flow`; no corner: the flow times its own two) runs the flow, the
kit's KLayout DRC deck on its GDS and the kit's KLayout LVS against its netlist, and the two must-fail
copies (`flow/controls/`, each a deliberate test bug): a Metal1 spacing break gives 1 marker (M1.b, the
deck's Metal1 table) and two nets swapped on one instance give 4 LVS mismatches; where either copy
passes, the bench fails (a deck that misses a planted fault cannot judge the block). A missing report, corner or line ends the bench; none reads as 0.
Figures of the flow bench on commit 7537408 (`signoff sim signoff/meelo.toml flow --corner tt`):

| Figure | Value |
|---|---|
| setup slack, slow / fast Liberty (ns) | 0.946 / 1.861 |
| hold slack, slow / fast Liberty (ns) | 0.147 / 0.097 |
| DRC markers / LVS mismatches | 0 / 0 |
| must-fail copies: DRC markers / LVS mismatches | 1 / 4 |
| cells (fill left out) / cell area | 4376 / 70 731 um2 |
| core area / utilisation | 162 130 um2 (~403 x 403 um) / 43.6 % |
| power running, both clocks at 75 MHz (mW, estimate) | 9.48 |
| power in standby as the RTL runs it: fdiv stopped, ref at 75 MHz, inputs static (mW, estimate) | 3.04 |
| power with both clocks gated: leakage (uW, estimate) | 0.95 |
| the bench's CPU (core-minutes): flow 20.5, DRC 17.0 (main tables 4.0, extra rules 12.9 on one core), LVS 2.4 | 42.96 |

The power figures are the flow's estimate at typical (1.2 V, 25 C) on the routed parasitics with
OpenSTA's default activity (inputs toggling 0.1 a cycle, propagated through the logic); they are far
above the logic's 1.0 mW budget of architecture section 2 and its share of the standby target
(`signoff/pending` logic-power): in standby the RTL still clocks its ref-domain registers, most of its 564. The
bench's CPU against the loop bench's at tt, both started together on this session's machine (loop
bench, commit 7537408): 42.96 against 35.4 core-minutes, 1.21 against the issue's 0.75
(`signoff/pending` flow-bench-cost, `docs/cost.md`). `docs/plots/logic_layout.png` is the routed block
(`make logic_layout_plot`).

## Commands

On a fresh machine of this project's kind (ngspice 45 with its shared library, Icarus Verilog,
Yosys, Magic, KLayout with a Python that has its module in `$PYTHON_EXE`, the IHP SG13G2 kit under
`$PDK_ROOT` and `signoff` come with the machine; the Makefile makes the Python venv from
`requirements.txt`):

    make loop CORNER=tt    # the whole transistor loop with the MASH RTL, at one corner (tt, ss, ff)
    make test              # pytest, make drawn, signoff run signoff/meelo.toml, then prints signoff/pending

Also: `make budget CORNER=ss` (blocks measured at the corner, the loop model's rows, and
`docs/plots/pn_ss.png`), `make tuning CORNER=ss` (the range rows), `make logic` (the cocotb cases),
`make plots CORNER=tt`, `make park` (standby entry, parked leakage and wake at 85 C, every corner, held to the relock budget), `make relock` (the relock row at tt, ss and ff at 85 C), `make wake` (the wake on transistors at ss: a design aid), `make flow` (the logic's OpenROAD flow, DRC and LVS), `make logic_layout_plot`, `make drawn` (draws div2 and runs `signoff run signoff/div2.toml`), `make layout`
(`make drawn`, then the loop at tt on the extracted div2), `make layout_plot`. `make loop`, `tuning`,
`budget` and the sign-off draw and extract div2 first: the models configuration simulates it extracted. `.ci/run` installs what is missing, runs `make test` and prints its CPU time
in all and by bench (the sign-off's relock bench runs the park deck at each corner, so `make park` is
not run apart).

## Sign-off

The project needs `signoff` (on PATH; `signoff help`), the sign-off tool that reads
`signoff/meelo.toml`. That file includes `signoff/meelo.limits.toml`, the locked copy of the
specification's limits, which the project never edits. `signoff/div2.toml` signs off the drawn
divide-by-two alone and includes the locked `signoff/div2.limits.toml`. The last line of `signoff run` is the verdict, and only SIGNOFF
PASS is signed off. Today it ends SIGNOFF OPEN: every failing row stands in `signoff/pending` with
its reason, which `make test` prints.

## Layout of the repository

- `blocks/`: one leaf block a file (`bias`, `pfd`, `cp`, `lf`, `vco`, `coil`, `div2`, `mmd_cml`,
  `mmd_cmos`, `lobuf`); `mmd.sp` and `pll.sp` are the levels above. Ports and conventions:
  `docs/blocks.md`.
- `benches/`: `tuning.sp` (range rows), `loop.sp` (the loop deck's body), `div2_swing.sp` (the drawn
  div2's row), `iq.sp` (the I/Q row on the extracted div2, and the same samples at the LO buffer's outputs), `park.sp` and `park_budget.py` (standby at 85 C,
  `make park`; the relock bench runs the park deck too), `oxide.sp` and `oxide_table.py` (every device's oxide against the kit's rating),
`pfd_lost.sp` (the charge a lost reference takes, R-10), `lf_gear.sp` (the filter's gear),
  block benches (`vco`, `div2`, `divider`, `pfd`, `pfd_wake`, `cp`, `cp_linearity`, `bias`, `lobuf`: it also carries the LO buffer's rows lobuf_duty and lobuf_swing), `tmax.inc` (the one TMAX, DR-8), `behavioural/` (the stand-ins that closed the
  loop first).
- `rtl/`: `mash111`, `sequencer`, `band_search`, `lock_detect`, `ref_loss`, `standby`, `regs` and the
  top `meelo_logic`. `tb/`: the cocotb bench (`test_logic.py`, `run_logic.py`, its analog stand-in
  `pll_model.py`, `controls/` the deliberate test bugs of its must-fail cases), the MASH's
  co-simulation top, the lock counts from the model (`settle_from_model.py`), and the trim table:
  `trim_measure.py` (the `trim` and `trim_quarters` benches: local K, VCO C and Icp at a corner),
  `trim_data.json` (their figures, generated, gathered by `trim_table.py collect`) and
  `trim_table.py` (chooses rtl/regs.sv's TRIM_RESET).
- `model/`: `loopeq.py` (the loop's equations), `measure.py` (the blocks measured at a corner),
  `budget.py` and `loop.py` (the two benches), `relock.py` (the relock bench), `wake.py` (the wake on
  transistors, `make wake`), `trajectory.py` (the sampled loop), `mash.py` (the
  MASH's bit-exact twin), `trimtable.py` (reads the logic's trim table), `ngshared.py`, `plots.py`.
  `tests/`: pytest (among them `test_no_machine_paths.py`: no tracked file names a folder of one
  machine).
- `flow/`: the logic's OpenROAD flow: `config.mk`, `meelo_logic.sdc`, `make_tracks.tcl`, `fastroute.tcl`,
  `final_slack.tcl` (each corner's slack after the final report), `power.tcl` (the power estimate),
  `run.py` (the `flow` bench) and `controls/` (the deliberate test bugs of its must-fail copies).
- `layout/`: `div2.tcl` (the drawn divide-by-two, Magic Tcl), `merge_fingers.py` (the extracted
  netlist the models configuration simulates: each transistor's stripes as one instance of m), `gds_fix.py` (EXTBlock on its
  resistors), `render.py` (the layouts' plots).
- `signoff/`: the configurations (`meelo.toml`, `div2.toml`), the locked limits, `pending`. `.ci/`:
  the CI script and its CPU count.
- `docs/`: `blocks.md`, `loop.md`, `review.md` (review table), `failures.md` (design failures),
  `cost.md` (the benches' CPU trials and what was kept), `plots/`.
