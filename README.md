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
bench; the whole transistor loop locks at every corner and follows its model; the budget is measured
from the blocks at each corner; the logic passes its cocotb cases. The bandwidth row misses at tt
with the logic's one trim code a band. Standby, relock, gating, the I/Q row, the drawn divide-by-two, the logic's flow and
the datasheet are later issues (`signoff/pending`).

## Results

Each figure names the run that made it. "X bench, commit C" is `signoff sim signoff/meelo.toml X
--corner c` on commit C; "CI 11a22e1" is `.ci/run` on a clean clone of commit 11a22e1 (empty HOME, 8
cores), whose tuning and divider benches read blocks that have not changed since. `make test` runs
every bench a row reads at every corner (`signoff run`).

Rows of the specification (limits from `signoff/meelo.limits.toml`):

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| lo_low_end | <= 1.87 GHz | 1.808 | 1.771 | 1.838 | CI 11a22e1, tuning bench |
| lo_high_end | >= 1.94 GHz | 2.003 | 1.977 | 2.021 | CI 11a22e1, tuning bench |
| band_overlap | >= 30 % | 35.3 | 34.4 | 51.1 | CI 11a22e1, tuning bench |
| divider_speed | >= 1.94 GHz | 2.4 | 2.4 | 2.4 | CI 11a22e1, divider bench (every modulus 16-31 at 1.94 and 2.4 GHz, from div2 on transistors at the contract's least swing) |
| loop_bandwidth | 120-180 kHz | **115.2 (missed)** | 171.2 | 179.4 | budget bench, commit 5e392d2 (the point nearest an edge of the band, or farthest outside it, of 9; the trim the logic sets, one code a band) |
| phase_margin | >= 55 deg | 60.8 | 58.7 | 61.6 | budget bench, commit 5e392d2 (least of 9 points) |
| pn_1m728 | <= -92 dBc/Hz | -123.3 | -123.2 | -123.7 | budget bench, commit 5e392d2 (estimate) |
| pn_3m456 | <= -111 dBc/Hz | -130.1 | -129.9 | -130.5 | budget bench, commit 5e392d2 (estimate) |
| pn_5m184 | <= -117 dBc/Hz | -133.8 | -133.6 | -134.2 | budget bench, commit 5e392d2 (estimate) |
| pn_5m184_transmit (stretch) | <= -128 dBc/Hz | -133.8 | -133.6 | -134.2 | budget bench, commit 5e392d2 (estimate) |
| jitter | <= 3.5 ps rms | 0.99 | 1.07 | 1.09 | budget bench, commit 5e392d2 (estimate, 10 kHz-10 MHz) |
| ref_spur | <= -42 dBc (ss) | -163.0 | -163.0 | -162.2 | budget bench, commit 5e392d2 (estimate) |
| lock_typical | locked = 1 (tt) | **1** | | | loop bench, commit 5cf3d80 |
| lock | locked = 1 | 1 | 1 | 1 | loop bench, commit 5cf3d80 |
| vtune_follows_model | <= 20 % | 6.9 | 10.3 | 5.3 | loop bench, commit 5cf3d80 |
| power | <= 18 mW (tt) | 6.13 | | | loop bench, commit 5cf3d80 (whole transistor synthesizer in lock, LO buffer and mixer-switch gates included; the logic runs as RTL) |
| logic_failures | 0 | 0 | | | logic bench, commit 8700e9c (24 cocotb cases, must-fail controls among them) |
| logic_cases | >= 8 | 24 | | | logic bench, commit 8700e9c |

Rows not built yet (relock, standby_power, iq_phase, no_runt, the flow's four rows) stand in
`signoff/pending` with their reasons, and so does loop_bandwidth.

The loop locks at every corner: no slip, raw phase error inside +-0.96 ns, P's timing right, and the
pull-in of the 200 ps step within the trajectory row's 20 % of the model's: 12.75 against 15.77 ps
(19.2 %) at tt, 16.43 against 16.38 (0.3 %) at ss, 20.13 against 22.91 (12.2 %) at ff. The model now
takes the PFD + pump's measured charge a cycle against the offset, and the step is placed from the
pump's own static offset (docs/failures.md: the model's pump). At tt the margin is thin and moves with
the modulator's sequence: the same bench on 8700e9c, whose step fell on another edge, gave 14.3 %.

The bandwidth row misses at tt. With the trim the logic can set, one code a band, the loop's gain
follows the local K across the window: K peaks inside it and falls ~12-16 % toward 0.35 and 0.80 V,
and with the corners band 10 spans 1.60:1 in gain against the 1.5:1 of 120-180 kHz, so no table holds
every band (tb/trim_table.py on its measured data). At tt, band 10 at vtune 0.35 V gives 115.2 kHz;
the lock points give 155-165 kHz. It needs a flatter K or a trim that follows vtune
(`signoff/pending`).

Diagnostics:

| Figure | tt | ss | ff |
|---|---|---|---|
| local K over all bands, 0.35-0.80 V (MHz/V at the VCO, tuning bench, CI 11a22e1) | 63.6-99.0 | 64.7-98.8 | 63.9-105.7 |
| tank swing, least peak a side (mV, tuning bench, CI 11a22e1) | 532 | 461 | 599 |
| tmax_bias_ppm (TMAX 4.9 ps against 2.45 ps, tuning bench, CI 11a22e1) | -862 | -823 | -856 |
| loop: band, preset vtune, readings | 8, 0.702 V, 3 | 5, 0.524 V, 2 | 10, 0.605 V, 3 |
| loop: preset_ppm (pre-roll) | 1.11 | 6.45 | 2.44 |
| loop: trim code, Icp (DC) | 7, 24.3 uA | 7, 22.9 uA | 7, 29.7 uA |
| loop: pump's static offset (fdiv late, ps) | -12.2 | -8.9 | -4.3 |
| loop: local K at the preset (MHz/V at the VCO) | 84.0 | 92.6 | 89.2 |
| loop: step_ps (from the locked loop's phase) | 200.06 | 199.95 | 200.02 |
| loop: raw_max_ps | 958.7 | 953.8 | 946.9 |
| loop: power_mw | 6.133 | 4.826 | 7.902 |
| loop: cpu_min (the bench's own, 6 benches at once on 8 cores; limit 35, R-7) | 31.5 | 30.4 | 33.4 |
| budget: bandwidth with the DC Icp, worst point (kHz) | 109.5 | 124.6 | 118.4 |
| budget: edge jitter fdiv / up / dn (ps rms, estimate) | 1.01 / 0.45 / 0.45 | 1.31 / 0.65 / 0.63 | 0.72 / 0.28 / 0.29 |
| budget: ngspice CPU (s) | 748 | 749 | 788 |

At 1.728, 3.456 and 5.184 MHz the VCO leads the phase noise at every corner (budget bench); the
filter's resistors lead between ~30 and 300 kHz. The loop's gain in the budget is the pump's
effective one under the modulator's dither (the slope of its mean charge), ~3-6 % above the DC Icp.
The divider's and PFD's edge jitter and div2's noise are measured (v_n over slew at each stage's
switching bias); the reference's noise (-150 dBc/Hz flat, an external crystal) is the budget's one
stated assumption. `docs/plots/pn_ss.png` shows phase noise by source against the receive mask
(budget bench, commit 5e392d2), `docs/plots/tuning_*.png` the bands and local slope (CI 11a22e1),
and `docs/plots/lock_*.png` the 40 cycles against the model (loop bench, commit 5cf3d80).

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
