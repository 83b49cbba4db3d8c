# MEELO review table

The design review of the plan (DR-1 ... DR-8, in the shared design review), the second review's
cases (filed as an issue), the review of the first transistor loop (R-1 ... R-7), the review of the
loop at every corner (R-8 in the first loop's table; R-9 ... R-12 in a table of their own) and the review of the drawn divide-by-two in the loop (R-13 ... R-19), each with the test or
run that covers it and its status.
"Covered" names a run that was made; "later" names the part of the work that will cover it.

## Design review of the plan

| DR | Fault | Covered by | Status |
|---|---|---|---|
| DR-1 | Lock windows narrower than the modulator's phase wander | Loop bench (`model/loop.py`): raw window +-2 ns, judged on the phase error less T_LO*sum(y - F/2^20) from the d_cosim stream; `pfd` has its `win` output (+-2 ns); `lock_detect` counts win, and the cocotb case holds lock over 1e4 MASH-dithered cycles at three fractions with no false loss (modulator phase max 1.136 ns; logic bench, commit 7bcf10b). | covered |
| DR-2 | The loop bench does not start in lock | Loop bench: preset searched in the loop deck itself (open loop, vtune forced, to 10 ppm) from a first guess measured on VCO + div2 at the corner, latches given a side, the pump's bias running through the pre-roll, first reference edge at the predicted fdiv edge + static offset + 200 ps; prints `preset_ppm` and `step_ps`. Presetting every node by `.ic` failed (docs/failures.md). | covered |
| DR-3 | Band plan gaps, overlap lost at the slow corner | Tuning bench at every corner (`lo_min_ghz`, `lo_max_ghz`, `overlap_pct`, dF/dV at 6 points a band); `band_search` picks the nearest band at <= 1/8 step and never steps below code 0 or above 15 (cocotb nearest-band and band-limit cases, logic bench, commit 7bcf10b). | covered |
| DR-4 | Loop gain, filter and bandwidth definition inconsistent | `lf` recomputed from the measured local K and Icp; the logic's trim table, one code a band (rtl/regs.sv, chosen by tb/trim_table.py over the window and the corners from the trim benches' figures), taken by the budget and the loop bench (model/trimtable.py); `model/budget.py` evaluates bandwidth (-3 dB of G, with the pump's effective gain under the MASH) and margin at both range ends, the middle, and vtune 0.35 / 0.80 V at every corner. | covered (budget bench, commit d5f7eb0: bandwidth 127.0-166.4 / 121.2-167.4 / 123.4-170.1 kHz over the nine points at tt / ss / ff, margin >= 58.9 deg) |
| DR-5 | Relock cannot close in 12 us as planned | Ports exist: `pfd` `rst`, `mmd` `sync`, `vco` `park`, `cp` `hold`/`fast`, `lf` `fast`; the logic's standby and wake order with its cocotb cases (logic bench, commit 7bcf10b). The relock bench (leakage at 85 C, model) comes with the relock issue. | logic covered; relock later |
| DR-6 | fdiv domain timed at the wrong period; P's edge unstated | `rtl/mash111.sv` registers y and loads P on fdiv's rising edge with one cycle of latency, copied by `model/mash.py` and `model/trajectory.py`; pytest and a cocotb case compare RTL and twin cycle by cycle; the loop bench checks P's timing in the transistor deck (`p_timing_ok`) and the stream against the twin (`mash_twin_ok`). The flow (`flow/meelo_logic.sdc`) times fdiv at 9.5 ns and P's output delay against fdiv (settled 2.6 ns after its edge, blocks/mmd.sp), with the crossings bounded only into the synchronisers; the flow bench reports slack at the slow and fast Liberty corners (`make flow`, README: the logic's layout). | covered |
| DR-7 | LO gating cannot be runt-free as drawn | `lobuf` gates each output on its own falling edge and clamps it low; the gating bench (8 phases, every corner) comes later. | block built; bench later |
| DR-8 | Trapezoidal step biases the tank frequency | One TMAX in `benches/tmax.inc` (4.9 ps: trap at 50 steps a cycle of the top band, R-7), included by the tuning and loop decks and by model/measure.py's VCO decks; the tuning bench prints the bias of TMAX against TMAX/2 (`tmax_bias_ppm`, -862 ppm at tt, commit 5e88b13); the preset is searched in the loop deck, so the bias is common to the search and the loop. The loop deck keeps ngspice's default trtol (`set xtrtol=7`; with XSPICE devices ngspice would cut it to 1), so its step control is the tuning, VCO and pump decks' too (docs/failures.md). | covered |

## Second review (cases read from the plan)

| Case | Finding | Answer | Where |
|---|---|---|---|
| 1 | A channel change never starts a band search | Built: on an N_int or F change, or a lasting loss of lock, the sequencer gates the LO and reruns the band search before closing the loop (cocotb channel-change case, logic bench, commit 7bcf10b). | `rtl/sequencer.sv`, `tb/test_logic.py` |
| 2 | Relock ~17 us when the divider restarts half an LO cycle off | Built: the relock bench takes the worst over release phase (nine points over +-T_LO/2), droop sign and three MASH states at the row's least bandwidth, and the gear is sized for it at ss (T_FAST 700 + 37 cycles: 11.93 us at ss, relock bench, commit 176dcc0). The +-T_LO/2 needs the divider's synchronous release, not yet in the loop | `model/relock.py`; `signoff/pending`: meelo:spec:relock, mmd-sync |
| 3 | PFD reset release at wake untimed | Built: the standby block releases hold 0.327 us before rst and rst on ref's falling edge, between edge pairs (cocotb wake cases, logic bench, commit 7bcf10b); `benches/pfd_wake.sp` shows what an untimed release does (up held high). | `rtl/standby.sv`, `benches/pfd_wake.sp` |
| 4 | Lock declared while more than a channel off | Built: lock only after win has held for the model's worst settling time to 2 ppm, cold start and wake counted apart: 4995 and 1203 reference cycles (66.6 and 16.0 us, ss, 120 kHz; the wake count 1691 before the relock issue's gear), from model/trajectory.py's sampled loop with the MASH twin and the measured filter, Icp and K (tb/settle_from_model.py); cocotb lock cases with must-fail controls (logic bench, commit 1c4ea79: 24 cases, 0 failures). | `rtl/lock_detect.sv`, `tb/settle_from_model.py` |
| 5 | One retiming stage on asynchronous lo_en can make runts | Held for the plan. Still open: `lobuf` retimes once per output (the two-flop synchroniser did not fit the first cut's device budget), and the gating bench with the bisected lo_en time is not built. | `signoff/pending`: lobuf-synchroniser, gating-bench |
| 6 | Range rows use a wider window than the band logic | Fixed in the benches: range and overlap between the vt_lo and vt_hi thresholds (0.35-0.80 V); the band search never steps below code 0 or above 15 (cocotb case, logic bench, commit 7bcf10b). | `benches/tuning.sp`, `rtl/band_search.sv` |

## Review of the first transistor loop (R-1 ... R-7, in the shared design review)

Runs named as "BENCH bench, commit C" are `signoff sim signoff/meelo.toml BENCH --corner tt|ss|ff` on
that commit; "CI" is `.ci/run` on a clean clone (README, Results).

| R | Finding | Covered by | Status |
|---|---|---|---|
| R-1 | The loop gain can't be held: local K over 10:1, the trim 1.9:1 upward | `vco`: the varactor AC-coupled through cap_cmim in two slices (4:1) whose gates sit at 0.87 and 0.97 vdd, so their C-V knees stagger about the window's middle; the tuning bench prints dF/dV at 6 points a band (local K 70.5-104.7 / 65.3-104.0 / 70.2-110.7 MHz/V at tt / ss / ff over all bands, tuning bench, commit f47f81b; over 0.35-0.80 V a band spans at most 1.30 / 1.35 / 1.36:1, tb/trim_data.json). `bias`: the pump's reference ib_cp from a Vgs/R reference whose R is an rppd of the filter's width, so Icp x R1 at code 7 holds within +1.4 / +0.1 % of tt at ss / ff (bias and cp benches, commit 8f99f08; the constant-gm copy gave +4.3 / +9.1 %). `cp`: Icp ~10-40 uA in 4 b. `lf` recomputed from the measured local K and Icp; the logic's trim table, one code a band, chosen over five vtunes and the corners (tb/trim_table.py: every used band inside 120-180 kHz, worst margin 2.0 kHz); the budget evaluates bandwidth and margin with it at the three channel points and at vtune 0.35 and 0.80 V in each band, every corner | covered (budget bench, commit d5f7eb0: 127.0 / 121.2 / 123.4 kHz at the point nearest an edge at tt / ss / ff). The local K spans +-13 to +-15 % over the window, at the +-15 % aimed at; the margin at ss is 1.2 kHz (band 7 at 0.80 V). The Vgs/R reference holds Icp x R1 at the specification's corners (slow with hot, fast with cold), not at slow-cold or fast-hot (+16 % slow at -40 C, -10 % fast at 27 C; bias bench `--at`) |
| R-2 | At ss the VCO -> div2 -> divider chain gets less signal than its benches assume | VCO tank >= 0.44 V peak a side at ss (0.447 V least, tuning bench, commit 7bf00bf, warm-started points; 0.454 on the cold-started deck of ed59a81; at tt 120 ns runs settle at 521.6 mV, the warm start reads 521.0 and the cold start read 525.9); `div2` clock pairs AC-coupled, `swing_vpp` >= 0.508 V at ss at the contract's least swing and 0.521 V from the transistor VCO (div2 bench, commit b783d77); `mmd_cml` four latches each with its own tail, OTA CML-to-CMOS: every modulus 16-31 at 2.4 GHz at every corner, driven from div2 on transistors at the contract's least swing (divider bench, commit b783d77); in the loop deck at ss the divider gives its fdiv edges and `p_timing_ok` = 1 ; the drawn div2 (layout/div2.tcl) on its extracted netlist at the contract's least swing: swing_vpp 0.531 / 0.492 / 0.534 V at tt / ss / ff, I/Q error 0.30 / 0.29 / 0.52 deg without mismatch (`make layout`, signoff/div2.toml, commit dc023f8's tree) | covered for the VCO, div2 (schematic and drawn), the divider and the I/Q row: every bench of the models configuration simulates the extracted div2 (stripes merged as m, layout/merge_fingers.py); the iq bench drives it from the transistor VCO into its loop loads (worst 0.743 deg over 30 samples at ss, CI 83fceef; 1.121 deg in another draw on Magic's unmerged netlist, commit 2a58705); on it the divider counts every modulus at 2.4 GHz at every corner (divider bench, commits d6399b7 / 780b535) and the loop locks at tt / ss / ff (loop bench, commit ee0fb1e); lobuf and the gating bench come later (`signoff/pending`: lobuf-ss-swing) |
| R-3 | The loop bench's verdict passes a loop that is not there | `model/loop.py` judges the pull-in less the measured pre-roll drift, about the twin's long-run mean, against `model/trajectory.py`'s sampled loop (same MASH sequence, start edge, measured Icp, the PFD + pump's measured charge curve, filter and local K) within 20 %, the step placed from the pump's static offset; `vtune_error_pct` printed. pytest on made waveforms: a dead loop (-20 ... +20 ppm), a half-gain loop and a pump with a 60 ps offset judged against a model without its curve give locked = 0 | covered (pytest; loop bench, commit d5f7eb0: locked 1 / 1 / 1, pull-in 16.7 / 2.7 / 11.4 % off, vtune 6.9 / 10.2 / 5.3 % at tt / ss / ff) |
| R-4 | The pump's dummy buffer can neither supply nor follow its current | `cp`: the dummy node on 5.8 pF of cap_cmim, held by two unity-gain followers (NMOS and PMOS input, 80 uA tails, x4 with fast); `benches/cp_linearity.sp`: net charge per cycle against PFD offset -1.2 ... +1.2 ns at 0.35, 0.575, 0.80 V, codes 0 and 15 and fast, every corner (charge error at +-1 ns, code 15: <= 2.9 %; cp_linearity bench, commit 7297ee8); the budget reads its curve | covered; fast at code 15 misses its mismatch (`signoff/pending`: cp-fast-high-code) |
| R-5 | hold starves the pump's bias, and the loop is judged before it restarts | The loop bench holds the pump's hold low from the operating point on and releases only the PFD's rst and the forcing before the step; the trim is set from the operating point. The logic's wake order: hold released 0.327 us before rst, rst on ref's falling edge (cocotb wake cases, logic bench, commit 7bcf10b) | covered |
| R-6 | The PFD has no delay in its reset | `pfd`: the reset path is a C-element with a keeper and a delay element on its release, and the outputs are gated by the delayed reset (upb a NAND, dn a NOR), so the overlap does not wait for the flops' reset-to-Q; the pfd bench at every corner sweeps the offset through zero (both signs, 0 and +-10 ps): overlap 209.6 / 275.3 / 163.8 ps (tt / ss / ff, inside 150-300), reset margin >= 418 ps, both outputs low after every reset (<= 12 mV), no dead zone (gain at +-10 ps 94-125 % of the slope) (pfd bench, commit 2054467) | covered |
| R-7 | The loop bench costs more than CI can carry | TMAX 4.9 ps (trap at 50 steps a cycle of the top band, `benches/tmax.inc`); ngspice's default trtol kept in the loop deck (`set xtrtol=7`: with XSPICE devices it would be cut to 1); one transient for the preset search, pre-roll, step and 40 cycles; the first guess measured on VCO + div2 so the search starts in its band, the first reading at 60 ns, a low or reversed secant checked on the VCO deck; the trim set from the operating point; `.ci/run` prints the CPU time in all and by bench | open on this session's machine: 40.2 / 38.2 / 39.6 CPU-minutes at tt / ss / ff (loop bench, commit c068ba1, the deck started on the tank's settled orbit), of which the 40 judged cycles ~34.8 at TMAX's 205 points a ns (`signoff/pending` loop-bench-cost); on an earlier machine commit d5f7eb0 took 30.1 / 29.3 / 31.4 |
| R-8 | The bandwidth row stands on a pump-gain credit that the transistor loop contradicts | Built so far: the loop bench measures the loop's gain in its own transient (`model/loop.py`, `loop_gain_check`; a 0 V ammeter at the pump's output in `blocks/pll.sp`): each judged cycle's charge against its PFD offset beside the model's curve there (`pump_gain_ratio`), the LO against vtune over the same cycles against the model's local K (`kvco_ratio`), and the charge a cycle that the model misses at each cycle's own input offset, over Icp (`lock_point_error_ps`). Not built yet: the pump curve measured on the loop's conditions, the trajectory with the VCO's capacitance and current at vtune, the trim table from the measured gain, the spur under the dither, and the bandwidth margin (`signoff/pending`) | open. Loop bench, commit 133cf15, at tt / ss / ff: pump_gain_ratio 0.994 / 0.993 / 0.987, kvco_ratio 1.005 / 1.014 / 0.975 (both inside 0.97-1.03), lock_point_error_ps 12.0 / 19.2 / 10.8 (the same runs' vectors); the pull-in still 14.0 / 0.4 / 17.1 % under the model. The gain the model takes is the transistors' within 1.4 % (pump) and 2.5 % (VCO): the pull-in's shortfall is not a gain error, and the lock point that the model leaves out (~11-19 ps, the gap R-8 names) is the next fault to find |

## Review of the loop at every corner (R-9 ... R-12, in the shared design review; R-8 above)

Built by issue "A quiet park" (R-9, R-12 and the parts of R-11 that the droop budget stands on: the
pump's hold leakage and the divider's standby). "make park on C" is `make park` on commit C:
`signoff sim signoff/meelo.toml park --corner tt,ss,ff --at temp=85`, then `benches/park_budget.py`.

| R | Finding | Covered by | Status |
|---|---|---|---|
| R-9 | Entering standby dumps charge into vtune, and the parked tank leaks into it | `vco`: park holds the tank at vss; the gate-bias resistors' common nodes (vga, vgb) are parted from the decoupled references vba, vbb by PMOS switches, so the decoupling keeps its charge; a park-enabled copy of vtune (two complementary single-stage followers, ~0.2-1 uA a branch from their own reference) drives vga and vgb through transmission gates, so the varactor's gate sits at its channel's level with the coupling MIMs' charge taken from the copy, not from vtune. `cp`: in hold a ~1 uA hold buffer holds dum, pu and pn at out's level, the out-side PMOS pair's well goes to pu, the sensing gates are cut from out, force is two NMOS with its middle on dum. `lf`: the fast switch's PMOS on a well of its own (c1t), both devices small. `mmd_cmos`: an en input that resets out and modout low. The park bench (`benches/park.sp`: vco, coil, div2, lf, cp and bias on transistors at 85 C in the order of `rtl/standby.sv`, the filter at 0.35, 0.575 and 0.80 V) prints the entry's and the wake's step of the filter's charge level through the local K measured in the same deck, and the leakage into the filter at the parked point, by source; `make park` holds them to the budget (`benches/park_budget.py`, pytest on made logs: a miss, a missing figure or corner, an ngspice error each fail). On 9eae77b's park the bench read entry 20.0 / 14.9 ppm at 0.35 / 0.575 V and 52.4 nA (tt, 85 C) | covered (make park on 8cb849a, 85 C, tt / ss / ff: entry 1.29 / 1.11 / 1.41 ppm, wake 1.20 / 0.94 / 1.38 ppm, leakage 6.48 / 2.73 / 20.3 pA in all, pump 3.53 / 1.33 / 11.4, VCO 1.02 / 0.68 / 2.10, worst over the three levels; budget 5, 5, 40, 20, 10). The mmd draws 0.0032 / 0.0034 / 0.0037 uA with en low (divider bench, commit 12e505e; 32.8 / 15.1 / 75.1 before) |
| R-10 | A lost reference leaves dn on until the detector holds the pump | `pfd`: a `locked` input; while locked, an up or dn held past an RC timer (an rppd into an NMOS gate's capacitance, whose corner spread opposes the resistor's) resets both flops and holds them until rst, locked low, or a falling edge of ref after the hold (a clear on the rising edge would lose that edge and hold dn again each cycle). The pfd_lost bench (`benches/pfd_lost.sp`: pfd + cp at code 15 + lf in lock, then the reference stopped low and high) prints the charge that leaves the filter; pytest (`tests/test_pfd_lost.py`) applies `tests/controls/pfd_no_missing_edge_hold.patch` to a copy and sees it rise past 5 ppm | covered (pfd_lost bench, commit 234b8ab: 127.5 / 129.6 / 137.4 fC, 4.25 / 4.32 / 4.58 ppm at ff / tt / ss; main's pfd through the patch at tt: 3413.5 fC, 113.9 ppm in 100 ns; pytest 4.32 against 34.7 ppm in 40 ns). The pfd bench's overlap, reset margin and win unchanged at locked 0 and 1 (210.3 / 276.5 / 164.4 ps). Open: the latch's least set point has ~0.1 ns over the ~2.5 ns that must pass at ff (`signoff/pending` pfd-hold-margin); pfd_wake at ss no longer shows its case (pfd-wake-ss) |
| R-11 | The wake cannot relock in 12 us with the planned release and gear shift | The relock bench (`model/relock.py`, `make relock`, row relock at 85 C: the park deck, the filter and the pump's gear measured, the cocotb wake order, then the settle model at the row's least bandwidth, worst over nine release phases in +-T_LO/2, droop sign and three MASH states). `rtl/standby.sv`: the gear ends in two steps (the pump's fast, then the filter's fast_r 37 cycles later: ending both at once left a step of several ppm that the narrow loop took ~10 us to settle). `lf`: the gear's switch, R1 in fast 0.494-0.504 of R1 at R1/2 (its leg for R1/4 is 4.33 kohm), leakage <= 3 pA. pytest (`tests/test_relock_model.py`): the gear cut to 3 us by a patch on a copy of rtl/standby.sv takes the model at ss past 12 us. The wake on transistors (`make wake`, `model/wake.py`) | open. The pump's x16 was built and not taken (hold leakage 71.3 pA at ff, its engagement over ~8 us, the normal-mode curve -16 % at ss: commit 7865ba6, `signoff/pending` cp-fast-high-code), so the gear is bandwidth x2 (Icp x4, R1/2) held 700 cycles; the divider's synchronous release is built on its own and not merged (mmd-sync). At +-T_LO/2 the model gives 11.23 / 11.93 / 10.91 us at tt / ss / ff (relock bench, commit 176dcc0); the bench now gives no relock_us while the mmd has no synchronous release. The wake bench at ss (commit 84ca873, the free-running divider, the old gear): no slip over 37 cycles, vtune within 2.3 % of the model, release phase -5.04 ns |
| R-12 | The VCO's off bank switches and varactor gates see more than a thin oxide's rating | The oxide bench (`benches/oxide.sp`, `benches/oxide_table.py`: vco + coil + extracted div2 + lobuf driving its four mixer-switch gates, band code 0 at vtune 0.35 V, every lv MOS device's largest gate-to-source, gate-to-drain and gate-to-bulk voltage over two settled LO periods against the model card's 1.6 V, read from the card at each run; the kit's process specification gives 1.65 V at 125 C). `vco`: each off switch node held at vdd/2 through a weak transmission gate from two like rppd (opened with en low and park), in place of a PMOS to vdd: the off nodes stay 0.149-1.198 V at ff, inside the rails. Before (9eae77b's bank): 1.701 / 1.519 / 1.609 V at ff / ss / tt (the MSB switch's gate to drain), 18 devices over at ff | covered for gate to channel and gate to drain: largest 1.325 V (vco, the varactor's small slice), 1.260 (div2), 1.322 (lobuf) at ff, 1.166 / 1.140 / 1.163 at ss (oxide bench, commit 99f27e3). Open: that slice's gate to bulk, 1.675 V at ff against the card's VGB_MAX (`signoff/pending` vco-varactor-oxide); the range rows hold (tuning bench, commit 99f27e3: 1.798 / 1.761 / 1.827 and 1.990 / 1.964 / 2.009 GHz, overlap 55.4 / 46.7 / 75.1 %) |

## Review of the drawn divide-by-two in the loop (R-13 ... R-19, in the shared design review)

Read at that review: the changes from 2f7923c to 3693121. Run there: `.ci/run` on a clean clone of
3693121 (exit 0, 24.7 minutes of wall time, 108.0 core-minutes, every loop figure equal to the
project's CI) and the loop bench at tt on 3693121 and on 2f7923c side by side on one machine (17.15
against 18.0 core-minutes). R-16 ... R-19 were found after the flow issue was filed; they go to the
issue that next changes the loop bench or the VCO, each with the review's test.

| R | Finding | Covered by | Status |
|---|---|---|---|
| R-13 | Runs named by a folder of one machine | Every run that README, `docs/`, `signoff/pending` and the comments of `benches/` and `model/` cite is named by its commit and command ("loop bench, commit c068ba1" is `signoff sim signoff/meelo.toml loop --corner tt` on c068ba1; a scratch run by its deck's commit and the commit whose message records it), in place of the run folders of one machine; `tests/test_no_machine_paths.py` lists the tracked files (`git ls-files`) and fails naming each file and line that holds a folder under /work, /home or /root or a run folder under /tmp, with a case that must fail (a made text holding such a run folder is reported); without git it fails | covered (pytest) |
| R-14 | Cost history inside the model | The solver, step and run-length trials of the loop, budget, tuning, divider, div2_swing, iq and div2 decks, with their side-by-side timings, in `docs/cost.md` (one section a bench: what was tried, the figures, the run by commit and command, what was kept and why); the code keeps a line or two on why each deck is as it is, naming the run's commit; only comment lines of `model/` and `benches/` changed | covered (reading) |
| R-15 | The order of the remaining work: the unbuilt rows (relock, no_runt, the flow's four), standby and the datasheet waited behind the bandwidth-margin work | The flow is built (`flow/`, issue "The logic's OpenROAD flow": flow_setup, flow_hold, flow_drc, flow_lvs met, README), then the park (R-9, R-12, issue "A quiet park": the park bench and the oxide bench); next wake (R-11, the relock row), gating (the no_runt row, with R-10's lost reference), standby (standby_power), the datasheet; the bandwidth margin beyond 120-180 kHz (R-8's remaining parts, R-18) last | open until those land |
| R-16 | The settling check admits the drift that the verdict is sensitive to: two 8 ns readings within 2 ppm pass, ~0.25 ppm/ns, against a pull-in of ~16 ps judged to +-3 ps | Not built: the trend read at the final vtune over >= 40 ns and its phase carried into the drift and the model's f0 | open, not yet filed into an issue's work. Test: a made drift of tau = 100 ns, 1.4 ppm a window, judged not settled |
| R-17 | The 200 ps step is placed from the model's lock point, 12.3 / 19.4 / 11.0 ps from the transistor loop's (lock_point_error_ps, loop bench, commit c068ba1) | Not built: the step placed from the transistors' own charge balance | open, not yet filed into an issue's work. Test: lock_point_error_ps <= 2 at every corner |
| R-18 | loop_bandwidth at ss and ff stands on the model's gain: the loop bench's gain product 0.976 / 0.975 (pump_gain_ratio x kvco_ratio, loop bench, commit c068ba1) on 121.4 / 122.1 kHz (budget bench, commit ee0fb1e) gives ~118.5 / ~119.1 kHz at the channel's lock point | Not built: the trim table from the measured ratios, or the filter recentred so that the nine points sit in 126-171 kHz | open, not yet filed into an issue's work. Test: the budget at ss and ff >= 126 kHz |
| R-19 | The VCO's start-up margin is ~1.9x, not the ~7x its comment states (a start from rest at ss, band 15, vtune 0.35 V: the shared design review's figure, from a run it does not name by commit) | Not built: the comment corrected; a start-from-rest case in the vco bench that prints the margin | open, not yet filed into an issue's work. Test: the margin >= 2.5x at a coil Q of 8, printed at every corner |

## Faults found between reviews

| Fault | Covered by | Status |
|---|---|---|
| Divider miscounted at ff from ~50 C: dynamic mmd_cmos, mmd_cml's toggle without regeneration | Row divider_speed_pvt: every modulus at 1.94 GHz at 12 supply-temperature crossings (divider bench, commit 004b062) | covered |
| LO buffer at ss with mismatch: gates stuck, duty far from 50 % | Rows lobuf_duty, lobuf_swing, lobuf_gates_iq (commit 03cb3c9); iq_lobuf still misses, 5 of 30 | covered; I/Q at the outputs pending |
