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
| lock_typical | locked = 1 | not yet shown (see below) | | | loop bench |
| lock | locked = 1 | not yet shown | not yet shown | not yet shown | loop bench |
| power | <= 18 mW | 5.76 | | | loop bench, commit f19ef12, tt (`signoff sim ... loop`) |

The loop bench's last full-transistor run that finished (commit f19ef12, tt) printed locked = 0:
the bench took the P held before an fdiv edge as the one that sets the cycle the edge starts, where
the transistor divider reads the P that the MASH loads on that edge, so it placed the step one LO
period (527 ps) off and judged the wrong y. Commit b5d6ee2 fixes the convention (its counted LO
cycles and the stream then agree on every cycle of that run's waveforms, and the twin agrees with the
stream); the loop runs on it at tt, ss and ff had not finished when this session ended, so the lock
rows stand unshown here and CI is their first run. With every block but the divider on transistors
the loop locks at tt (S7 in `docs/loop.md`: step 200.9 ps, 188.8 ps at the 40th edge).

The range rows are taken over 0.35-0.80 V, between the pump's vt_lo and vt_hi thresholds, the
stricter reading (second review, case 6); over the pump's 0.30-0.85 V window the ss overlap was
42.9 %. `power` is the transistor synthesizer with its LO buffer and mixer-switch gates; the logic
runs as RTL and its 1 mW budget is not in it.

Diagnostics (same runs):

| Figure | tt | ss | ff |
|---|---|---|---|
| K_VCO per band at the VCO (MHz/V, 0.35-0.80 V) | 87.8-107.0 | 50.1-74.7 | 103.8-127.3 |
| LO frequency at TMAX against TMAX/2 (band 8, 0.575 V) | -208 ppm | -196 ppm | -205 ppm |
| loop: preset search, band and vtune (CI pre-check on b5d6ee2) | band 8, 0.4885 V, -8.4 ppm | band 5, 0.7971 V, -0.4 ppm | band 11, 0.3856 V, +0.2 ppm |
| loop: tmax_ps | 2.4 | 2.4 | 2.4 |
| loop bench run time, one thread on a shared 8-core machine | 37 min (S7), 59 min (f19ef12, 5 runs at once) | preset alone 10-20 min | preset alone ~12 min |

The loop bench's run time is CPU-bound: ~400 PSP transistors (a quarter of them in the kit
flip-flops) cost ~10 ms each per simulated ns at TMAX 2.4 ps, over ~140 ns of preset search and
~670 ns of loop. `docs/plots/tuning_tt.png` shows the bands; the lock plot (`make plots`) waits for a finished
loop run on the final bench.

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
