# Design failures met, with cause and fix

Each entry names the bench and corner where it showed.

## Loop bench

- **Preset by `.ic ... uic` drifted 920 ppm after the start** (loop bench, div2 on transistors, the
  rest behavioural, tt). Cause: `.ic` cannot set device-internal nodes (the PSP gate-resistance
  nodes `#gp`); with `uic` they start at 0 V and drain the bias node of div2's tails (0.51 V to
  0.32 V), which then recharges from 10 uA over ~20 ns while the tank's load and frequency move. The
  12 ns preset trial measured the start of that drift, and the corrected phase error fell 12 ps a
  cycle in the loop. Fix: every run starts from the operating point with the loop-filter nodes held
  at the preset vtune and a 100 mV kick across the tank; the trial measures after 28 ns, and the
  loop's 10-cycle pre-roll covers the start-up.
- **The corrected phase error ran away from the step** (loop bench, all behavioural, tt). Cause: the
  first reference edge was placed 200 ps after the fdiv edge, ignoring that the modulator's phase at
  that edge sits ~700 ps from its mean; the pump saw a -600 ps mean error, not a 200 ps step. Fix:
  the static offset now includes the modulator's mean phase over the judged cycles about its phase
  at the first edge (from the twin, model/mash.py), and the corrected error is taken about the same
  mean.
- **Two d_cosim instances crash ngspice** (behavioural divider in Verilator beside the MASH in
  Icarus: segmentation fault; two Icarus instances: "This VVP simulation has already run"). Fix:
  the behavioural divider carries the MASH in one Icarus model (benches/behavioural/mmd.sp); the
  transistor loop has only the MASH.
- **d_cosim orders a Verilator input vector MSB first** (behavioural divider counted nothing).
  Fix: the deck lists the vector's bits from the most significant.
- **The MASH stayed unknown in d_cosim** (P read 0 every cycle). Cause: d_cosim starts every input
  at 0 before the Verilog waits on it, so an active-low reset never sees a falling edge. Fix: the
  deck drives rst_n high, low, high before the first fdiv edge.
- **A behavioural capacitance made of `ddt()` in a B source stopped the transient** ("timestep too
  small"). Fix: a real 1 pF capacitor driven at k times the tank voltage, its current fed back.
- **The whole transistor loop missed its first lock** (loop bench, all blocks on transistors, tt):
  the pre-roll ran 89 ppm off the -6 ppm the preset search had found, the corrected error grew
  1.2 ps a cycle and ended at 212 ps, above the 200 ps step. Cause: the search forced vtune, the
  pre-roll did not; when the tank starts, the MOS varactor's mean channel charge (source and drain on
  vtune) moves onto C3 (2.8 pF) and relaxes through R3 (53 kohm) over ~150 ns. The behavioural VCO,
  with no such charge, had hidden it. Fix: vtune and the pump's output stay forced from the bench
  source through the pre-roll and are released with hold and the PFD's reset.
- **The released tank ran 110 ppm fast** (loop bench, all but the divider on transistors, tt; the
  corrected error rose from 201 to 216 ps before the loop turned it). Cause: forced through 1 ohm,
  vtune carried 0.6 mV of ripple; released, the varactor's current at f_VCO rippled it 3.9 mV
  peak-to-peak on C3 and its mean rose 1.4 mV, so the tank the search had measured was not the tank
  the loop ran. Fix: vtune is forced through 2 kohm (far above C3's 15 ohm at f_VCO), the pump's
  output through 1 ohm, in the search and the pre-roll alike.
- **The step landed one LO period off** (loop bench, all blocks on transistors, tt, commit f19ef12:
  step_ps -327, edge_prediction_ps 527, p_timing_ok 0, locked 0). Cause: the bench (and its
  behavioural divider) took the P held before an fdiv edge as the one that sets the cycle that edge
  starts; the transistor mmd reads its p bits from ~2.6 ns after the edge, after the MASH has loaded
  the new P (185 ps). Fix: the bench, the twin's moduli and the behavioural divider take the P loaded
  on the edge; on that run's waveforms the counted LO cycles then equal 16 + P on every cycle.
- **The preset search crept up a flat band top, or went round two bands, at ss** (CI on commit
  acc7f8a ended SIGNOFF FAIL in the spec rows after 78 minutes; the part of its log on record does
  not name the row). At ss the channel lies just above band 5's reach at the window's top and inside
  band 4's window (tuning bench, ss). The secant search, restarting each band at the window's
  middle, crept up band 5 (0.575 V -1480 ppm, 0.714 V -161 ppm, 0.751 V -73 ppm in the loop deck,
  CI pre-check run 2) toward the window's top, where the MOS varactor's slope is ~9 MHz/V at the
  VCO, a twelfth of its tt value, so the loop's gain would be too; on the ss tuning curves with the
  channel 150-600 ppm further up, it stepped to band 4, restarted at the middle, came back to band
  5, and ran out of readings. Fix (`next_trial` in model/loop.py, pytest on made band plans):
  inverse quadratic steps from the third reading, a new band restarted at the vtune the band step
  predicts, a band left toward whose channel the measured slope is under K_VCO's floor (60 MHz/V at
  the VCO, DR-3; the band logic's vt_hi step would leave it too), and a band entered at most twice.
- **The divider stalls in the loop at ss** (loop bench `--corner ss` on the 7092b47 search: band 4,
  0.392 V, +1.7 ppm, then no fdiv edge in the pre-roll; the ss loop deck run alone for 45 ns with its
  nodes saved). Seen: the CMOS cells start with cell 1's modout high (the operating point with en
  high); once it is high, cell 0 swallows, and from then on its Y latch toggles every 2 input periods
  but off centre (~0.2 V on the high side), the DCVS level shifter's output o0 peaks at 0.56 V
  (vdd 1.14 V, 85 C), and cell 1 gets no clock edge and holds modin high. A reproducer (bias, div2
  driven to the loop's ~0.25 V a side, mmd; ss) traced the swallow to a near tie: under div2's clock
  the clock pair steers ~80/20, M's hold lets go during the swallow period, and the force pair draws
  about what X's track pair draws (143 uA of the 620 uA tail). Starting the cells with modout low only
  postpones it to cell 1's first modout pulse (4.6 ns). The divider bench, with an ideal 0.2 V sine
  clock, counts every modulus at ss at 1.94 GHz but misses 4 of 16 at 2.4 GHz: the margin is thin
  and div2's drive in the loop is beyond it. Not fixed in this issue: the loop bench now reports a
  stalled divider as `locked = 0` (with `fdiv_edges_preroll = 0`) instead of stopping, and the miss
  stands in `signoff/pending` (meelo:spec:lock, mmd-ss-stall). Attempt 1, not taken: the M hold and
  force pairs 4 -> 8 um cure the stall in the reproducer (25 LO cycles per fdiv period at ss, tt,
  ff) and pass the divider bench at 1.94 GHz at every corner, but stop the cell outright at 2.4 GHz
  at ss; the rework needs a structural change.

## VCO and range (issue "Logic, model and every corner")

- **The tuning law was compressive** (tuning bench, every corner, commit 6db9512). Cause: the
  varactor's gate sat on the tank, so its C-V knee followed the tank's 0.7 V common mode: the local K
  fell to ~9 MHz/V at the window's top at ss and the ss overlap was 15.6 % (R-1). Fix: the varactor
  AC-coupled through cap_cmim, its gate biased at 0.92 vdd from a switched rppd divider, its channel
  on vtune; the knee sits near 0.57 V and the swing spreads it over 0.35-0.80 V (local K 63.7-105.6
  MHz/V over all bands and corners, tuning bench, commit a3b35f2).
- **The tank swung 0.25-0.39 V a side at ss** (R-2). Cause: the 20x tail sat in triode under the
  tank's common mode. Fix: a 30x tail and wider pairs: >= 0.46 V a side at ss.
- **The varactor's gate bias came out at 0.82 vdd** (tuning bench, tt, during the redesign). Cause:
  a 2 um / 0.5 um PMOS switch (~5 kohm) at the top of the divider; the K peak moved to 0.4 V. Fix:
  a 4 um / 0.13 um switch and a 5 um top resistor.
- **The frequency still settled inside the measurement window** (tuning bench, tt). Cause: 20 kohm
  gate resistors gave a 6 ns time constant, ~500 ppm of drift over 25 ns. Fix: 10 kohm, and the
  reading from 3.5 ns.
- **A false 56 MHz/V end slope** (tuning bench, tt, band 13). Cause: div2's zero crossings wander
  ~100 ppm while its latches settle. Fix: the LO is taken as half the tank's frequency, with div2
  checked to divide within 0.1 %.
- **The tuning bench read the LO 140-380 ppm low and cost 10.8 core-minutes a corner** (tuning bench,
  tt, commit ed59a81, against 120 ns scratch runs at 9 points; commit 7495066's message). Cause:
  each of the 96 points ran 8.5 ns from the operating point and a kick, and at
  3.5 ns div2's AC-coupled clock gates still held the common mode of the tank's operating point (it
  settles with ~25 ns, ~8 ppm of LO a mV), the bank's off nodes were still above their rectified
  level and the varactors' internal nodes unsettled; the band 7/8 overlap read 42.35 % against the
  long runs' 43.43 %. Fix: each point starts from its neighbour's state (.ic of 34 nodes at the coil
  current's peak; a changing bank bit from a bit in its new state), the LO over 8 periods from 0.5 ns:
  -27 to +148 ppm at the same points (the rf varactor's internal nodes, which .ic does not reach,
  restart from DC and relax with ~4 ns, reading low at 0.35 V and high at 0.80 V: K_VCO of bands 7
  and 8 1.1 % high, where the old start had it within 0.1 %), overlap 44.90 %, at 0.33 of the CPU
  side by side (tuning bench at tt, `signoff sim -j 1`, commit 7bf00bf against ed59a81). Not taken:
  the same start
  with 16 periods (commit a929969: -35 to +99 ppm, overlap 44.61 %, 0.58 of the CPU).
- **vtune's current read -369 nA** (vco bench, tt). Cause: a mean over a part-period of the
  varactor's channel current at 2 f_VCO. Fix: a mean over whole VCO periods (-20 nA at tt).
- **One varactor slice left the loop gain spread wider than the bandwidth window** (local K scan, band
  10, 0.30-0.85 V, scratch command bench on model/measure.py vco_step, commit 326578c). Cause: the
  slice's C-V knee is steep on its inversion side, so K fell from 85.5 to 64.6 MHz/V between vtune
  0.55 and 0.35 V at tt (1.32:1 over the window; ff 1.44:1 with its plateau at 93). With the corners,
  one pump code a band spanned 1.60:1 in bandwidth against 120-180 kHz's 1.5:1. Fix: two slices at
  staggered gate biases, 4:1 in size, at 0.87 and 0.97 vdd (their knees ~0.51 and ~0.63 V at tt),
  sized from the one slice's measured K curve shifted and summed: 1.26 / 1.31 / 1.31:1 over five
  vtunes at tt / ss / ff (band 10, tb/trim_data.json on f47f81b); overlap 42.2 / 40.4 / 58.4 % (tuning bench on f47f81b). A 3:7
  split (scratch, band 6) made ff's peak sharper (77.8-111.2 MHz/V, 1.43:1) and was not taken.

## Charge pump and PFD (issue "Logic, model and every corner")

- **Pump mismatch of 5 % at code 0** (cp bench, tt). Cause: with the cascode gates on vmid the
  diode-side cascode had only 17 mV across it at 10 uA. Fix: the cascode gates take a weak diode fed
  Icp/4, which follows the current from 10 to 160 uA.
- **The dn copy ran 2-3 % above the up source, differently at each corner** (cp bench). Cause: the
  copy's drain sat ~0.3 V lower and saw 0.3 V more Vsd. Fix: an NMOS diode lifts the copy's drain,
  and a sink 1.25 % narrower centres what remains over the window (mismatch <= 1.72 % at codes 0-15).
- **Hold leakage doubled with 8u/4u steering switches** (cp bench, ss, commit 27fd50d: 39.4 pA max).
  Cause: gate-induced drain leakage of the off out-side switches, in proportion to W. Fix: back to
  4u/2u (21.8 pA max, still over the 20 pA budget: pending cp-hold-leakage). Pulling the pump's gate
  lines to the rails in hold (the dummy node fell to ~20 mV, -18 to -77 pA) and tying the dummy node
  to out in hold (~60 nA from out) were tried and not taken.
- **The PFD bench saw no edge** (pfd bench, first run). Cause: the kit buffers were wired with their
  ports reversed (X is the first port). Fix in the bench.
- **The 4.9 ps step of the frequency benches cost 6.4 minutes on a block bench** (pfd bench). Fix:
  the block benches take their own step limit; TMAX binds only the frequency benches.

- **The PFD's reset overlap ran 324 / 452 / 237 ps** (pfd bench, tt / ss / ff, against 150-300).
  Cause: the kit flop's reset-to-Q (263 / 369 / 191 ps alone) plus one pull-down. Fix: the outputs
  gated by the delayed reset (upb from a NAND of Q and it, dn from a NOR of Q_N and it): 209.6 /
  275.3 / 163.8 ps (commit 2054467); the pump's static offset at code 7, 0.575 V went from 48.9 /
  69.6 / 39.9 ps to -2.0 / -0.8 / +2.4 ps.
- **The first gating left -3.5 fC at zero offset** (scratch, tt). Cause: on dn the dummy-side switch
  opened before the out-side one closed, and up's dummy inverter lagged. Fix: dn from a NOR, so both
  out-side switches take the first gate; sizes matched to within +-0.1 fC.
- **pfd_wake's must-read-high case read 0.0002 V after the gating.** Cause: the flops' reset now
  lifts ~0.8 ns after rst falls. Fix: the case releases 0.1 ns after the fb edge (was 0.5 ns).
- **vt_hi's input drew ~90 pA from out in hold** (tt, 0.85 V), once the thresholds came from a
  reference fed by ib. Cause: with ib off the reference node fell to 0. Fix: a 0.5 um switch holds it
  near vdd - Vt in hold.
- **The cp bench measured hold leakage only at each corner's own temperature**, not at the cp row's
  85 C. Fix: a rerun at 85 C at every corner's process and supply (leak_hold_85c_max_pa); it shows
  42.3 / 21.7 / 128.1 pA (pending cp-hold-leakage).

- **The pump's reference put the loop gain 9 % higher at ff than at tt** (tb/trim_data.json on commit
  6e19dd6..326578c: Icp x R1 at code 7 351 / 367 / 383 mV at tt / ss / ff). Cause: ib_cp was a copy of
  the constant-gm core, I ~ 1/(mu Cox R^2), while the filter's zero follows R1 (rppd), so Icp x R1 went
  as 1/(mu R) and the one trim code a band had to cover both ends; with the two-slice VCO alone
  tb/trim_table.py still left band 10 1.2 kHz under 120 kHz at tt (figures of commit 7415c85). Fix:
  ib_cp from a Vgs/R reference
  with R an rppd of R1's width (blocks/bias.sp). It holds the specification's corners (slow with hot,
  fast with cold); temperature or process apart move it (bias bench `--at`, below).
- **The first Vgs/R sizing left ff's loop gain 2.6 % high** (xcn1 W/L 2.4: Icp x R1 351 / 349 / 360 mV,
  bias and cp benches, commit 58437fd). With the two-slice VCO, band 6 at ff read 179.72 kHz at one
  budget point (budget bench on f47f81b) and 180.8 kHz over five vtunes in tb/trim_table.py (bands 6
  and 7 out by 0.8 and 0.1 kHz). Cause: at W/L 2.4 xcn1's Vgs follows temperature and Vt about
  equally, so it took back only part of the pump's own gain at ff. Fix: W/L 1.2 (Vgs ~0.40 V), where
  Vgs rises with heat: ib_cp x R1 +5.7 / -4.7 % at ss / ff and Icp x R1 at code 7 +1.4 / +0.1 % over
  tt (bias and cp benches on 8f99f08); every band then fits in the table (worst margin 2.0 kHz).
  Apart from the corners, ib_cp x R1 moves +5.7 / -5.7 % at tt, -40 / 85 C; +16 % slow at -40 C;
  -10 % fast at 27 C (W/L 2.4: +-9.7 %, +21 %, -2 %).
- **The Vgs/R reference woke in 0.41-0.95 us at ff** with R_ref 5-10 % above its value (bias bench,
  scratch), against ~30 ns at its value: the 0.5 um start-up device hardly conducted from the
  zero-current state at -40 C. Fix: a 1 um start-up device: ~80 ns at +10 %, 24 ns at the value.
- **The first Vgs/R cut drew 0.6 / 0.3 / 1.3 uA with en low** (scratch). Cause: with pr pulled to vdd
  the follower's gate node floated high and xcn2 ran through R_ref. Fix: a switch at R_ref's foot,
  gated by en.
- **The pump's thresholds moved with the new ib** (cp bench, ss: vt_hi 0.789 V). Cause: the threshold
  reference runs on a copy of ib, which fell ~5 % at ss and ~7 % at ff. Fix: Ra lengthened 1.3 %.
- **The bias bench read its start-up at a fixed 36 uA** that ib_vco never reaches at tt, -40 C.
  Fix: it reads at 90 % of ib_vco's own settled value.

## Logic (issue "Logic, model and every corner")

- **A false lost reference in lock** (logic bench, before commit 49179fa). Cause: `ref_loss` sampled
  a level that toggled on every ref edge with fdiv; in lock fdiv's edges line up with ref's and the
  modulator moves them by +-1.1 ns, so edges falling alternately just before and just after ref's
  read "no change" for long runs. Fix: watch ref/4, whose level changes at least once in any four
  fdiv cycles.
- **A false lost reference on a wake** (logic bench, before commit a52714a). Cause: fdiv has no
  edges in standby, so the detector's fdiv-side synchroniser and count kept stale values. Fix: both
  cleared asynchronously while the detector is disarmed, armed three fdiv edges after the wake; the
  case `standby_repeated_no_false_ref_loss` (20 wakes) fails on the old detector.
- **yosys read_slang turns an incomplete always_comb into a logic loop, not a latch cell** (synthesis
  test). A tool behaviour, not a design fault: the test also fails on a logic loop, and two controls
  show both latch forms are caught.
- **The lock counts were too short** (3456 and 1400 reference cycles, rtl/lock_detect.sv before
  commit 6e19dd6). Cause: a linear continuous estimate on the first-cut filter, which missed ss's
  slower R1 C1 (10.8 us against 8.8 at tt) and the whole-step relock after a band step, which slips
  cycles. Fix: the counts from model/trajectory.py's sampled loop (tb/settle_from_model.py): cold
  4995 (66.6 us, ss, 120 kHz, band step), wake 1691 (22.5 us).
- **The lost-reference handshake could drop hold and rst together for ~0.6 ns on a return** (logic
  bench, once the new counts moved the case's timing). Cause: `ref_loss` acknowledged on `lost_r`
  alone, so `lost_f` could clear before the sequencer had raised its hold and rst. Fix: acknowledge
  only once the sequencer holds the loop, registered before the crossing; case
  `lost_reference_every_phase` (200 losses) fails on the old handshake (1 of 200, tb/controls/).
- **A uniform trim reset of code 8 held Icp x K to within +23 % only** (band 0, K 98.4 MHz/V at tt),
  outside DR-4's +-10 %. Fix: a reset word per band (tb/trim_table.py).

- **The budget and the loop bench took a trim the logic cannot set** (through commit 0a7410e). Cause:
  both picked the pump's code at each operating point from the local K measured there
  (measure.table_code), while the logic holds one code per band and cannot measure K. Fix: both take
  trim = table[band] from rtl/regs.sv (model/trimtable.py); the table is chosen by tb/trim_table.py on
  the worst bandwidth over the window and every corner that uses the band (measured local K, VCO C
  and Icp at five vtunes, tb/trim_measure.py). It shows the bandwidth row cannot hold with one code a
  band (pending meelo:spec:loop_bandwidth).
- **The trim table came from K at vmid alone** (tb/trim_table.py, commit 6e19dd6). Cause: K peaks
  inside the window and falls ~12-16 % toward its ends, and the corners move it further. Fix: the
  code chosen on the worst bandwidth over five vtunes and the corners; three vtunes hid 2-5 kHz at ff
  (band 10: 87.2 MHz/V at three points, 94.6 at five).

## Model and budget (issue "Logic, model and every corner")

- **The local K read from one stepped transient was 90 instead of 70 MHz/V** (measure.kvco_local,
  tt, band 8). Cause: the tank's frequency drifts ~160 ppm over its first 15 ns, which a single
  stepped run reads as slope. Fix: two transients with the same start, read over the same window
  (70.34 and 70.30 MHz/V read at 3-11 ns and 20-30 ns).
- **The trim picked from each corner's own Icp left ff at 118.7 kHz** (budget bench, first-cut
  filter). Cause: the logic's table is fixed, not measured per part. Fix: a fixed table built from
  the tt Icp (measure.table_code), so the bias block's Icp shift (-6 / +22 %) offsets rppd's R1 shift
  (+11 / -11 %).
- **The pump's charge curve read +288 fC at -1.2 ns** (budget bench). Cause: the first fb edge fell
  at a negative time. Fix: the first edge at 2 ns.
- **The first-cut VCO failed bandwidth and margin at ss** (budget bench on commit df78b60: 15.96 kHz,
  29.38 deg at vtune 0.80 V, where the local K was 3.1 MHz/V). Cause: R-1. Fix: the flattened VCO,
  then lf and the trim table recomputed (budget bench on commit 1819627: 139-163 kHz, >= 59.35 deg).

- **fdiv's edge jitter read 4.8 ps** (budget, first stage decks). Cause: the stage decks left out
  the bias block's enable net, so mmd_cml's OTA sat starved (its bias at 12 mV). Fix: the enable
  source added; `stage_noise` fails when a bias net sits below 0.2 V (a pytest plants the missing net).
- **The OTA's in-band noise came out as its DC gain times its flicker**, taken at the stage's output,
  which a real edge never sees. Fix: in-band noise at the stage's input over the input's slew, the
  rest at the output over the output's slew, folded in as white.
- **The gated PFD would have been read as if its flops drove the pump.** Fix: `edge_paths` reads
  the pfd netlist and refuses one it cannot read (pytest cases).

- **The budget bench failed at ss and ff with the gated PFD** (commit 8700e9c: "edge_slews: no rising
  dn edge"). Cause: the edge-slew deck let the PFD start from the operating point, where the dn flop
  could sit set; the first ref edge then started a reset that lasts ~1.4 ns at ss (the C-element
  waits for both flops and its delay), and fdiv's first edge fell inside it. Fix: the deck holds the
  PFD in rst until 3 ns, as the logic does before a release.
- **The edge figures moved with the operating point's solver path** (budget at ff, a cost trial on
  e31699b: the edge-slew deck's operating point by source stepping instead of gmin stepping, against
  e31699b's own budget bench at ff, commit 43cfa6e's message: edge_fdiv_jitter_ps 0.7218 against
  0.7153, edge_dn_jitter_ps 0.2867 against 0.2888; tt and ss unchanged). Cause: the deck presets only mmd_cml's latches; the TSPC cells' and
  the retiming flop's start state comes from the operating point, and it sets fdiv's phase (at ff
  fdiv rose at 6.24 ns instead of 10.43), so the slews were read on another edge. Fix: the trial
  dropped; the deck keeps Sparse 1.3 and gmin stepping, the path it was measured with (KLU's pivoting
  changes that path too). A preset of that state, which would free the solver and save most of the
  ~16-20 s operating point, is not built.

## Divide-by-two and divider (issue "Logic, model and every corner")

- **The ss stall, fixed in the divider** (pending mmd-ss-stall of the first loop). Cause: four CML
  latches on one tail, a force pair that tied with the track pair during the swallow, and a level
  shifter that could not resolve the small swing that followed; in the loop the DC-coupled div2 at
  the ss tank's lower swing and common mode made it worse. Fix: a conventional 2/3 cell, four CML
  latches each with its own tail and clock pair, the swallow AND merged into the Q master's track
  stage and switched by c = modin & p, an OTA CML-to-CMOS; div2's clock pairs AC-coupled. The
  divider bench, driven from div2 on transistors at the contract's least swing, reads fmax 2.4 GHz at
  every corner (commit b783d77); the first-cut cell in the same bench at ss misses 4 of 16 moduli at
  2.4 GHz.
- **The div2 bench read "does not divide" on every run** (three bench faults). ngspice has no `sum()`
  (crossings are now counted as mean x length); ideal 10 uA into ib pins cut off by en drove them to
  2.9-5.5 V and the operating point failed (the sources now follow en); with en rising at 0.15 ns,
  vb and the clock gates took ~10 ns to settle and 5 ns runs never did (en high from the operating
  point, longer runs).
- **Q led I by 1.55 deg with an 8 um static dummy** (div2 bench, tt, 3.88 GHz). Cause: a switching
  clock pair loads more than a static one of the same width. Fix: a 13 um dummy (-0.03 / -0.14 /
  +0.15 deg at tt / ss / ff in the bench).

## Loop bench (issue "Logic, model and every corner")

- **vtune read 0.33 mV low** (loop bench, tt, dev run at 21:02: vtune_error_pct 20.3). Cause: a plain
  mean of unevenly spaced time points over the varactor's 4 mV ripple. Fix: a time average (the same
  waveforms then give 6.5 %).
- **A run stopped before its transient** (loop bench, tt, commit 90aa97a). Cause: with KLU, the
  operating point's gmin stepping prints "Warning: singular matrix" before source stepping
  converges, and the bench took it as fatal. Fix: that warning alone is not a failure.
- **The search's readings drifted by hundreds of ppm after a band change** (loop bench, ss, merged
  blocks: -207 / +206 / +241 ppm at 0.565 / 0.571 / 0.568 V). Fix: first_guess measures the band on
  VCO + coil + div2 + bias before the transient, so the deck starts in it.
- **The LO drifted at a fixed vtune, and the loop pulled in less than its model** (loop bench on the
  merged blocks: tt pull-in 11.1 ps against the model's 14.7, ss 0.65 against 13.4; ss LO +14 ppm in
  the forced pre-roll). Cause: the VCO bank's switched-off nodes floated: their pull-downs are gated
  by the band bits, and under the tank swing the nodes charged through their junctions (0.09 to
  0.19 V over 600 ns at tt, still rising), moving the bank's capacitance for microseconds; the first
  VCO had the same fault (+34 ppm/us at tt). Fix: a weak PMOS pull-up (0.15/2 um) on each switch node
  holds it at vdd while its bit is off. On VCO + coil + div2 + bias at a fixed vtune (tt, band 8,
  0.685 V) the frequency then moves 0.8 ppm from 100-150 ns to 340-390 ns, against -14, -6, +4.5 ppm
  steps on the old bank (scratch runs of measure.vco_deck, 400 ns).
- **A late trim change cost 107 ns of settling** (~6 minutes of the bench at every merged corner).
  Fix: the trim is the register table's code for the first guess's K, set from the operating point.
- **The transistor loop pulled in faster than its model** (CI on commit 11a22e1: pull-in 18.8 / 47.3 /
  36.3 % off at tt / ss / ff, locked = 0 at ss and ff). Cause: the model's pump was Icp times the
  offset. On transistors the PFD + pump's net charge a cycle at zero offset is -0.87 / -1.74 /
  -1.22 fC at the loop's codes 7 / 6 / 7 (the reset overlap, up and dn both on, with their mismatch
  and the switches' injection), so the locked loop sits 42 / 81 / 41 ps late, and the bench's step,
  placed 200 ps from zero offset, was 240-280 ps from the lock point; the slope near zero offset is
  also ~13 % above the DC current. Fix: the bench measures the curve (9 offsets over +-1.2 ns at the
  trim code) and the model takes it; the step is placed from the pump's offset under the modulator's
  dither. On the CI run's own vectors the curve alone gives 4.3 / 0.6 / 10.8 %.
- **ngspice tightened the loop deck's step control sevenfold** (every loop run: "Reducing trtol to 1
  for xspice 'A' devices"). Cause: with the MASH's d_cosim and bridges in the deck, ngspice sets
  trtol to 1, while the tuning, VCO and pump decks run at its default 7: the first guess and the
  loop deck differed by ~170 ppm of trap bias at a fixed vtune (tt, 80 ns scratch runs of the loop
  deck) and the loop deck spent more steps. Fix: `set xtrtol=7` in the loop session. The 40 judged
  cycles then took 25.1 / 25.2 / 24.9 minutes (tt / ss / ff, dev runs on 05f81f6) against 31.5 /
  23.6 / 36.8 (CI, 11a22e1).
- **The preset search left the right band on a low secant** (CI, 11a22e1: tt and ff, 6 readings,
  218 ns, ~11 minutes of the bench). Cause: the tank's LO still rose ~40 ppm after the 28 ns start
  (VCO + div2 deck, tt: slow nodes are the bank's off switch nodes, div2's clock-gate bias, 8 mV over
  130 ns, and the varactors' internal bulk nodes), so a secant read 60 MHz/V against the 84 measured
  on the VCO deck, under the 60 MHz/V floor, and the search stepped a band and back. Fix: readings
  from 60 ns, no secant from two readings under 3 mV apart, and a low or reversed secant checked on
  the VCO deck before it is acted on.

## Drawn divide-by-two (issue "The drawn divide-by-two")

Met while drawing layout/div2.tcl; each fix is in the drawing (blocks/div2.sp unchanged).
- **LVS: every rail shorted.** The transistor generator puts Metal2 vias on every source/drain strip
  by default, and the Metal2 rails ran across them. Fix: those via options set to 0.
- **LVS: resistors not recognised.** Magic leaves EXTBlock out of the GDS it writes. Fix:
  layout/gds_fix.py adds it.
- **DRC Rppd.c.** EXTBlock taken from the resistors' pSD also covered the load resistors' guard-ring
  contacts. Fix: EXTBlock drawn over the resistor poly grown by 0.18 um, with SalBlock.
- **DRC EXTB.b.** Bank legs 1.2 um apart left 0.30 um between EXTBlocks. Fix: a 1.3 um pitch.
- **DRC V1.a / V1.b.** The resistor generator's own vias overlapped the drawn ones. Fix: its vias off.
- **DRC M1.d to M4.d.** Lone via pads and via-stack pads under the least area. Fix: pads enlarged,
  short rails lengthened.
- **DRC TM1.a.** A 0.8 um neck of TopMetal1 joined the vb capacitor. Fix: a 1.8 um overlap.
- **DRC M2.b to M4.b, then an LVS gp-gn short.** The gp and gn via stacks and their pads touched.
  Fix: moved apart.
- **DRC M2.b notch at the bias diode.** Fix: its stub moved by 0.05 um.
- **Extraction: 6.66 fF between the clock gates gp and gn.** The differential coupling loaded each
  tank side with 60 fF against the schematic's 43. Fix: the gp and gn lines 2.4 um apart, each
  under its own coupling plate, and the buses 1 um apart: 1.75 fF, 53 fF a side.
- **Extraction: the operating point failed.** Magic extracts each resistor body as a node with only
  capacitors on it. Fix: `.options rshunt=1e12` in benches/div2_swing.sp (1 pA per volt); every
  models deck that takes the extracted div2 will need the same (pending div2-in-loop).

## The drawn divide-by-two in the loop (issue "The drawn divide-by-two", its rest)

- **The extracted div2 cost 1.57x the schematic's CPU in a VCO + div2 transient** (one tuning point at
  ss, 8.5 ns: the same 1770 time points and ~5700 Newton iterations, 13.6 against 8.7 s of one core;
  the tuning bench at ss took ~2x its schematic CPU, the loop ~12 % more). Cause: Magic extracts every
  gate stripe of a multi-finger transistor as a device of its own, so the 18 transistors of div2 became
  67 PSP instances, each one model evaluation at every time point. A first merge into one instance of
  summed width with ng stripes was not exact: the model then places the gate-edge junctions
  otherwise (8.2 against 10.6 fF on a 4-stripe drain at 0.9 V) and the tank ran 0.5 % high. Fix:
  layout/merge_fingers.py writes the stripes of one transistor as one instance with m = the stripe
  count and the stripes' mean junction areas and perimeters (exact: the same 10.6 fF; the kit's
  mismatch takes m into the area); the models configuration simulates that netlist (its extracted
  key). The tuning point then reads 3.906368 against 3.906378 GHz on Magic's own netlist, at the
  schematic's CPU.
## I/Q bench (issue "The drawn divide-by-two")

- **The first iq deck read -4.5 deg at 3 ns, drifting to -1.0 deg at 17 ns** (iq bench, ss, no
  mismatch, tank preset by .ic at 0.6 +- 0.05 V as the loop deck does). Cause: the operating point
  charged div2's coupling capacitors with the preset's 100 mV across the tank, and that offset on the
  clock gates decays through their 20 kOhm only in ~7 ns, moving the clock pairs' switching points.
  Fix: no .ic on the tank, a 1.5 mA, 200 ps current kick across it (as benches/div2.sp): the figure
  then holds within 0.06-0.13 deg of its 17 ns value from 2 ns on.
- **The operating point took 19 s of a 36 s sample** (iq bench, ss): Newton and gmin stepping failed
  and source stepping took ~3800 iterations. Cause: the mmd's TSPC cells have no DC state: with the
  CML cell's output resting low, cell 1's output floats, and it clocks cell 2, whose output clocks cell
  3. Fix: .ic presets on the three cells' outputs (low) and their mb nodes (high): ~4 s. The div2
  bench, which holds the mmd without them, goes to source stepping in each of its 7 operating points
  at ss (run on commit bcbc127's tree).
- **The budget failed at ss on the extracted div2: no fdiv edge after 3 ns** (budget bench at ss on
  d6399b7: edge_slews). Cause: the edge-slew deck (div2 at the contract's least swing into the mmd at
  modulus 16) starts mmd_cml from its balanced operating point, and in this noiseless run its
  divide-by-two held a small-swing mode at the clock's own rate (Y ~0.1 V, o0 stopped at 3.2 ns);
  with the schematic div2 the start happened to break the balance. A 200 uA kick into Y at 4 ns ended
  it at once (scratch copy of the deck), so the state is a balance that noise would break, not a mode
  of the circuit. Fix: the deck gives mmd_cml's four latches a side by .ic (the block's own preset, as
  the loop deck does): fdiv then rises at 1.45, 2.56, 6.73, 10.96 ns (scratch copy, ss).

## Loop bench cost (the extracted div2 in the loop)

- **A shorter pre-roll failed the pull-in** (loop bench at tt on the extracted div2, a trial tree of
  ee0fb1e, commit 656b0fa's message: `pullin_error_pct` 41.9, `locked = 0`, against 12.5 on the
  unchanged bench, commit ee0fb1e). Cause: to spare preset readings the first guess took its LO
  180 ppm higher (the VCO deck reads 3-11 ns after its start, ~160 ppm below the settled tank), so the
  search ended after one reading at 68 ns instead of three at 100 ns; the tank was still settling (1.4
  ppm at 60-68 ns, 4.2 ppm over 60-75 ns), it went on rising through the 40 cycles, and the measured
  pull-in fell from 13.8 to 9.5 ps against the model's 16.4. Fix: the offset taken out. The pre-roll's
  length is part of what the bench judges, not a cost to cut; it still ends with the search's last
  reading, so it follows the number of readings (open).
- **The pre-roll waited ~100 ns for a start the bench made slow** (loop bench, CI on 089790f: 100 / 88
  / 104 ns of pre-roll, 6.9 / 5.7 / 6.7 of 41.8 / 40.0 / 41.7 CPU-minutes at tt / ss / ff). Cause: the
  deck started its tank at a fixed 0.6 V +- 50 mV, while in oscillation its common mode sits at 0.659
  / 0.614 / 0.700 V; div2's AC-coupled clock gates and the bank's off switch nodes took the step (the
  tn side's +109 mV at tt), div2's gate bias vb rose 22 / 4 / 35 mV and relaxed with ~25 ns, the off
  nodes with ~20 ns, and at a fixed vtune the LO rose 360 / 80 / 570 ppm from 4 ns and was still 14 /
  0 / 14 ppm under its settled value at 60 ns (scratch runs of CI 089790f's decks at the search's
  preset, recorded with commit 79d98d3). Started at the measured common mode the LO was within 13 /
  27 / 0.4 ppm of it from 20 ns (the same scratch runs), but vb still dipped 0.4-2 mV as the clock gates'
  capacitance rectified the swing, and the off nodes still fell ~80 mV (bit 3 ~0.25 ppm a mV): at ss
  the LO fell 40 ppm over 80 ns (at the 0.6 V start the two had cancelled) and the search's secants
  wandered (7 readings, 124 ns; a scratch run at ss, recorded with commit 79d98d3). Fix: the loop
  deck starts on the settled
  orbit of VCO + coil + div2 + bias at the corner, band and vtune (100 ns from the common mode, at
  ~1/6 of the loop deck's cost a ns; every net of vco, div2 and the coil taken at a peak of the coil's
  current, as the tuning bench's warm starts), from the vtune that the orbit's settled LO points to,
  first reading at 10 ns; the search ends on a reading within 2 ppm of one at the same vtune just
  before it, so what it reads is the settled LO. Side by side at tt with e31699b (loop bench,
  `signoff sim -j 1`, commit c068ba1 against e31699b, started together; commit 79d98d3's message):
  pre-roll 50 against 100 ns, 2.83 against 6.32
  CPU-minutes, the bench 40.2 against 42.9 (the orbit deck adds 0.9), the same verdict; at ss and ff
  (loop bench, commit c068ba1, against CI on 089790f, not side by side) 48 / 42 ns, 2.62 / 2.98
  against 5.73 /
  6.72 minutes of pre-roll, the bench 38.2 / 39.6 against 40.0 / 41.7, locked at both; held open
  loop for 60 ns after the search, the LO's 8 ns readings stayed within 1 ppm of the last one on
  average (+-2 ppm scatter) at tt, ss and ff (a scratch driver on commit c068ba1, its message: at ss
  as committed, at tt and ff started at the first guess's vtune).

## The logic's OpenROAD flow (issue "The logic's OpenROAD flow")

- **Crossings timed against arbitrary edges.** The first flow run (flow/ of commit 45f9d02 with the
  metal fill on, on the rtl/ of 3693121; a scratch run) missed setup by 8.38 / 7.58 ns at the slow /
  fast corner, and its repair added 1173 buffers (~28 CPU-minutes, 17 of them in detailed routing).
  OpenSTA finds no common period of 13.33 and 9.5 ns and times a crossing against the nearest edges.
  Cause: crossings that the RTL did not pass through a synchroniser: nint_act / frac_act (ref) read as
  "quasi-static" words by the MASH and, through the P multiplexer, by the output p; the band search's
  fdiv count multiplied straight into a ref register; the fdiv domain's flops (and ref_loss's detector
  through det_q) released from reset on a ref edge (recovery checks). Fix, in the RTL (commit
  6a9fd3d): the fdiv domain keeps its own copy of the channel (nint_cdc, frac_cdc), loaded under a
  toggle with an acknowledge (a one-way toggle loses two loads made while fdiv is stopped); the count
  crosses as a Gray code through two ref flops a bit; an fdiv reset synchroniser (fdiv_rsync) and one
  for the detector's clear (det_rsync). The synchronisers' registers are named `*_meta`, `*_rsync` and
  `*_cdc`, the SDC bounds only those, and `tests/test_crossings.py` checks on the netlist that nothing
  else crosses. The MASH now starts on fdiv's sixth edge, the lost-reference detector arms on the fifth.
- **The status read lo_en across the domains.** The second run (on that RTL) left one miss: bus_rdata[1]
  by 4.87 ns. The status's lo_en was the output lo_en, which takes lost_f (fdiv) straight in, so a
  ref-timed read port saw an fdiv path. Fix: the status reads lo_en as the ref domain sees it,
  seq_lo_en & ~lost_r (rtl/meelo_logic.sv, lo_en_r); the output lo_en keeps lost_f, bounded in the SDC.
- **The kit's density rules on a block.** The first run's GDS broke M1.j, M2.j, M3.j, M4.j and AFil.g,
  each once: global Metal1 density 27 % (45 298 of 167 236 um2) against 35 %, and Activ alike, after the
  flow's metal fill (which found no room on Metal1); the extra rules took 473 s of one core on the
  filled GDS. Cause: global density is the chip's, met by the chip's fill, not a block's. Fix: the
  bench runs the kit's deck with `--no_density` (as signoff's own DRC of a block leaves density to an
  option), and the flow places no metal fill; every other rule of the main and the extra sets runs.
- **The DRC deck exits 1 when it finds markers.** The bench's step runner read that as a failed run.
  Fix: the bench reads the exit with the markers, and fails only where they disagree or the deck did
  not finish.
- **report_power with no clock left ended OpenROAD** (26Q2, a scratch session on the placed design).
  Fix: the gated figure is the leakage term of the standby report, in which fdiv is stopped and ref runs.
- **Goals on bench figures** (CI on 51e4342): the two must-fail copies were held by `[[goal]]`s on
  `flow.drc_control_violations` and `flow.lvs_control_errors`; a configuration of kind models records
  only its rows' figures, so both goals errored ("measured no figure") and the sign-off failed. Fix:
  the flow bench itself fails when either copy passes, as the logic bench does with its controls.

## Oxide (issue "A quiet park", R-12: the VCO's off bank switches over the thin oxide's rating)

- **The bank's off switch nodes rode the tank's swing about vdd.** Largest gate-to-drain voltage 1.701
  / 1.519 / 1.609 V at ff / ss / tt on the MSB switch (xs3), 18 / 0 / 4 devices over the model card's
  1.6 V at ff / ss / tt: every bank switch, pull-down and pull-up at ff (oxide bench, band 0, vtune
  0.35 V, on commit 82cad40's bench with blocks/vco.sp of 9eae77b). Cause: a weak PMOS held each off
  node at vdd, and the MIM carries ~0.87 of the tank's ~0.6 V peak onto it against the grounded
  gates. Fix (commit 82cad40): the off nodes held at vbk = vdd/2 (two like rppd, opened by en and
  park, tied to vss in standby); they now span 0.149-1.198 V at ff and 0.175-1.038 V at ss against the
  0 V gates, and nothing in the bank is over (oxide bench, commit 82cad40).
- **A lone PMOS to a lower level sagged.** First trial: the same 0.15/2 um PMOS pull-ups with their
  sources on vbk = 0.6 vdd. The PMOS (gate 0 V) conducts hard only while the node is above vbk, so the
  node's mean sagged toward its trough: at ss the off nodes fell to a 0.05 V trough (0.9564 V peak),
  still moving after 150 ns (the MSB's node ~100 ns a time constant), where a band switch waits
  0.43 us and a tenth of a volt of level moves the off junctions' capacitance (oxide bench at ss,
  150 ns, on a trial tree of 9eae77b). Fix: a transmission gate a node (NMOS gated by the bit's
  complement from a minimum inverter a bit), at vdd/2: the node's mean stays within ~0.05 V of vbk and
  settles within ~20 ns (trial runs of the same deck without lobuf at ss and ff).
- **The varactor's small slice stands over the card's VGB_MAX.** Its gate (vbb ~0.97 vdd plus ~0.85 of
  the tank's swing) reaches 1.675 V over the bulk at ff (gate to channel 1.325 V at vtune 0.35 V),
  1.592 V at tt, 1.499 V at ss (oxide bench, commit 82cad40). Not changed here: vba and vbb are being
  reworked for the standby park elsewhere. Trials on scratch copies of the ff deck (oxide only, tree of
  82cad40): slice B on vba (0.87 vdd) 1.565 V, nothing over, but the two staggered transitions of R-1
  become one; vbb's head 4.5 um (~0.93 vdd) 1.629 V, still over; its head 8.5 um (vbb 1.118 V, 0.89 vdd, and vba
  down to 1.005 V with it) 1.575 V, nothing over, both transitions moved. Neither change was run
  through the tuning bench. Pending: vco-varactor-oxide.

## The VCO's park (issue "A quiet park", R-9, DR-5)

- **Entering standby moved charge into vtune, and the parked tank leaked into it.** park tied both tank
  nodes, vba and vbb to vtune: at entry the tank's common mode, the vb decoupling (0.5 + 0.12 pF at
  ~1.04 / 1.16 V) and div2's gate-bias step pushed ~0.3-0.9 pC into the ~641 pF filter (+10-27 ppm
  against the 5 ppm of an entry), and in park the tank header's off current reached vtune through the
  switches: park_ivt_na -2.67 / -4.67 / -1.02 nA at tt / ss / ff (vco bench, commit d5f7eb0; -2.6674 at
  tt on 9eae77b) against 10 pA. Fix (blocks/vco.sp, commit f4807f1): the tank nodes are held at vss;
  the gate-bias resistors' common nodes (vga, vgb) part from vba, vbb (so the decoupling keeps its
  charge and none of it reaches the gates) through a PMOS in series with the 10 kohm resistors, not
  with the decoupling; a copy of vtune (two complementary single-stage followers, ~0.35-0.95 uA a
  branch from its own park-enabled reference) drives vga and vgb, so the coupling MIMs' charge
  comes from the copy and vtune gives only the varactors' gate charge. Switching vga, vgb to vtune
  itself with the tank at vss would still take C_mim x (vtune - (vb - Vcm)), ~180 fC at 0.80 V.
- **The copy's input gates tunnelled into vtune.** With 2u/1u (N) and 4u/1u (P) input pairs the parked
  vtune current reached -5.4 pA at ff, 85 C, vtune 0.35 V, 4.7 pA of it from the PMOS input gate
  (scratch operating point on the tree before f4807f1). Fix: input pairs 1u/0.5u and 2u/0.5u, a
  quarter of the gate area at the same W/L: -2.1 pA there (same scratch deck).

## The pump's hold leakage (issue "A quiet park")

- **Hold leakage into out 42.1 / 21.7 / 126.8 pA** worst over 0.30-0.85 V at 85 C (cp bench,
  leak_hold_85c_max_pa, tt / ss / ff, commit 9eae77b) against 20 pA. Cause, split by the device on out
  (scratch decks of bias + one held pump, 85 C): at ff, 0.30 V the PMOS out switch 34.5 pA (its drain
  junction's gate-edge part against a well on vdd 22.6, gate tunnelling at its gate-drain overlap
  11.9), follower P's input gate 44.9, follower N's 26.0, the comparators' 12.0 and 7.1; at 0.85 V
  follower P's gate -44.1, force -15.5 (its overlap), the NMOS out switch -3.9; at tt the PMOS switch
  (22.4) and follower P (11.2) led. In hold the followers' and comparators' internal nodes floated
  0.3-0.9 V away from out, so their gates tunnelled; GIDL itself is ~0 in the kit's model. Fix (commit
  428491d): a ~1 uA hold buffer holds dum, pu and pn at out's level; the PMOS pair's well moves to pu
  in hold; the sensing gates leave out through a 0.3u transmission gate and sit on dum; force is two
  NMOS with the middle node on dum. 4.6 / 1.4 / 15.7 pA (cp bench, commit 19924ff); what remains is
  overlap tunnelling, in proportion to the out-side devices' widths.
- **The first hold buffer (~0.5 uA) left dum 95 mV under out** at 0.85 V, ff, 85 C (scratch). Cause: the
  off pump leaks ~2 uA into dum, pu and pn there, 1.2 uA of it from follower P's 32-unit tail through
  its mirror. Fix: that tail's gate pulled to vdd in hold (20 nA left) and tails of ~1-3 uA.
- **The PMOS pair's well on pu for good moved the pump's mismatch** (cp bench on a scratch tree: +0.25 %
  at 0.30 V at every corner; fast at code 15 6.40 -> 6.90 % at tt, fast at code 0 2.00 % at ss).
  Cause: with the body on its source the switch's threshold fell and the up source got more Vsd. Fix:
  the well is switched, vdd while the pump runs (every figure as before) and pu in hold. With a 1u
  switch to vdd the charge curves near zero offset moved by ~0.1-0.2 fC (cp_linearity, tt, scratch:
  the switch edges kick the well); a 4u switch brings them back within 0.05 fC.
- **A 20-26 mV offset in the N hold amplifier at 0.85 V** (scratch, every corner). Cause: DIBL of its
  L = 0.3u pair across the pair's unequal Vds. Fix: a 0.5u pair and a wider mirror (lower Vsg); ~20 mV
  remain, worth ~1.7 pA at ff.
- Not taken: force's out-side device at 8u with its far side on dum (19.6 pA at 0.85 V, ff: no margin)
  or 5u + 20u (3.5 kohm near vmid at ss, against 1.6 kohm before, scratch); kept 6u + 48u (2.5 kohm).

## The divider's standby (issue "A quiet park")

- **The TSPC cells floated in standby** (pending mmd-standby). With en low the mmd drew 32.8 / 15.1 /
  75.1 uA at tt / ss / ff (the operating point of scratch copies of the divider bench of 12e505e with
  the cells of 9eae77b). Cause: mmd_cmos had no en: with its clock resting low nothing drives its
  stage-3 outputs (out, mb), so the operating point put them between the rails (o1 0.91 V, o2 0.34 V,
  m2 0.33 V at tt) and the gates they feed (the cells' first stages, the modout inverters, the
  retiming flip-flop's input) conducted. Fix: mmd_cmos has en (low = standby and reset): an NMOS on
  enb pulls out low and a PMOS on en pulls mb high, so modout is low and every other node follows at
  a rail; 4 devices a cell (30). With en low the mmd now draws 0.0032 / 0.0034 / 0.0037 uA (divider bench standby_ua at tt /
  ss / ff, commit 12e505e), and the chain restarts from out = modout = 0; fmax_ghz stays 2.4 at every
  corner; at 1.94 GHz at tt the mmd runs on 1.2634 against 1.2630 mW, its fdiv_delay_ps 534.22
  against 534.34 (the bench of 12e505e, against a scratch copy of it with the cells of 9eae77b).
- **The divider bench's power counted more than the mmd.** power_mw read i(vdd), which also fed the
  LO buffer's four self-biased input inverters: 0.119 of 1.382 mW at 1.94 GHz at tt (a scratch copy
  of the bench on d5355b3's tree, its i(vdd) beside the mmd's own). Fix: those inverters have their
  own supply (vlb) in the bench.
- **A 0 V branch in the bench's supply stopped its runs.** With the mmd fed through a 0 V source
  (commit 1ff2500), the old cells' transient stopped at 5.8 ns at tt ("timestep too small" at
  xdut.o1, a node that starts from the floating operating point at 0.91 V), and with the reset cells
  (commit d5355b3) source stepping failed at ff, so ngspice's transient fallback gave the standby
  point and then failed the transient's own (divider bench, ff: fmax_ghz 0). The other three
  combinations, old or new cells with or without the branch, converged by source stepping at ff in
  ~1.3 s (scratch operating-point decks). Cause, as far as traced: the deck's operating point is found
  only by source stepping (gmin stepping fails at every corner), and whether it converges turns on
  small changes to the matrix. Fix: no branch added to the mmd's supply; the inverters moved to vlb
  instead (commit 12e505e), whose source stepping converged at tt, ss and ff (scratch decks, then the
  bench at each corner).

## The filter's fast switch and the park bench (issue "A quiet park")

- **The filter's fast switch leaked 211 / 166 / 320 pA into the filter at 85 C** (0.35 V, tt / ss / ff
  process and supply; the park bench read 211 pA of the 247 pA in all at tt on the new VCO park, the
  rest the pump's and the VCO's; a scratch operating point of the pair alone confirmed it). Cause: the
  10u/20u transmission gate across R1b with its PMOS well at vdd: that PMOS's drain and source
  junctions and gate-induced drain leakage, vdd against the filter's 0.3-0.85 V. Fix: the PMOS on a well
  of its own (c1t), where only its gate's tunnelling remains, and both devices small (3u / 1.5u): <= 6.9
  pA at ff. The price is the switch's on-resistance in fast (`signoff/pending` lf-fast-switch).
- **A park bench run at 85 C from the deck's own `option temp=85` was voided by signoff** ("the deck ran
  at 85 C, not 27 C"), and in ngspice `reset` restores the deck's temperature, so an option set before a
  reset is lost. Fix: the deck sets no temperature; `make park` runs it with `--at temp=85`.
- **The park bench's wake stopped on a step too small at ff, 85 C, vtune 0.80 V** (the tank's start from
  the rail, at a 20 ps step limit; a scratch deck of the park saw the same at 1 ns and 200 ps). Fix: the
  wake's run at the shared TMAX. A failed run left the last level's values in the control block's
  vectors, so the bench printed a wrong wake step: `benches/park_budget.py` fails any run with an
  ngspice error.

## The wake on transistors (relock issue, `make wake`, R-5, R-11)

- **The wake's first compared edge is the free-running divider's, 5.04 ns late, not the stored MASH
  phase** (wake bench, ss, commit 84ca873: release_phase_ps -5038.25, largest_phase_error_ps 6462.41 at
  cycle 1, 205 ps inside T_ref/2; slip 0 and vtune_error_pct 2.3 over the 37 cycles). Cause: today's mmd
  ignores sync (`signoff/pending` mmd-sync), so its divider runs through the whole deck and its first
  edge after rst's release (11.55 ns after it) falls wherever the reference grid puts it, against the
  +-T_LO/2 (+-0.26 ns) of release phase that the settle model's wake cases take. The loop answers a 5 ns
  phase step: vtune rose 198 mV (from 0.5416 to 0.7402 V, ~+5100 ppm of the LO at the local K of 97.7
  MHz/V at the VCO) in 0.49 us while the phase error only moved from -5.04 to -4.56 ns, as the model
  does (within 4.7 mV, the largest difference); the relock's 12 us is not shown by this run. Fix: the
  mmd's synchronous release on sync (mmd-sync), then the same bench again: it takes the deck's own first
  edge, so it judges the release phase that the synchronised mmd gives (`signoff/pending`
  wake-release-phase).

## The filter's gear: R1/4 in fast (relock issue, R-11)

- **A transmission gate with its gates on the rails cannot give both R1/4 and a small leakage.** Its
  leakage into the filter when off is the gate overlaps' tunnelling, in proportion to the width and not
  to the length: ~3 pA per um of NMOS at 0.80 V and ~5 pA per um of PMOS (own well) at 0.35 V at ff,
  85 C (scratch op of single devices). Within ~8 pA the pair stays near 3u / 1.5u, whose Ron (0.3 to
  ~5.6 kohm over the window and the corners, ss mid-rail the top) spreads R1 in fast over 0.59-1.41 of
  R1/4 even with the leg's resistor set for the middle (a scratch table of the devices' Ron at tt, ss,
  ff and ff at 85 C), where +-10 % needs at least ~4u / 12u. Fix (blocks/lf.sp, commit ec592fe): off, each gate is returned to C1's level
  through a least-width transmission gate, so no oxide of the pair and no channel stands across a
  voltage and the pair's width costs no leakage; R1 in fast 0.2386-0.2615 of R1 at tt / ss / ff and the
  filter's own leakage -3.04 to +2.11 pA at ff, 85 C (park bench, commit 74c19ab).
- **Gate off-levels from source followers (gp from vdd - Vtn, gn from |Vtp|) sat 0.17-0.26 V under vdd
  and 0.05-0.12 V over vss**, not near the window's ends: a follower in subthreshold against a leakage
  load settles near its rail; the tunnelling fell by a third at most (scratch op, ff at 85 C). Fix: as
  above.
- **A pull-down of a gate node to vss with its gate at vss draws its zero-bias subthreshold current,
  ~0.3 nA for 0.15u at ff, 85 C, from the filter** once that node is tied to C1 (scratch op). Fix: the
  pull devices end on the inverter's node of their own gate's rail (xdp to fastb, xup to fast), so
  off their gate stands 0.3-0.9 V beyond the filter-side terminal in the off direction.
- **xup at 0.5u on a well of its own (gn) took -2.6 pA from the filter at 0.80 V, ff, 85 C** (its
  fast-side junction and gate edge, gate at vdd over a diffusion at 0 V; scratch op). Fix: every drive
  device at the least width and xup's well at vdd (its filter-side junction then feeds <= 1 pA).
- **A PMOS alone returning gp to C1 left gp 0.37 V off C1's 0.35 V 2 us after the gear's fall at ss,
  -40 C** (0.12 V at tt, -40 C; lf_gear on commit ecb2e8f): a PMOS does not pass the window's bottom when
  cold. Fix (commit ec592fe): a transmission gate for each gate's return (xtp/xtpn, xtn/xtnp): within
  0.03 mV at every corner and level (lf_gear, commit 31d879f).
- **lf_gear printed the gates' distance from C1 from gp alone** (`ge` is an ngspice comparison
  operator, so the line comparing gn with it failed with PPerror and the figure kept gp's value). Fix
  (commit 31d879f): the variable renamed; the bench's run log holds no error at any corner.
- Still open, outside the limits' corners: at ss, -40 C the mid-rail hump lifts R1 in fast to 0.298 of
  R1 (+19 %) at 0.55 V (lf_gear, commit 31d879f); and off, with in held 0.3 V over C1 (a long pump
  current), the pair opens in part and R1 falls 7.5 / 5.9 / 7.8 % at tt / ss / ff, 32 % at ff, 85 C
  (under 2 % within 0.1 V; scratch op of the block).

## The PFD's missing-edge hold (R-10)

- **The first timer held dn 5.1 ns at tt** (pfd_lost at tt on a trial tree of 0a5fc57 with that timer:
  stop 5.13 ns, 191 fC, 6.4 ppm). Cause: RH of 8 legs (~83 kohm) into 50 fF of cap_cmim, tripped by an
  inverter of 0.42u / 0.42u, whose NMOS-strong threshold (~0.45 V) let tc fall ~1.0 RH CH before it
  flipped. Fix: the trip inverter's PMOS 1u (near mid-rail) and a shorter RH.
- **With a cap_cmim the timer spread 1.64x from ff to ss** (trial trees of 0a5fc57, RH 6 legs of 20 um,
  pfd_lost with a 30 ns window: stop 2.85 / 3.64 / 4.67 ns and 3.86 / 4.39 / 5.14 ppm at ff / tt / ss):
  at ss the return's 5 ppm was missed while the shortest held pulse (ff, 2.66 ns) kept little margin
  over the 2.5 ns that must pass. Cause: rppd and cap_cmim both move +-10 % with the process corner, in
  the same sense. Fix: CH a MOS gate in inversion (NMOS 2u x 2.2u, ~55 fF at 0.6-1.2 V: 59 / 54 fF at
  1.2 V at ff -40 C / ss 85 C, a scratch AC deck), whose oxide moves the other way; RH 6 legs of 18.5 um.
- **A first MOS capacitor was wired by its drain** (`xch tc vss vss vss sg13_lv_nmos`: the kit's pin
  order is d g s b), so CH read ~2 fF and the hold fired after ~0.6 ns (pfd_lost at ff on a trial
  tree of 0a5fc57: 38 fC); the scratch AC deck showed it. Fix: the gate on tc.

## The pump's x16 gear (issue "Wake gear shift, Icp x16, matched")

A x16 pump was built on commit 7865ba6 and not taken: blocks/cp.sp keeps the x4 gear (pending
cp-fast-high-code). The items below are that pump's failures and fixes, and last why it was not taken.

- **A 4:1 PMOS diode cannot give a matched gear at ss.** It runs every device at 4x the current a
  unit; at x4 the up source had ~0.17 V against ~0.3 V at out = 0.85 V, ss (6.4 / 16.1 / 4.7 % at code
  15, pending of commit d5f7eb0). Fix: the diode stays 4 units; fast adds a second pump of 15x the
  first's devices on gate lines of their own (pgf, pcf, cbf, lsf), so every unit carries what it
  carries without fast. Fast mismatch 1.55 / 1.94 / 1.79 % (cp bench, tt / ss / ff, commit 7865ba6).
- **A single 64 um PMOS finger dropped 0.24 V more than 16 fingers of 4 um** at 587 uA (scratch op,
  ss, 0.575 V), and with it the fast mismatch at ss read 5.9 % at 0.85 V. Fix: every fast switch in
  fingers of the first pump's switch.
- **The fast stacks' middle nodes left low leaked into pc and pn** (scratch, tt: normal code 0 moved
  from -0.93 to -1.21 % at 0.85 V; in hold ~2 uA at 85 C, dum 0.25 V under out, 162 nA from out).
  Cause: 948-1920 um of NMOS at Vgs = 0. Fix: the fast cascodes' gates (cbf) at vss and the middle
  nodes at vdd without fast, so each cascode blocks at Vgs = -pc or -pn.
- **The 60-unit fast copy's leakage lifted pc in hold** (scratch, tt, 85 C: pc 88 mV against 16 mV,
  dum 70 mV under out, 5.8 nA from out). Fix: pc to vss in hold (xpch).
- **A fast switch gate parked on dum leaked nA** (scratch, tt, 85 C: 3.2 nA at 0.85 V). Cause: with
  the gate at out's level the channel sits at Vgs ~ 0, and the hold buffer leaves pu and pn 10-70 mV
  from out. Fix: each gate parked by a source follower on dum, a Vgs beyond it (PMOS gate ~0.3-0.4 V
  above out, NMOS gate ~0.2-0.4 V below). What remains (a single device at ff, 85 C, scratch op): a
  15 x 4u PMOS ~16-47 pA by gate current alone at 0.1-0.4 V of park, more with 5-20 mV of tracking
  error; the NMOS ~2-8 pA for 15 x 2u. Not met at ff (pending cp-fast-high-code).
- **The fast PMOS switch's width is a trade at ff against ss** (scratch, the final topology, 85 C for
  the leakage): 2 fingers (8u) 31.7 pA at ff, fast mismatch 13.8 % at ss; 4 fingers 41.0 pA, 4.4 %;
  8 fingers (taken) 71.3 pA, 1.94 % (cp bench, commit 7865ba6).
- **A 16x tail through the first follower pair left dum 0.42 V under out** (scratch, tt, code 15 with
  fast, dn alone on): the 20u pair and 16u mirror at 16x the current starved the tail node (~0 V).
  4x-wide pairs always in place gave 0.40 V and moved the normal dum error 81 -> 127 mV. Fix: a second
  follower of each kind, 16x the first, on nodes of its own; 84 / 119 / 65 mV (cp bench,
  dum_err_fast15_max_mv, commit 7865ba6) against 148 mV (tt) at x4.
- **The second followers' output devices took ~1 uA from dum in hold** at ff, 85 C (scratch: hold
  leakage 621 pA at 0.85 V). Cause: 128 um of NMOS mirror (L 0.5u: ~8 nA/um at Vgs = 0) and 256 um
  of PMOS mirror with their sources on the rails. Fix: their sources switched (snf, spf), on with fast.
- **The gear engages far too slowly** (scratch transient, tt, out 0.575 V, fast raised with up or dn
  held on): code 15 up reaches 36 uA at 1 us, 310 uA at 4 us, 624 uA at 8 us (642 final); code 0 up
  stays at 9.5-15 uA for 12 us; code 0 dn falls from 10.9 to 0.4-2.6 uA for ~1 us. Cause: the fast
  devices' gates (~100 pF on pgf, ~50 pF on each of pcf and cbf) are charged from the lines they are
  tied to, which carry 2.5-40 uA (cb from one PMOS unit), and tying pcf at vss to pc takes pc's
  charge. Not fixed (pending cp-fast-high-code).
- **The pump's standby supply rose** from 2.5 / 1.8 / 4.2 uA to 6.3 / 10.6 / 6.9 uA (idd_sby_ua, tt
  / ss / ff, cp bench, commit 7865ba6): the parks' 0.3u/20u bias devices run at full Vgs in hold.
- **The x16 pump made the normal mode weaker, so it was not taken.** On commit 7865ba6: the hold
  leakage above (71.3 pA at ff), the standby supply above, the engagement above, and the normal-mode
  charge curve at ss (cp_linearity, ss, commit 7865ba6): qerr_up / qerr_dn at code 15 -16.0 % (0.80 V)
  / -16.2 % (0.35 V), at code 0 -62.7 % (0.80 V) / -46.6 % (0.35 V), nonlin_max 27.0 %, against <= 2.9 %
  at code 15 for the x4 pump (docs/review.md, cp_linearity, commit 7297ee8). The x4 pump was not rerun
  at ss beside it, so the comparison is across commits; the suspected cause, not verified, is the
  second pump's drains (~1440 um of PMOS, ~1920 um of NMOS cascode) on pu and pn, which the
  steering then has to move. Fast at x16 there: icp 586 / 585 / 577 uA up, qerr 7.7 / 6.7 / 1.4 % up
  and 11.9 / 16.9 / 16.6 % dn at 0.35 / 0.575 / 0.80 V. Next: the second pump on steering nodes of its
  own, its gate lines driven by buffers, an out-side fast path within ~4 pA at ff, 85 C.


## The wake's gear and the relock bench (relock issue, R-11, the second review's case 2)

- **A gear that ended in one step left the wake 2 ppm off for ~10 us.** In the settle model (scratch
  runs of tb/settle_from_model.py's loop at ss, 120 kHz, the gear Icp x16 with R1/4 for 6 us, the
  trajectory's gear ending both at once) every case with half an LO period of release phase jumped by
  10-20 ppm at the gear's end and then crept back with the narrow loop's slow tail, 1.5-2 ppm for
  ~10 us: worst 13.07 us with +-18 ppm, and the case without release phase 6.7 us. Cause: C2 carries
  the gear's large pulses (their ripple and the phase error's share) over C1; switched back to R1 and
  Icp at once, that difference becomes a step of the filter's level. Fix: the gear ends in two steps,
  the pump's fast first and the filter's fast_r 37 cycles later (rtl/standby.sv), so C2's share
  spreads into C1 through the low R1 first: 13.07 -> 8.77 us in the same case set.
- **The gear's length has a narrow optimum.** With the tail near 2 ppm, the worst case over nine release
  phases and three MASH states moves in steps with the length: at ss, 3 ppm of droop, the x2 gear of
  this tree, 650 cycles 14.85 us, 700 11.03, 725 (one step) 12.62 (scratch runs of
  model/relock.worst_wake); the x16 gear's 420 cycles did not settle within 13.6 us where 450 gave
  8.66. The release phase, not the droop, sets it: without it the same loop settles at the gear's end.
  Not fixed: the chosen length (700 + 37 cycles) is stated with this sensitivity.
- **The relock bench's first run had the old gear and did not settle** (relock bench, tt, on the tree of
  9c8b0e7: the pump's fast x3.80 with R1 x0.58, the settle model's R1/4 gear assumed, "not settled
  within 85 % of 16 us"). Cause: the filter still had its small R1/2 switch and the pump its x4. Fix:
  the gear measured at the corner in the bench (the pump's ratio, the filter's fit with fast_r) is
  what the model takes, and the length is chosen for what is built.
- **The x16 pump did not come with the filter's R1/4**, so R1/4 with the pump's x4 would keep the
  crossover and move the zero up 4x. Fix for this tree: the gear's leg set for R1/2 (13.95 kohm), the
  gear bandwidth x2; the R1/4 leg (4.33 kohm) waits for the pump (`signoff/pending` cp-fast-high-code).

## The divider with fast devices on a warm die (issue "The divider miscounts with fast devices when warm")

- **The divider miscounted at ff from about 50 C** (row divider_speed_pvt, divider bench with
  speeds = 1 on commit 49c0a9c: at ff, 85 C, 16 / 15 of 16 moduli wrong at 1.14 / 1.26 V; every other
  crossing of 1.14 / 1.26 V and -40 / 85 C right). The locked corners pair fast devices with -40 C
  only, and the bench had not been run fast and warm. Two causes, each enough alone:
  - mmd_cml's toggle stopped regenerating. With P held at 0 (a scratch copy of the divider deck, ff,
    85 C, 1.14 V; these swings are recorded in commit 004b062's message) the X latch's swing settled at 0.17 V, and at 1.26 V it decayed from 0.40 V over
    ~70 ns and collapsed; at 50 C it held 0.455 V. The hold pairs' gm at 0.1 mA a side against the
    rppd load (res bcs, warm) is least there. Fix: hold pairs 3 -> 5 um in all four latches (3.5 um
    gave 0.38 V, 5 um 0.43 V, and 0.40 V at 125 C; wider clock pairs, 3 um, did not help: 0.21 V).
  - mmd_cmos's TSPC flip-flops are dynamic: their stage-2 and output nodes float for a clock phase
    (up to ~7 ns in cell 3), and leakage moves them with fast devices on a warm die. With the CML fix
    alone the bench still miscounted 6 / 10 of 16 moduli at ff, 85 C, 1.14 / 1.26 V. Fix: the static
    CMOS cell the specification names, two master-slave flip-flops of clocked-CMOS stages with clocked
    keepers, en's reset through the slaves' keepers (52 devices a cell, 30 before).
  With both, every modulus counts right at 1.94 GHz at all 12 crossings with tt, ss and ff devices
  and at 2.4 GHz at the three corners (divider bench, commit 004b062), in 12 mismatch samples at ff
  85 C and ss -40 C and at ff 125 C (scratch copies of its deck).

## The LO buffer at ss with mismatch (issue "At ss with mismatch the LO buffer leaves mixer-switch gates stuck or far from 50 %")

- **At ss the buffer left mixer-switch gates stuck or far from 50 %** (rows iq_lobuf, lobuf_gates_iq,
  lobuf_duty, lobuf_swing on commit 7d395cf, the buffer unchanged: iq bench, ss, 30 samples, 26 over
  2 deg at the outputs, worst 11.99 deg, 19 samples with a gate not driven rail to rail; lobuf bench,
  short = 1, ss, 30 samples, every sample with an output 14.8-50 % off 50 % and 0-3 of 4 outputs
  switched). The iq bench had read div2's outputs alone and the lobuf bench had run without mismatch,
  so neither showed it. Cause: at ss (1.14 V, 85 C) an inverter at its own trip point has ~0.1 V of
  overdrive; the 1 / 2 um self-biased first inverters, fed from the pins through 18 fF, swung ~0.3 V
  pk-pk, the second inverters ~0.5-0.6 V, so each output's duty and delay followed the mismatched
  thresholds of the second inverter and the NOR, and where the mismatch exceeded the swing an output
  stopped. The pins allow no larger load (div2's contract: about a 4 um NMOS gate). Fix (commit
  03cb3c9): a CML pre-amplifier for I and for Q (a 3.5 um pair on each pin: pin_load_ratio ~1.05 at
  ss), 11 x 11 um coupling, first inverters 8 / 16 um self-biased through ~10 kOhm, second inverters
  4 / 9 um, and static gates on aqn / aqp copying l1's clock load on I (-1.63 deg at ss without them,
  no mismatch). On its tree: every output within 49.2-51.4 % and under 0.2 vdd and over 0.8 vdd over the 30
  samples (lobuf bench, short = 1), every gate driven so in the iq bench's 30 samples, power 2.57 mW
  at tt (lobuf bench).
- **The I/Q row at the buffer's outputs still misses at ss** (iq bench, ss, 30 samples, commit 03cb3c9:
  5 of 30 over 2 deg, worst 2.72). The buffer's own I/Q spread from the contract's drive is ~1 deg (1
  sigma, lobuf bench, short = 1, 30 samples: -2.22..+2.07 deg): its delay follows the first
  inverters' gm, which Vt mismatch moves at 0.1 V of overdrive, and the handoff to the second
  inverter's threshold. Attempts on scratch copies (the buffer alone at ss, 1.94 GHz, 1 sigma of the
  outputs' I/Q): wider inverters 1.49 -> 1.07 deg (60 samples; 1.07 built), wider still 1.11; devices
  split into separate instances 1.34 against 1.27; cross-coupled inverters between complementary
  chains 1.23-2.63; a resistor-loaded NMOS gain stage ahead of a self-biased stage that drives the NOR
  0.81, with rail phases of 0.59 V pk-pk at ss that the gate latches cannot take as clocks, and 1.53
  with a further inverter to the rail; the second inverter self-biased too 1.21 (`signoff/pending`
  meelo:spec:iq_lobuf).
- **The lobuf bench's steady window was not steady for the new chain**: at 30-38 periods after en rose
  its duty read 53.5 % at ss against 50.0-50.2 % from 62 periods on (scratch copy of the deck): the
  footer's gate follows rc (~10 ns), and the pre-amplifiers' tails add to the footer's current. Fix:
  the window at 62-70 periods, the gating events 40 periods later at the same LO phases (commit
  7d395cf).
- **A longer feedback resistor left the chain settling for over 6 ns** after a start (50 kOhm with the
  larger coupling cap: duty 40 / 57 % at 4 ns in the iq chain); ~10 kOhm settles within ~3 ns, which
  the iq bench's LO buffer window (from 3 ns) takes.
