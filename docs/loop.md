# The loop bench

`model/loop.py`, run by `make loop CORNER=c` (`signoff sim signoff/meelo.toml loop --corner c`) and by
`signoff run` at every corner. Design review DR-1, DR-2, DR-6 and DR-8 set its method; its docstring
has the steps. In short:

- The deck is `benches/loop.sp` around `blocks/pll.sp`, with the corner's header and cells from
  signoff, the one TMAX of `benches/tmax.inc` (2.4 ps), and the MASH RTL (`rtl/mash111.sv`) in
  d_cosim on fdiv. The channel is DECT carrier 1897.344 MHz: N_int = 25, F = 312392.
- ngspice runs as a shared library (`model/ngshared.py`), so one transient can stop, be read,
  have its sources altered, and resume.
- Session A, the preset: open loop, the pump's output forced through 1 ohm and vtune through 2 kohm from a bench
  source, PFD in reset, pump in hold. After 28 ns of start-up the LO is read from the tank's zero
  crossings over 10 ns, the source moves by a secant step, from the third reading in a band by
  inverse quadratic interpolation (the band steps if the channel is outside 0.35-0.80 V, or lies
  further on where the measured slope has fallen under K_VCO's floor of 60 MHz/V at the VCO; a band
  is entered at most twice), and so on in the same transient until the LO is within 10 ppm of
  N f_ref.
- Session B, the loop: the same deck from the operating point at the preset (filter at vpreset,
  latches given a side, a 100 mV kick across the tank). 10 reference cycles of pre-roll in hold with
  vtune still forced; at 9 cycles the transient stops, the bench reads the pre-roll's LO
  (`preset_ppm`) and its fdiv edges, predicts the fdiv edge after the 10 cycles from the last one and
  the twin's moduli, and places the first reference edge at it + the static offset + 200 ps. Hold,
  the PFD's reset and the forcing switches are released half a reference period before that edge;
  then 40 reference cycles.
- The static offset is the phase the locked loop holds at that edge: the modulator's mean phase over
  the 40 cycles about its phase at the edge (T_LO * mean of sum(N_j - N), from the twin), plus the
  pump's own offset (0 in the first cut; the pump bench expects ~8 ps).
- Verdict (DR-1): `locked = 1` when no cycle slips, every raw phase error is inside +-2 ns, and the
  phase error less T_LO * sum(y - F/2^20) (about its mean over the 40 cycles) is between 0 and 200 ps
  at the last 4 edges. y comes from the P stream of d_cosim, the P loaded on each fdiv edge (read 1 ns after it);
  `p_timing_ok` checks it against the LO cycles counted in each division cycle, `mash_twin_ok`
  against `model/mash.py`.
- Diagnostics: `preset_search_ppm` (session A), `preset_ppm` (the pre-roll of session B),
  `step_ps` (the corrected error at the first edge), `step_raw_ps`, `static_offset_ps`,
  `edge_prediction_ps` (predicted against simulated fdiv edge), `raw_max_ps`, `corrected_last_ps`,
  `tmax_ps`, `preset_s` and `wall_s`. `lock_trace.csv` in the run folder has the 40 cycles (raw and
  corrected error, vtune just before each reference edge, y) for `model/plots.py` and, later,
  `model/trajectory.py`.
- `power_mw` is the mean supply power of the whole transistor synthesizer, the LO buffer and its
  four mixer-switch gates included, over the 40 cycles. The logic (MASH, and later the rest) runs
  as RTL and is not in it: its 1 mW budget stands until the flow gives a gate-level figure.

## How the loop was closed: behavioural first, then one block at a time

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
