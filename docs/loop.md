# The loop bench

`model/loop.py`, run by `make loop CORNER=c` (`signoff sim signoff/meelo.toml loop --corner c`) and by
`signoff run` at every corner. Design review DR-1, DR-2, DR-6, DR-8 and R-3, R-5, R-7 set its method;
its docstring has the steps. In short:

- The deck is `benches/loop.sp` around `blocks/pll.sp`, with the corner's header and cells from
  signoff, the one TMAX of `benches/tmax.inc` (4.9 ps: trap at 50 steps a cycle of the top band), and
  the MASH RTL (`rtl/mash111.sv`) in d_cosim on fdiv. The channel is DECT carrier 1897.344 MHz:
  N_int = 25, F = 312392. ngspice runs as a shared library (`model/ngshared.py`), so one transient
  can stop, be read, have its sources altered, and resume.
- Before the transient, at the corner: the filter's elements fitted to the lf block's simulated
  admittance (`measure.filter_values`), and the first guess: band, vtune and slope measured on VCO +
  coil + div2 + bias (`first_guess`), so the loop deck starts in the channel's band. The pump's trim
  is the code the logic sets for that band (trim = table[band], `rtl/regs.sv`'s reset table read by
  `model/trimtable.py`), set from the operating point on. At that code and the first guess's vtune the PFD + pump's net charge a cycle is measured
  against the offset d = t_fdiv - t_ref (7 offsets over +-1.2 ns, `pump_curve`, the pump with its bias
  block, ref and fb through kit gates, one transient of a cycle at each offset in turn after one at the
  first); `pump_offset` finds where its mean over the modulator's phase
  is zero: the locked loop's static offset (`pump_offset_ps`).
- One transient, with ngspice's trtol kept at its default 7 (`set xtrtol=7`: with the d_cosim in the
  deck ngspice would cut it to 1, a step control unlike the other decks'): the pre-roll with the
  preset search (vtune forced through 1 kohm, the pump's output and the filter's inner nodes through
  1 ohm; the tank, the coil and every net of vco and div2 started on their settled orbit, taken from a
  VCO + coil + div2 + bias deck run 100 ns at the first guess's band and vtune from the tank's common
  mode in oscillation; the first reading from 10 ns, the LO read from the tank's zero
  crossings over 8 ns; secant, then inverse quadratic steps, a low or reversed secant checked on the
  VCO deck, until the LO is within 10 ppm of N f_ref and a reading at the same vtune in the window
  before agrees within 2 ppm, so the LO read is the settled one), with the pump's
  hold low from the operating point, so its bias runs through the whole pre-roll (R-5) and the PFD in
  reset. Then the step: the bench reads the fdiv edges so far, predicts the next ones from the twin's
  moduli, places the first reference edge at one of them + the static offset (the pump's and the
  modulator's long-run mean) + 200 ps, and releases
  only the PFD's reset and the forcing half a reference period before it; then 40 reference cycles.
- The model: `model/trajectory.py`, the sampled loop with the same MASH sequence and latency, the
  same start edge and the pre-roll's measured frequency, with the measured Icp (at the trim code and
  the preset's vtune), the pump's charge curve (Icp between the edges and the rest of the curve's
  charge at the later edge), filter and local K (`measure.kvco_local` at the preset).
- Verdict (DR-1, R-3): `locked = 1` when no cycle slips, every raw phase error is inside +-2 ns, and
  the pull-in (the phase error less T_LO * sum(y - F/2^20), taken about the twin's long-run mean, less
  the drift of the measured pre-roll frequency) is within 20 % of the model's (`pullin_ps`,
  `pullin_model_ps`, `pullin_error_pct`). `vtune_error_pct` = 100 max_k |v_tr[k] - v_model[k]| /
  max_k |v_model[k] - v_model[0]|, vtune time-averaged just before each reference edge (architecture
  section 5). `p_timing_ok` checks P against the LO cycles counted in each division cycle,
  `mash_twin_ok` the d_cosim stream against `model/mash.py`.
- `power_mw` is the mean supply power of the whole transistor synthesizer, the LO buffer and its
  four mixer-switch gates included, over the 40 cycles; the logic runs as RTL and its 1 mW budget is
  not in it. `cpu_min` is the bench's own CPU time, its ngspice runs included; beside it the loop
  transient's accepted time points and Newton iterations (`tran_points`, `newton_iters`, ngspice's
  rusage), the pre-roll's share (`preroll_points`, `preroll_iters`, `preroll_cpu_min`), the session's
  own CPU (`session_cpu_min`) and each measurement deck's (`decks_cpu_min`, and a line by deck).
- The loop's gain in its own transient (R-8, `loop_gain_check`): a 0 V source in series with the
  pump's output (`Vcps` in `blocks/pll.sp`, an ammeter) gives each judged cycle's charge, its current
  integrated over the reference period centred on the cycle's ref edge. Against that cycle's PFD offset
  (up's rise less dn's at mid-rail, the deck's own edges) it stands beside the model's charge at the
  same offset (the pump curve at d = -(up - dn)): `pump_gain_ratio` is the least-squares slope of the
  measured against the model's charge over the 40 cycles. The curve's abscissa is the offset at the
  PFD's inputs; at each cycle's own input offset (its ref and fdiv edges) the mean of the measured less
  the model's charge is `pump_lock_charge_fc`, and over Icp `lock_point_error_ps`: the shift of the lock
  point that the model leaves out. The LO (half the tank's frequency, from its rising zero crossings)
  and vtune, each averaged over the same windows, give the slope of the LO against vtune:
  `kvco_ratio` is that over the local K the model uses.
- `lock_trace.csv` in the run folder holds the 40 cycles (raw, corrected and model errors, drift,
  vtune and the model's vtune, y; the PFD offset, measured and model charge, the cycle's LO and vtune)
  for `model/plots.py` (`docs/plots/lock_tt.png`, `lock_ss.png`).

## How the first transistor loop was closed: behavioural first, then one block at a time (first issue)

The stand-ins in `benches/behavioural/` closed the loop first; each block then replaced its stand-in
in turn, with the loop rerun after each swap (`python3 model/loop.py --header H --netlist N --dir D
--behavioural LIST`, tt header, on the blocks as committed). The early runs used earlier forms of the
bench (separate runs per preset trial, then the two sessions without the forcing through the
pre-roll), so their `preset_ppm` is the search's.

| step | on transistors | bench form | preset ppm | step_ps | corrected error at cycle 39 (ps) | locked |
|---|---|---|---|---|---|---|
| S0 | none (all stand-ins) | two sessions, forced pre-roll | +5.0 | 201.2 | 186.4 | 1 |
| S1 | div2 | one run per trial | -0.3 | 200.1 | 178.9 | 1 |
| S2 | + lf | two sessions | -0.2 | 199.5 | 182.6 | 1 |
| S3 | + bias | two sessions | -0.4 | 199.5 | 182.4 | 1 |
| S4 | + pfd | two sessions | -0.4 | 200.6 | 182.5 | 1 |
| S5 | + lobuf | two sessions | -0.2 | 198.2 | 182.6 | 1 |
| S6 | + cp | two sessions | -0.2 | 198.2 | 187.4 | 1 |
| S7 | + vco, coil | two sessions, pre-roll forced through 1 ohm | -5.1 | 201.1 | 212.9 | 0 |
| S7 | + vco, coil, again | two sessions, vtune forced through 2 kohm | -8.7 | 200.9 | 188.8 | 1 |
| S8 | + mmd_cml, mmd_cmos (all) | two sessions | +89.0 | 200.0 | 211.7 | 0 |
| S8 | + mmd_cml, mmd_cmos (all), again | two sessions, vtune forced through 2 kohm, P loaded on the fdiv edge (commit acc7f8a, `signoff sim ... loop`) | -8.7 | 199.8 | 187.4 | 1 |
| S8 | all, again | two sessions, vtune forced through 2 kohm, P taken before the edge | -8.7 | -327.3 | 661.0 | 0 |
| S8 | all, P loaded on the edge | as above, commit b5d6ee2 | not finished in this session | | | |

S8's first run missed: the pre-roll ran 89 ppm off the preset that the search had found (-6 ppm),
so the error grew 1.2 ps a cycle and ended above the step. The search forces vtune; the pre-roll
did not, and when the tank starts the MOS varactor's mean channel charge moves onto the filter's
small C3 (2.8 pF), which then relaxes through R3 (53 kohm, ~150 ns). Forcing vtune through the
pre-roll, as in the search, and releasing it with hold cured that, but S7 then showed the released
tank ~110 ppm fast: forced through 1 ohm, vtune lost the ripple that the varactor's current makes on
C3, and with it a 1.4 mV shift of its mean. Forcing vtune through 2 kohm (and the pump's output
through 1 ohm), in the search and the pre-roll alike, fixed both (docs/failures.md). The next S8
run placed its step 527 ps (one LO period) off: the bench took the P held before an fdiv edge as the
one that sets the cycle, where the transistor divider reads the P loaded on that edge (the
behavioural divider had read the earlier one). Its waveforms agree with the corrected convention on
every cycle; the run on it had not finished when the session ended.

The same bench at the other corners (commit acc7f8a; ss with the 7092b47 preset search): ff locks
(band 11, 0.3856 V, pre-roll -1.7 ppm, step 199.9 ps, 177.1 ps at the 40th edge); at ss the divider
stalls in the pre-roll and the bench reports `locked = 0` (docs/failures.md).
