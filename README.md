# MEELO

MEELO is the receive LO synthesizer of a DECT handset transceiver: a sigma-delta fractional-N
charge-pump PLL that makes a 1.87-1.94 GHz quadrature LO from a 75 MHz reference, on IHP SG13G2
sg13_lv devices at 1.2 V +-5 %, -40 to 85 C. Its analog blocks are hand-written SPICE subcircuits on
the kit's transistors (`blocks/`), its modulator is synthesisable SystemVerilog (`rtl/`) that runs
inside the transistor loop through ngspice's d_cosim, and its benches are plain ngspice decks and
Python scripts (`benches/`, `model/`).

```
 ref 75 MHz ─► PFD ─up/dn─► CP ─► LF (3rd order) ─vtune─► VCO 3.5–4.1 GHz ─► DIV2 (CML) ─► I,Q ─► LOBUF ─► mixer switch gates
               ▲ rst  win      trim, hold,  fast          ▲ band[3:0], park        │I        Q│          ▲ lo_en, one gate per output
               │ fdiv ≈ 75 MHz  vt_lo/hi                                           ▼          ▼ (matched dummy)
               └──────────── MMD: 2/3 CML ─ 2/3 TSPC ×3 (16–31), retimed ◄── P = N[k]−16 ◄── MASH 1-1-1, 20 b (clock fdiv)
```

State: issue "the whole loop at typical, on first-cut transistors, locking in CI". Every analog
block is first-cut transistors sized by hand at tt (reasons beside the devices); the logic, the
noise model, standby, relock, gating and layout are later work (`signoff/pending`).

## Results

Each figure names the run that made it. "loop bench" is `make loop` (`signoff sim signoff/meelo.toml
loop --corner C`); "tuning bench" is `signoff sim signoff/meelo.toml tuning --corner C`.

Rows of the specification built in this issue (limits from `signoff/meelo.limits.toml`):

| Row | Limit | tt | ss | ff | Run that made it |
|---|---|---|---|---|---|
| lo_low_end | <= 1.87 GHz | 1.813 | 1.768 | 1.855 | tuning bench, commit 6db9512 |
| lo_high_end | >= 1.94 GHz | 2.009 | 1.964 | 2.046 | tuning bench, commit 6db9512 |
| band_overlap | >= 30 % | 79.4 | **15.6 (missed)** | 120.7 | tuning bench, commit 6db9512 |
| divider_speed | >= 1.94 GHz | >= 2.4 | 1.94 | >= 2.4 | divider bench, commit f19ef12 (moduli 16-31 tested at 1.94 and 2.4 GHz; at ss 4 of 16 cycles miscount at 2.4 GHz) |
| lock_typical | locked = 1 | **1** | | | loop bench in `.ci/run` on commit e8a6aab (clean clone), tt |
| lock | locked = 1 | 1 | **0 (missed: the divider stalls)** | 1 | loop bench in `.ci/run` on commit e8a6aab |
| power | <= 18 mW | 5.76 | | | loop bench in `.ci/run` on commit e8a6aab, tt (whole synthesizer in lock, over the 40 cycles) |

The whole transistor loop with the MASH RTL in d_cosim locks at tt and ff: the phase error less the
modulator's phase is 199.8 ps (tt) and 199.9 ps (ff) at the first reference edge (the 200 ps step)
and has come down to 187.1 ps (tt) and 179.1 ps (ff) at the 40th edge, with every raw error inside
+-1 ns (`.ci/run` on commit e8a6aab; the plot, `docs/plots/lock_tt.png`, is the same bench at tt on
commit acc7f8a, whose preset differed by 0.6 ppm: 187.4 ps at the 40th edge). At ss the preset search finds band 4 at 0.392 V
(+1.7 ppm), but the divider stalls in the pre-roll: after cell 1's first end-of-cycle pulse, cell 0 of
the mmd's swallow ends in a near tie and its level shifter's output no longer reaches mid-rail, so no fdiv edge comes
(`docs/failures.md`; `signoff/pending`: meelo:spec:lock, mmd-ss-stall).

The range rows are taken over 0.35-0.80 V, between the pump's vt_lo and vt_hi thresholds, the
stricter reading (second review, case 6); over the pump's 0.30-0.85 V window the ss overlap was
42.9 %. `power` is the transistor synthesizer with its LO buffer and mixer-switch gates; the logic
runs as RTL and its 1 mW budget is not in it.

Diagnostics (loop bench in `.ci/run` on commit e8a6aab; tuning bench as above):

| Figure | tt | ss | ff |
|---|---|---|---|
| K_VCO per band at the VCO (MHz/V, 0.35-0.80 V) | 87.8-107.0 | 50.1-74.7 | 103.8-127.3 |
| LO frequency at TMAX against TMAX/2 (band 8, 0.575 V) | -208 ppm | -196 ppm | -205 ppm |
| loop: preset (band, vtune, search / pre-roll error) | 8, 0.4885 V, -9.0 / -9.3 ppm | 4, 0.3921 V, +1.7 / +126.7 ppm (divider stalled) | 11, 0.3857 V, +4.5 / +2.3 ppm |
| loop: step_ps (corrected error at the first edge) | 199.81 | - | 199.90 |
| loop: corrected_last_ps (40th edge) | 187.11 | - | 179.11 |
| loop: raw_max_ps | 967.0 | - | 964.2 |
| loop: edge_prediction_ps (predicted against simulated fdiv edge) | 0.19 | - | 0.10 |
| loop: p_timing_ok, mash_twin_ok | 1, 1 | - | 1, 1 |
| loop: power_mw | 5.758 | - | 7.603 |
| loop: tmax_ps | 2.4 | 2.4 | 2.4 |
| loop bench run time in `.ci/run` (wall_s; one thread each, 8 cores) | 59.4 min (preset 10.7 min) | 30.3 min (preset 20.6 min, then the stall) | 72.5 min (preset 18.1 min) |

The loop bench's run time is CPU-bound: ~400 PSP transistors (a quarter of them in the kit
flip-flops) cost ~10 ms each per simulated ns at TMAX 2.4 ps (8.3 us a device evaluation, ~3 Newton
iterations a time point, measured on this machine), over 130-300 ns of preset search and ~670 ns of
pre-roll and loop. `.ci/run` on a clean clone of commit e8a6aab (empty HOME, 8 cores) took 4401 s
(73 min), over the 60 minutes the issue set: the ff loop run is its long pole. `docs/plots/tuning_tt.png` shows the bands, `docs/plots/lock_tt.png` the lock at
tt.

Every other row of the specification is not built yet and stands in `signoff/pending` with its
reason.

## Commands

On a fresh machine of this project's kind (ngspice 45 with its shared library, Icarus Verilog,
the IHP SG13G2 kit under `$PDK_ROOT` and `signoff` come with the machine; the Makefile makes the
Python venv):

    make loop CORNER=tt    # the whole transistor loop with the MASH RTL, at one corner (tt, ss, ff)
    make test              # pytest, then signoff run signoff/meelo.toml, then prints signoff/pending

`make tuning CORNER=ss` runs the range bench alone. `.ci/run` installs what is missing and runs
`make test`.

## Sign-off

The project needs `signoff` (on PATH; `signoff help`), the sign-off tool that reads
`signoff/meelo.toml`. That file includes `signoff/meelo.limits.toml`, the locked copy of the
specification's limits, which the project never edits. The last line of `signoff run` is the
verdict, and only SIGNOFF PASS is signed off. Today it ends SIGNOFF OPEN: every failing row stands in
`signoff/pending` with its reason, which `make test` prints.

## Layout of the repository

- `blocks/`: one leaf block a file (`bias`, `pfd`, `cp`, `lf`, `vco`, `coil`, `div2`, `mmd_cml`,
  `mmd_cmos`, `lobuf`); `mmd.sp` and `pll.sp` are the levels above. Ports and conventions:
  `docs/blocks.md`.
- `benches/`: `tuning.sp` (range rows), `loop.sp` (the loop deck's body), block benches (`vco`,
  `div2`, `divider`, `pfd`, `cp`, `bias`, `lobuf`), `tmax.inc` (the one TMAX, DR-8),
  `behavioural/` (the stand-ins that closed the loop first).
- `rtl/mash111.sv`, `tb/` (its co-simulation top and Icarus testbench), `model/mash.py` (its
  bit-exact twin), `model/loop.py` and `model/ngshared.py` (the loop bench), `tests/` (pytest).
- `signoff/`: the configuration, the locked limits, `pending`.
- `docs/`: `blocks.md`, `review.md` (review table), `failures.md`, `plots/`.
