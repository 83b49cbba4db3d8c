# MEELO bench cost: what was tried, what was kept

The CPU trials of the benches: solver, step, run-length and start trials, with their side-by-side
timings. The benches' decks and the model keep only a line on why each deck is as it is; the trials
themselves are here. Design failures are in `docs/failures.md`.

How runs are named here:
- "X bench, commit C" is `signoff sim signoff/meelo.toml X --corner c` on commit C; "-j 1" where the
  run was `signoff sim -j 1 ...` (the side-by-side runs were). "CI C" is `.ci/run` on a clean clone of
  commit C.
- "Side by side": both trees' runs started together on one machine, so that they share its load;
  CPU is the user + system time of `signoff sim`, or the figure the bench prints (the loop bench's
  `cpu_min`, the budget's ngspice total).
- "Scratch": a copy of a bench's deck or a driver that was not committed, run on the named commit's
  tree; it is named by the commit whose message (or diff) records it. Such a run cannot be repeated
  from a clone as it was, only redone.
- The CPU figures are of the machine each run was made on: this session's 8 cores unless another
  machine is named. They compare trees on one machine; across machines they do not compare.

## Loop bench (`model/loop.py`, `benches/loop.sp`)

The limit is 35 minutes of one core a corner (architecture section 6, R-7; `signoff/pending`
loop-bench-cost).

What it costs, by the run:

| Run | tt | ss | ff | Machine |
|---|---|---|---|---|
| loop bench, commit d5f7eb0 | 30.1 | 29.3 | 31.4 | an earlier machine |
| loop bench, commit ee0fb1e (6-9 runs at once) | 53.0 | 49.5 | 54.2 | this session's |
| CI 83fceef (make test 277.7 core-minutes, 4118 s of wall time) | 44.0 | 41.1 | 44.4 | this session's |
| loop bench, commit c068ba1, -j 1 (3-4 runs at once) | 40.2 | 38.2 | 39.6 | this session's |
| loop bench, commit 3693121 | 17.15 | | | the review's |
| CI 3693121 (all of CI 108.0 core-minutes, 24.7 minutes of wall time) | 20.0 | 19.1 | 20.4 | the review's |
| loop bench, commit 004b062, -j 1 (5-7 runs at once) | 25.0 | | | this session's |

(CPU-minutes of one core; the review's figures are core-minutes as `.ci/run` counts them.)

Side by side at tt, on one machine:
- bbf96c9 (the extracted div2, the mmd preset) 47.0 against 2f7923c (schematic div2) 46.5 (recorded
  with commit c69c7c9, in `signoff/pending`).
- c068ba1 (the orbit start) 40.2 against e31699b 42.9: 0.94 (loop bench, -j 1; commit 79d98d3's
  message).
- 3693121 17.15 against 2f7923c 18.0 core-minutes: 0.95 (the review's machine, the shared design
  review's last section).
- 004b062 (the static CMOS divider cells, 66 MOS more in the deck) 25.0 against 49c0a9c 22.6 (the
  bench's cpu_min; 1501.7 against 1359.1 s of /usr/bin/time: 1.105), loop bench -j 1, both started
  together on one machine (issue "The divider miscounts with fast devices when warm").

What binds: TMAX (4.9 ps, `benches/tmax.inc`: trap at 50 steps a cycle of the top band, DR-8) sets
the step over 99 % of the 40 judged cycles, 205 points a ns at 3.5 Newton iterations a point (scratch
copy of the loop deck at tt, commit 656b0fa's message); the 40 cycles take ~34.8 of c068ba1's 40.2
minutes at tt (79d98d3's message). Scratch runs of the loop deck at tt recorded with commit c69c7c9
(their tree not named further): 88 % of the transient's time in the devices' load and 60 % of the CPU
in the PSP model's evaluation (perf, 12 ns of the deck); reltol 2e-3 saved 3.7 % of the Newton
iterations, reltol 1e-2 with vntol 1e-4 11 %. Not kept: both loosen the accuracy the verdict needs for
a few per cent, and the iterations are near ngspice's floor without its predictor (a build option).

Trials, in the order made:
- **KLU in the loop deck** (commit 90aa97a, its message: 40 ns of the deck at tt): the same time
  points and Newton iterations as Sparse 1.3, 8 % less time. Kept.
- **vtune forced through 1 kohm, moves settling to 12 ns (a band change to 60 ns), the pump curve at 7
  offsets** (commit 5cf3d80, its message: 34.4 / 32.7 / 35.5 minutes at tt / ss / ff under 7
  concurrent benches, locked 1 / 1 / 1). Kept.
- **ngspice's default trtol kept (`set xtrtol=7`)** (commit 05f81f6): with the MASH's XSPICE devices
  ngspice cuts trtol to 1, and every step cost more: ~30 % of the pre-roll's CPU at tt (recorded in
  05f81f6's comment); the 40 judged cycles then took 25.1 / 25.2 / 24.9 minutes (loop bench on
  05f81f6, `docs/failures.md`) against 31.5 / 23.6 / 36.8 (CI 11a22e1). Kept: it is also the step
  control of the tuning, VCO and pump decks, so the first guess and the loop deck share their trap
  bias.
- **The mmd's TSPC cells preset** (commit 656b0fa, its message; scratch copies of the loop deck):
  the operating point in 1.7 / 3.3 / 2.8 s at tt / ss / ff instead of 26-36 / 9.6 / 23 s of gmin
  stepping (~4000 iterations). Kept.
- **The pump curve in one transient**, a cycle at each offset in turn after one at the first (commit
  656b0fa, its message; tt, code 7): 56.8 s against ~105 s for a transient of two cycles an offset;
  the charges within 0 to 18 aC of the two-cycle transients (at 0.705 V the first the same to the last
  digit, the others 3 to 18 aC, 0.06-0.2 %; 2.8 aC, ~0.1 ps of offset, at zero: recorded in 656b0fa's
  docstring), the pump's offset -12.67 against -12.27 ps. Kept: in the loop the offset changes every
  cycle as well.
- **A first guess offset by +180 ppm, one preset reading, 68 ns of pre-roll** (a trial tree of
  ee0fb1e, commit 656b0fa's message): locked 0, pull-in 41.9 % off against 12.5 % on the unchanged
  bench (commit ee0fb1e). Not kept: the pre-roll's length is part of what the bench judges
  (`docs/failures.md`).
- **The deck started on the tank's settled orbit** (commit c068ba1; loop bench at tt, -j 1, against
  e31699b, started together, commit 79d98d3's message): search 50 against 100 ns, pre-roll 2.83 against
  6.32 CPU-minutes (10258 against 20478 points, 35767 against 71542 iterations), the bench 40.2 against
  42.9 (0.94; its measurement decks 2.49 against 1.54, the 100 ns orbit deck 0.93 of it; the session
  37.60 against 41.28); the 40 cycles the same (34.8 against 35.0); the same verdict. At ss and ff
  (loop bench, commit c068ba1, against CI 089790f, not side by side): search 48 / 42 against 88 / 104
  ns, pre-roll 2.62 / 2.98 against 5.73 / 6.72 minutes, the bench 38.2 / 39.6 against 40.0 / 41.7.
  Kept (`docs/failures.md`: the pre-roll's slow start).

The extracted div2's cost in the loop and its merge of stripes into m: `docs/failures.md` (the drawn
divide-by-two in the loop).

## Budget bench (`model/budget.py`, `model/measure.py`)

Its ngspice CPU: 745 / 739 / 770 s at tt / ss / ff (budget bench, commit d5f7eb0, an earlier
machine), 1546 / 1539 / 1561 s (commit ee0fb1e, this session's, 6-9 runs at once); at tt 804 s
(commit 43cfa6e). Each measurement's CPU is printed (`cost_*_cpu_s`).

Commit eeff281 (budget bench at tt, -j 1, side by side with ed59a81; its message): 1186 against 1358 s
(0.87) and 995 against 1209 s (0.82) in two pairs of runs, an intermediate tree 1054 against 1246 s
(0.85); alone at ss 917 s, ff 957 s. What was cut, and why each judged figure stays:
- **ISF kicks 8 VCO cycles apart instead of 10** (48 instead of 59 ns a channel point): refitting
  ed59a81's ISF transients on their crossings, 8 against 10 moved L by <= 0.06 dB at the 9 channel
  points of tt / ss / ff; 7 moved it by 0.3 dB. Kept at 8 (`ISF_SPACING`).
- **The lock search starts where the quartic through the band's vmid reading and the window ends meets
  the channel**: within 30 ppm on those 9 channels, so one vco_step a channel instead of two or three.
  Kept (`measure.lock_point`).
- **The pump in lock from the line through +-20 ps** (3 transients a channel instead of 4): the lock
  offset moves by -0.19 to +0.02 ps against the 3-point fit on ed59a81's 9 channel points. Kept
  (`measure.pump_in_lock`).
- **The edge slew deck 12.5 ns instead of 15 ns**: the second up edge at ~14.7 ns dropped, whose slews
  lay within 2.3 % of the first's (tt, ed59a81) and moved the up path's jitter 0.4456 -> 0.4460 ps.
  Kept (`EDGE_TRAN_STOP`).
- **Each path's stages in one DC sweep** on the same grid (switching biases equal to 6 decimals): 8 s
  instead of 35 s. Kept (`measure.stage_noise`).
- **Repeated measurements read once in a run** (`Corner.memo`), the pump currents in one op deck. Kept.
- Step limits that bind and stay: ISF 200 steps a cycle, TMAX 4.9 ps (DR-8), the edge deck 2 ps (3 ps
  moved the slews by 4.6 %), `PUMP_TMAX` 10 ps (25 ps moved a cycle's charge by ~90 aC, ~3.4 ps of
  offset, at tt, code 6).
- Judged figures old -> new: tt bw 125.88 = 125.88 kHz, pm 60.81 = 60.81 deg, jitter 1.105 -> 1.103 ps,
  spur -162.73 = -162.73 dBc, phase noise within 0.03 dB; ss and ff (against CI 83fceef, the same
  model) bw and pm the same, phase noise within 0.08 dB, jitter within 0.007 ps, spur within 0.02 dB.

Commit 43cfa6e (budget bench at tt side by side with e31699b; its message): ngspice 804.1 against
861.5 s (0.933), Python 14.2 against 15.8 s; ISF 260.1 / 296.5, kvco 119.5 / 134.6, lo 50.6 / 52.2,
edge 102.5 / 111.5, icp 6.5 / 8.4, cp_linearity 143.2 / 142.1, pumpcyc 94.5 / 91.6 s. Every printed
figure (bw_*, pm_*, pn_*, jitter, spur, code_*, icp_*, edge_*, div2_*) the same at tt, ss and ff
(the budget bench at ss and ff on 43cfa6e against e31699b). Deck by deck, with the scratch trials at
tt on e31699b's decks that commit 43cfa6e records in its comments:
- **The VCO decks (ISF, kvco, lo) on KLU, keeping only the vectors their wrdata writes**: KLU took the
  same time points and iterations as Sparse 1.3, its factor and solve ~1/3 faster (scratch); with the
  .save the ISF decks took 0.88 and the K decks 0.89 of their CPU (the side-by-side pair above). Kept.
- **The pump-current op on KLU with source stepping at once**: the same currents to ngspice's printed
  digits in ~3.3 s of analysis against ~6.4 s (scratch, 9 cases); icp_* the same at every corner. Kept.
- **The pump-cycle decks on KLU**: KLU factored this small matrix slower (scratch). Not kept: Sparse
  1.3.
- **cp_linearity on KLU**: <1 % gain, the devices' load being ~90 % of its time (scratch). Not kept:
  the bench's own Sparse 1.3.
- **The stage DC sweeps (edge and div2) on KLU**: no faster on these ~2 s sweeps (scratch). Not kept.
- **The edge slew deck by source stepping instead of gmin stepping** (budget bench at ff, a trial tree
  of e31699b against e31699b): fdiv's phase flipped (it rose at 6.24 ns instead of 10.43), and
  edge_fdiv_jitter_ps moved 0.7153 -> 0.7218, edge_dn_jitter_ps 0.2888 -> 0.2867; tt and ss unchanged.
  KLU's pivoting moves the same operating-point path (the pump-current op: 258 iterations against
  298, scratch), for a factor and solve ~40 % faster on ~4 % of the deck's time (scratch). Not kept:
  Sparse 1.3 and gmin stepping until the mmd's start state is preset (`signoff/pending`
  edge-deck-start; `docs/failures.md`).
- What binds in the budget's transient decks: the devices' load, ~80-90 % of each transient's time at
  ~3 Newton iterations a point (scratch, rusage, tt).

## Tuning bench (`benches/tuning.sp`)

- **Each point warm-started from its neighbour's state, the LO over 16 VCO periods** (commit a929969):
  0.58 of the cold-started deck's CPU at tt (tuning bench side by side, recorded with commit 7bf00bf).
  Not kept as such: see the next.
- **The LO over 8 periods, runs of 0.5 ns + 9.5 neighbour periods** (commit 7bf00bf; tuning bench,
  -j 1, side by side with ed59a81; commit 7495066's message): tt 200.8 against 603.2 s (0.33), ss 251.7
  against 593.4 s (0.42), ff 252.4 against 633.5 s (0.40). 8 periods scatter the LO by ~+-8 ppm
  against ~+-4 for 16 (7bf00bf's message); the range rows pass as before (lo_min 1.798 / 1.761 / 1.827,
  lo_max 1.990 / 1.964 / 2.008 GHz, overlap 44.9 / 42.3 / 60.7 %). Kept. Its accuracy against 120 ns
  runs: `docs/failures.md` (the tuning bench read the LO low).
- **KLU and a .save of the read vectors** (scratch copies of 7bf00bf's deck cut to 4 bands, tt, side
  by side; recorded with commit 7495066): the same figures as Sparse 1.3 with all ~650 vectors, ~15 %
  less CPU together. Kept.

## Divider bench (`benches/divider.sp`)

- **Its own step limit, 1/(40 fin), and a run that ends 1 ns after the last checked fdiv rise**,
  gminsteps=0 (commit 4516d70; divider bench, -j 1, on the extracted div2, side by side with ed59a81,
  its message): tt 774.3 against 402.6 s (0.52), ff 725.6 against 338.4 s (0.47), ss 360.5 s (no old
  run beside it). fdiv_delay_ps moved by +0.3 to +0.7 ps, power_mw in its fourth digit; every modulus
  counted and fmax_ghz 2.4 in both; the must-fail copies still fail. At 4.9 ps the limit had bound ~90
  % of the accepted points; 16 steps a cycle moved fdiv_delay_ps by up to +1.15 ps at ff, and with no
  limit the divider stopped at 1.94 GHz. Kept.
- **KLU** (commit 43cfa6e; divider bench side by side with e31699b, its message): 934 against 953 s of
  signoff sim over tt, ss and ff (tt 311 / 318, ss 332 / 337, ff 291 / 298 s: 0.98), all 39 printed
  figures the same. Kept.

- **Static CMOS cells and the supply-temperature row** (issue "The divider miscounts with fast devices
  when warm"): at tt the bench's deck with 004b062's cells took 216.2 against 165.2 s of ngspice CPU
  with 49c0a9c's (1.31; the same deck and folder copies, both started together on one machine; mmd_cmos
  52 devices a cell against 30). The row divider_speed_pvt runs the deck with speeds = 1 (1.94 GHz
  alone) at four crossings a corner: 107.6 s of CPU at tt, 85 C, 1.26 V (plain ngspice on the run's
  deck, 004b062), ~21 core-minutes for the twelve. Kept: the row must see every crossing, and 2.4 GHz
  adds nothing to it.

## div2_swing bench (`benches/div2_swing.sp`)

- **KLU** (commit 43cfa6e; div2_swing bench side by side with e31699b, its message): 273 against 306 s
  over the three corners (tt 73.1 / 77.5, ss 103.9 / 130.9, ff 95.7 / 97.4 s: 0.89); the 14 printed
  figures the same at tt and ss; at ff iq_err_deg 0.519256 against 0.519343 (another pivot order's
  roundoff through the operating point and 7 ns; no row reads it), the rest the same. Kept.

## iq bench (`benches/iq.sp`)

- Its cost (iq bench at ss, `signoff sim -j 2 signoff/meelo.toml iq --corner ss --samples 30`, commit
  2a58705; commit bf63010's message): 7.7 core-minutes for the 30 samples, 10.7-20.0 s a sample (mean
  15.3), two at a time; the operating point ~4 s of a sample once the mmd's TSPC cells are preset (19 s
  of a 36 s sample without them: `docs/failures.md`).
- **KLU** (commit 43cfa6e; iq bench at ss, 30 samples, side by side with e31699b, its message): 361
  against 373 s (0.97); the figures move in the sixth digit: iq_error_deg by at most 2.3e-5 deg (sample
  23: 0.323249 against 0.323272; worst 0.742752 against 0.742740), f_lo_ghz by 1e-5, far under the
  step check's 0.004 deg. Kept.

## div2 bench (`benches/div2.sp`)

- **KLU** (commit 43cfa6e; div2 bench at tt side by side with e31699b, its message): 153.8 against
  153.2 s, ioff_na moved in its sixth digit. Not kept: Sparse 1.3 (ngspice's default), named in the
  deck.

## Flow bench (`flow/run.py`, `flow/config.mk`)

The issue "The logic's OpenROAD flow" asks for at most 0.75 of the loop bench at tt, side by side on
one machine (`signoff/pending` flow-bench-cost). CPU is the user + system time of the bench's processes
(its `cpu_min`, or `/usr/bin/time` on `signoff sim`); the flow's steps by the CPU that each step's log
prints. The runs not made through the bench were scratch runs of `make -f $FLOW_HOME/Makefile
DESIGN_CONFIG=flow/config.mk` with the named settings on the make line, recorded with the commit that
follows them (the commit of this section).

| Run | Flow | DRC | LVS | Bench | Loop at tt, beside it |
|---|---|---|---|---|---|
| flow bench on the tree of 38c76d6 with the status fix: eight threads, the DRC deck a process a table | 28.9 | ~8 main + 12.0 extra | 2.4 | 55.6 | 29.0 (1.92) |
| flow bench, commit 7537408: two threads, half of Metal2 held back, the deck in one process | 20.5 | 4.0 main + 12.9 extra | 2.4 | 42.96 | 35.4 (1.21) |

The flow's steps alone (core-minutes; the RTL of 7537408, metal fill off), each a scratch run:

| Settings | Threads | Flow | of it, detailed route | DRT iterations |
|---|---|---|---|---|
| as committed before the Metal2 hold-back | 2 | 20.3 | 15.5 | 5 |
| utilisation 30 % | 2 | 25.5 | 20.4 | 14 |
| half of Metal2 held back (kept) | 2 | 18.7 | 13.9 | 5 |
| the same, ABC's area script, hold margin 0.05 ns | 2 | 22.0 | 17.1 | 9 |
| the same | 1 | 22.7 | 18.4 | — |
| as committed before the Metal2 hold-back, in the bench | 8 | 28.9 | 18.1 | 5 |

- **Threads.** On eight threads global placement spent 403 s of CPU where two threads spent 27 s
  (the same design), and the detailed router 1085 against 928 s. Kept: two threads.
- **The DRC deck's processes.** `run_drc.py --mp=8` starts one KLayout a rule table (40 tables), each
  loading the layout: ~8 core-minutes for the main tables; `--mp=1` reads it once: 4.0 (3.9 on the
  scratch GDS of the Metal2 trial). The extra rules run in one process either way: 12.0-12.9
  core-minutes (7.9 on an idle machine, on the filled GDS of the first run). Kept: one process.
- **Metal fill.** The first run's metal fill added shapes that every DRC rule reads, and the global
  density rules are the chip's (`docs/failures.md`). Taken out.
- **The must-fail copies** cost little: the Metal1 table on the broken copy 22 s; the swapped netlist
  compared against the layout netlist that the main LVS run extracted, 4.5 s.
- What is left: the kit's extra rules (12.9) and the detailed router (~14) alone come to ~0.76 of the
  loop bench's 35.4; the 0.75 is out of reach while both run in full.

## Park bench (`benches/park.sp`, issue "A quiet park")

What was kept, and why:
- Three filter levels, four runs each: the running VCO at v0 and v0 + 10 mV (11 ns each, at the shared
  TMAX: the local K from the difference, in one step pattern), the entry (10 ns running, 150 ns parked,
  at a 20 ps step limit: the run reads charge, not frequency), the wake from the parked operating point
  with the bias up (36 ns at TMAX), and the parked operating point.
- The step is read as the filter's charge level (C1, C2, C3 weighted by area), so the parked interval
  needs only the fast nodes to settle (150 ns), not R1 and R3's ~2 us spreading of the step.
- The bias block's 253 ns alone at the wake (en_bias before en and park, T_BIAS) is not simulated: with
  en low and the pump in hold it drives nothing that reaches vtune; the wake starts from the parked
  operating point with the bias up.
- Tried and dropped: one transient from the running VCO through the parked interval and the whole
  wake at TMAX, 137 488 points at v0 = 0.35 V alone (several minutes a level); the wake at a 20 ps limit,
  which stopped on a step too small at ff, 85 C, 0.80 V (the tank's start from the rail).
- Cost: 5.75 core-minutes at tt (`/usr/bin/time` on `signoff sim signoff/meelo.toml park --corner tt
  --at temp=85`, commit bcbacc2) beside the loop bench at tt on the same commit, started together, at
  39.2 (its cpu_min): 0.15 of it, against the quarter that a new bench may cost.

## Oxide bench (`benches/oxide.sp`, `benches/oxide_table.py`, issue "A quiet park")

One transient of 40 ns at TMAX (the bank's off nodes, the varactor gates' and div2's clock-gate bias
settle in 3-25 ns), the deck writes only its last 2.5 ns, and the script reads two LO periods of it:
~45-49 s of CPU a corner (oxide bench, commit 82cad40's runs). No run beside the loop bench was made, so
no ratio to it is given.

## Relock, wake and pfd_lost benches (issue "A wake that relocks in 12 us")

- Relock bench (`model/relock.py`, in `make test` through the sign-off's relock row): the park deck
  (most of it), the filter's two fits, one pump operating point, six cocotb cases (~1 minute) and the
  settle model's 54 wake cases (~1.5 s each). In CI on 3da49d5, every bench at once: 10.0 / 9.7 / 9.9
  core-minutes at tt / ss / ff beside the loop bench's 48.7 / 46.5 / 48.8 in the same run (0.21, against
  the quarter that a new bench may cost). CI no longer runs `make park` apart: the relock bench carries
  the park deck.
- Wake bench (`model/wake.py`, `make wake`, outside `make test`): the loop deck's preset search and 37
  reference cycles, 48.9 CPU-minutes at ss on 3da49d5's tree (its cpu_min, run beside CI's last hour).
  It is a design aid at about one loop bench's cost; it is not in CI.
- pfd_lost (`benches/pfd_lost.sp`): 3.2 core-minutes in CI on 3da49d5, run by `tests/test_pfd_lost.py`
  (both trees at tt, 40 ns after the last edge).

## LO buffer rows (issue "At ss with mismatch the LO buffer leaves mixer-switch gates stuck or far from 50 %")

Side by side on this session's machine (`/usr/bin/time` on ngspice over the run folders that
`signoff sim` wrote, three at once, two loop benches running beside them):
- lobuf bench at ss: 22.7 s of CPU on commit 03cb3c9 (215 LO periods at 1.94 GHz, the pre-amplified
  buffer) against 17.5 s on caec008 (175 periods at 1.9 GHz): 1.30. Its rows run short = 1 (the
  steady window alone, 70.5 periods): 7.8 s a sample, ~3.9 core-minutes for the 30 at ss in
  `make test`.
- iq bench at ss, one sample: 11.3 s on 03cb3c9's tree (the transient to 5.2 ns for the LO buffer's
  window, the larger buffer) against 7.5 s on caec008's (4.2 ns): 1.49, ~1.9 core-minutes more for
  the 30.
- In one CI run, every bench at once (CI on 85e755c, this session's machine): the lobuf bench (its rows'
  30 short runs at ss) 3.4 core-minutes and the iq bench 3.8, beside the loop bench's 22.6 at ss: the
  lobuf rows 0.15 of it, against the quarter that a new bench may cost; make test 190.9 in all.
