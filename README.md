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

State: issue "Logic, model and every corner". Every analog block works at tt, ss and ff on its
bench; the loop model and its budget are measured from the blocks at each corner; the logic passes
its cocotb cases. Standby, relock, gating, the I/Q row, the drawn divide-by-two, the logic's flow and
the datasheet are later issues (`signoff/pending`).

## Results

Each figure names the run that made it. "X bench" is `signoff sim signoff/meelo.toml X --corner C`
on the commit named; `make test` runs every bench a row reads at every corner (`signoff run`).

Rows of the specification (limits from `signoff/meelo.limits.toml`). Figures from `.ci/run` on a
clean clone of commit 11a22e1 (empty HOME, 8 cores; "CI" below), unless the row says otherwise.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| lo_low_end | <= 1.87 GHz | 1.808 | 1.771 | 1.838 | CI, tuning bench |
| lo_high_end | >= 1.94 GHz | 2.003 | 1.977 | 2.021 | CI, tuning bench |
| band_overlap | >= 30 % | 35.3 | 34.4 | 51.1 | CI, tuning bench |
| divider_speed | >= 1.94 GHz | 2.4 | 2.4 | 2.4 | CI, divider bench (every modulus 16-31 at 1.94 and 2.4 GHz, from div2 on transistors at the contract's least swing) |
| loop_bandwidth | 120-180 kHz | 138.7 | 163.5 | 163.7 | CI, budget bench (the point nearest an edge of the band, of 9) |
| phase_margin | >= 55 deg | 61.4 | 59.2 | 61.9 | CI, budget bench (least of 9 points) |
| pn_1m728 | <= -92 dBc/Hz | -123.3 | -123.1 | -123.7 | CI, budget bench (estimate) |
| pn_3m456 | <= -111 dBc/Hz | -130.1 | -129.9 | -130.5 | CI, budget bench (estimate) |
| pn_5m184 | <= -117 dBc/Hz | -133.8 | -133.6 | -134.2 | CI, budget bench (estimate) |
| pn_5m184_transmit (stretch) | <= -128 dBc/Hz | -133.8 | -133.6 | -134.2 | CI, budget bench (estimate) |
| jitter | <= 3.5 ps rms | 1.85 | 1.40 | 0.98 | CI, budget bench (estimate, 10 kHz-10 MHz) |
| ref_spur | <= -42 dBc (ss) | -173.8 | -170.0 | -166.7 | CI, budget bench (estimate) |
| lock_typical | locked = 1 (tt) | **1** | | | CI, loop bench |
| lock | locked = 1 | 1 | **0 (missed)** | **0 (missed)** | CI, loop bench |
| vtune_follows_model | <= 20 % | 19.8 | **36.1 (missed)** | 18.8 | CI, loop bench |
| power | <= 18 mW (tt) | 6.10 | | | CI, loop bench (whole transistor synthesizer in lock, LO buffer and mixer-switch gates included; the logic runs as RTL) |
| logic_failures | 0 | 0 | | | CI, logic bench (19 cocotb cases, 3 of them must-fail controls) |
| logic_cases | >= 8 | 19 | | | CI, logic bench |

Rows not built yet (relock, standby_power, iq_phase, no_runt, the flow's four rows) stand in
`signoff/pending` with their reasons.

At every corner the loop's raw phase error stays inside +-0.95 ns (raw_max_ps) and P's timing is
right (p_timing_ok), but at ss and ff it pulls the 200 ps step in faster than its model:
20.0 ps against 13.6 (47 % off) at ss and 32.8 against 24.1 (36 %) at ff, against the row's 20 %; tt
is inside it (20.1 against 16.9, 18.8 %). The cause is not traced yet. At ss the preset search
converged in two readings and the step came 66 ns after the start, while the VCO + div2 + bias deck
still moves by +15-23 ppm between 30-80 ns and 100-150 ns after its start-up kick (scratch runs at
ss, band 5), which the bench takes for pull-in; at ff the search ran 218 ns and the excess remains,
so the loop gain that the model takes (the pump's charge near zero offset, the local K at the
preset) is the other suspect. `signoff/pending` has it (meelo:spec:lock,
meelo:spec:vtune_follows_model).

`.ci/run` on commit 11a22e1: exit 0, `make test` 3323 s of wall time on 8 cores, 182.8 core-minutes
of CPU (loop bench 42.6 / 27.1 / 48.8 at tt / ss / ff, budget 23.8, divider 21.0, tuning 15.7, logic
0.8, the rest 3.1), SIGNOFF OPEN with 15 of 24 items passed and every failing one pending. The loop
bench stays over its 35 minutes a corner at tt and ff (pending loop-bench-cost).

Diagnostics (CI, 11a22e1):

| Figure | tt | ss | ff |
|---|---|---|---|
| local K over all bands, 0.35-0.80 V (MHz/V at the VCO, tuning bench) | 63.6-99.0 | 64.7-98.8 | 63.9-105.7 |
| tank swing, least peak a side (mV, tuning bench) | 532 | 461 | 599 |
| tmax_bias_ppm (TMAX 4.9 ps against 2.45 ps, tuning bench) | -862 | -823 | -856 |
| loop: band, preset vtune | 8, 0.694 V | 5, 0.519 V | 10, 0.598 V |
| loop: preset_ppm (pre-roll), readings | 8.72, 6 | 2.84, 2 | 2.00, 6 |
| loop: trim code, Icp | 7, 24.3 uA | 6, 21.0 uA | 7, 29.7 uA |
| loop: local K at the preset (MHz/V at the VCO) | 84.6 | 92.6 | 88.6 |
| loop: model bandwidth, margin | 142.5 kHz, 61.8 deg | 153.0 kHz, 60.0 deg | 162.0 kHz, 62.1 deg |
| loop: step_ps | 199.98 | 199.99 | 199.99 |
| loop: pull-in, transistors / model (ps) | 20.12 / 16.94 (18.8 %) | 20.00 / 13.58 (47.3 %) | 32.83 / 24.09 (36.3 %) |
| loop: raw_max_ps | 950.0 | 941.2 | 943.7 |
| loop: p_timing_ok | 1 | 1 | 1 |
| loop: power_mw | 6.101 | 4.792 | 7.866 |
| loop: cpu_min (the bench's own; limit 35, R-7) | 42.7 | 27.1 | 48.8 |
| budget: ngspice CPU | 8.2 min | 8.5 min | 8.2 min |

At 1.728, 3.456 and 5.184 MHz the VCO leads the phase noise at every corner (budget bench); the
filter's resistors lead between ~30 and 300 kHz. The reference's noise (-150 dBc/Hz flat) and the
divider's and PFD's edge jitter (0.2 and 0.1 ps) are stated assumptions of the budget, not
simulated. `docs/plots/pn_ss.png` shows phase noise by source against the receive mask (make budget
CORNER=ss, commit af240b9), `docs/plots/tuning_*.png` the bands and local slope, and
`docs/plots/lock_*.png` the 40 cycles against the model.

## Commands

On a fresh machine of this project's kind (ngspice 45 with its shared library, Icarus Verilog,
Yosys, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff` come with the machine; the Makefile makes
the Python venv from `requirements.txt`):

    make loop CORNER=tt    # the whole transistor loop with the MASH RTL, at one corner (tt, ss, ff)
    make test              # pytest, then signoff run signoff/meelo.toml, then prints signoff/pending

Also: `make budget CORNER=ss` (blocks measured at the corner, the loop model's rows, and
`docs/plots/pn_ss.png`), `make tuning CORNER=ss` (the range rows), `make logic` (the cocotb cases),
`make plots CORNER=tt`. `.ci/run` installs what is missing, runs `make test` and prints its CPU time
in all and by bench.

## Sign-off

The project needs `signoff` (on PATH; `signoff help`), the sign-off tool that reads
`signoff/meelo.toml`. That file includes `signoff/meelo.limits.toml`, the locked copy of the
specification's limits, which the project never edits (`signoff/div2.limits.toml`, locked too,
waits for the drawn divide-by-two). The last line of `signoff run` is the verdict, and only SIGNOFF
PASS is signed off. Today it ends SIGNOFF OPEN: every failing row stands in `signoff/pending` with
its reason, which `make test` prints.

## Layout of the repository

- `blocks/`: one leaf block a file (`bias`, `pfd`, `cp`, `lf`, `vco`, `coil`, `div2`, `mmd_cml`,
  `mmd_cmos`, `lobuf`); `mmd.sp` and `pll.sp` are the levels above. Ports and conventions:
  `docs/blocks.md`.
- `benches/`: `tuning.sp` (range rows), `loop.sp` (the loop deck's body), block benches (`vco`,
  `div2`, `divider`, `pfd`, `pfd_wake`, `cp`, `cp_linearity`, `bias`, `lobuf`), `tmax.inc` (the one
  TMAX, DR-8), `behavioural/` (the stand-ins that closed the loop first).
- `rtl/`: `mash111`, `sequencer`, `band_search`, `lock_detect`, `ref_loss`, `standby`, `regs` and the
  top `meelo_logic`. `tb/`: the cocotb bench (`test_logic.py`, `run_logic.py`, its analog stand-in
  `pll_model.py`) and the MASH's co-simulation top.
- `model/`: `loopeq.py` (the loop's equations), `measure.py` (the blocks measured at a corner),
  `budget.py` and `loop.py` (the two benches), `trajectory.py` (the sampled loop), `mash.py` (the
  MASH's bit-exact twin), `ngshared.py`, `plots.py`. `tests/`: pytest.
- `signoff/`: the configuration, the locked limits, `pending`. `.ci/`: the CI script and its CPU count.
- `docs/`: `blocks.md`, `loop.md`, `review.md` (review table), `failures.md`, `plots/`.
