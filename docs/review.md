# MEELO review table

The design review of the plan (DR-1 ... DR-8, in the shared design review) and the second review's
cases (filed as an issue), each with the test or run that covers it and its status. "Covered" names a
run that was made; "later" names the part of the work that will cover it.

## Design review of the plan

| DR | Fault | Covered by | Status |
|---|---|---|---|
| DR-1 | Lock windows narrower than the modulator's phase wander | Loop bench (`model/loop.py`): raw window +-2 ns, judged on the phase error less T_LO*sum(y - F/2^20) from the d_cosim stream; `pfd` has its `win` output (+-2 ns). The cocotb case "no false loss over 1e4 MASH cycles" comes with `lock_detect`. | bench covered (loop, tt and ff; at ss the divider stalls first); logic later |
| DR-2 | The loop bench does not start in lock | Loop bench: preset searched in the loop deck itself (open loop, vtune forced, to 10 ppm), 10 cycles of pre-roll in hold that cover the tank's, div2's and the bias's start-up, first reference edge at the predicted fdiv edge + static offset + 200 ps; prints `preset_ppm` (measured in the loop's own pre-roll) and `step_ps`. Presetting every node by `.ic` failed (docs/failures.md): device-internal nodes cannot be set. | covered (loop, tt and ff) |
| DR-3 | Band plan gaps, overlap lost at the slow corner | Tuning bench at every corner in sign-off (`lo_min_ghz`, `lo_max_ghz`, `overlap_pct`, K_VCO per band); nearest-band search and its cocotb case come with the logic. The loop bench's preset search leaves a band toward whose channel the slope falls under the 60 MHz/V floor. | tuning covered; logic later |
| DR-4 | Loop gain, filter and bandwidth definition inconsistent | `lf` holds the plan's first-cut values with their loop calculation; the budget rows at both range ends and the middle at every corner come with `model/budget.py`. | later (model) |
| DR-5 | Relock cannot close in 12 us as planned | Ports exist: `pfd` `rst`, `mmd` `sync`, `vco` `park`, `cp` `hold`/`fast`, `lf` `fast`. The relock bench (leakage at 85 C, model, cocotb wake order) comes later. | later (relock) |
| DR-6 | fdiv domain timed at the wrong period; P's edge unstated | `rtl/mash111.sv` registers y and loads P on fdiv's rising edge with one cycle of latency, copied by `model/mash.py`; pytest compares them cycle by cycle; the loop bench checks in the transistor deck that the LO cycles counted in each division cycle equal 16 + the P that the MASH loads on its starting edge (`p_timing_ok`) and that the stream equals the twin (`mash_twin_ok`). The 9.5 ns flow constraint comes with the flow. | covered (pytest; loop, tt and ff); flow later |
| DR-7 | LO gating cannot be runt-free as drawn | `lobuf` gates each output on its own falling edge and clamps it low; the gating bench (8 phases, every corner) comes later. | block built; bench later |
| DR-8 | Trapezoidal step biases the tank frequency | One TMAX in `benches/tmax.inc` (2.4 ps <= T_VCO/100 at the top band), included by the tuning and loop decks; the tuning bench prints the frequency bias of TMAX against TMAX/2 once (`tmax_bias_ppm`). | covered (tuning) |

## Second review (cases read from the plan)

| Case | Finding | Answer | Where |
|---|---|---|---|
| 1 | A channel change never starts a band search | Held for the plan. Not built yet: the rule (on an N_int or F change, or lasting loss of lock, gate the LO and rerun the band search before closing the loop) is in the sequencer's pending entry, with a cocotb channel-change case. | `signoff/pending`: logic-sequencer, cocotb-bench |
| 2 | Relock ~17 us when the divider restarts half an LO cycle off | Held for the plan (hand calculation; not simulated here). Not built yet: the relock bench takes the worst over release phase (+-T_LO/2) and modulator state, and the gear shift is sized for it at the lowest bandwidth. | `signoff/pending`: relock-bench |
| 3 | PFD reset release at wake untimed | Held: `benches/pfd_wake.sp` releases the transistor PFD's reset 0.5 ns after an fb edge that leads ref by 1.3 ns, and up then stays high 12.35 ns (pfd_wake bench, tt). The loop bench already releases the reset and the pump's hold half a reference period before the first reference edge, between edge pairs. The logic's wake order is not built yet: its rule is in the standby entry. | `benches/pfd_wake.sp`, `model/loop.py`; `signoff/pending`: logic-standby |
| 4 | Lock declared while more than a channel off | Held for the plan. Not built yet: lock only after win has held for the model's worst settling time to 2 ppm, cold start and wake apart. | `signoff/pending`: logic-lock-detect |
| 5 | One retiming stage on asynchronous lo_en can make runts | Held for the plan. Still open: `lobuf` retimes once per output (the two-flop synchroniser did not fit the first cut's device budget), and the gating bench with the bisected lo_en time is not built. | `signoff/pending`: lobuf-synchroniser, gating-bench |
| 6 | Range rows use a wider window than the band logic | Held for the plan. Fixed in the benches: the tuning bench measures range and overlap between the vt_lo and vt_hi thresholds (0.35-0.80 V), the stricter reading, and the loop's preset keeps vtune there. Blocking band steps beyond codes 0 and 15 is in the band-search entry. | `benches/tuning.sp`, `model/loop.py`; `signoff/pending`: logic-band-search |
