# MEELO blocks: ports and conventions

Every leaf block is one hand-written SPICE subcircuit in `blocks/NAME.sp`, with the port order below.
`blocks/mmd.sp` and `blocks/pll.sp` are the levels above and hold no devices of their own but the
mixer-switch loads (pll) and the divider's retiming cell (mmd).

## Rules for every block

- Devices: `sg13_lv_nmos`, `sg13_lv_pmos` (1.2 V core devices; `rfmode=1` only for the varactor),
  `rppd` resistors, `cap_cmim` capacitors, and kit standard cells from
  `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice` where a block says so.
  No behavioural element (B sources, ideal switches, XSPICE models, ideal R/L/C inside a block,
  except the coil's pi model, which stands outside the VCO as the kit has no inductor model).
- Supplies `vdd`, `vss` on every block, last in the port list. `en` low: no static current.
- Every size has its reason in a short comment beside the device.
- Control inputs are CMOS levels (0 / vdd). Bit buses are separate ports, LSB first.
- Simulation cost: the loop deck runs ~700 ns at a 2.4 ps step, and each PSP device costs about
  8.5 us per Newton iteration. One multi-finger device (`ng=`) is one device; many small parallel
  instances are many. Keep the transistor count lean (budgets below).

## Bias currents

Every `ib*` pin carries a DC current that the `bias` block sources (PMOS mirror output) into the
consumer, where it ends in a diode-connected `sg13_lv_nmos` to `vss` (pin voltage ~0.45-0.6 V).
The consumer mirrors it to the currents it needs. Nominal values at tt:

| bias pin | consumer | current |
|---|---|---|
| ib_cp | cp `ib` | 10 uA |
| ib_vco | vco `ib` | 40 uA |
| ib_cml0 | div2 `ib` | 10 uA |
| ib_cml1 | mmd `ib` (mmd_cml) | 10 uA |
| ib_cml2 | lobuf `ib` | 10 uA |
| ib_cml3, ib_cml4 | spare, left open at the pll level | 10 uA |

`vmid` = 0.575 V (middle of the tuning window 0.30-0.85 V), a high-impedance reference: it feeds
gates (CP dummy buffer, force switch) and must not be loaded with more than ~1 uA DC.

## Ports (subcircuit order) and budgets

| file | `.subckt` line | devices | notes |
|---|---|---|---|
| bias.sp | `bias en ib_cp ib_vco ib_cml0 ib_cml1 ib_cml2 ib_cml3 ib_cml4 vmid vdd vss` | <= 28 | constant-gm with start-up for ib_vco and ib_cml0..4; ib_cp from a Vgs/R reference (R an rppd of the filter's width, so Icp x R1 holds at the corners) with its own start-up; starts from a 1 us supply ramp. Budget grown from 20 for the Vgs/R reference |
| pfd.sp | `pfd ref fb rst locked up upb dn dnb win vdd vss` | <= 162 | two sg13g2_dfrbp_1; reset path a C-element with a keeper and a delay element on its release, so the reset ends only after both flops have reset; the outputs gated by the delayed reset (upb a NAND, dn a NOR), so the overlap does not wait for the flops' reset-to-Q; rst=1 holds up, dn low; win=1 when the cycle's phase error is inside +-2 ns; while locked=1 an up or dn held past an RC timer resets and holds both flops (R-10). Budget grown from 90 for the reset delay, from 96 for the output gating and from 114 for the missing-edge hold |
| cp.sp | `cp up upb dn dnb ib trim0 trim1 trim2 trim3 fast hold force vmid out vt_lo vt_hi vdd vss` | <= 86 | Icp = 10-40 uA by 4-bit trim, x4 with fast; dummy node held at out by >= 5 pF of cap_cmim and two unity-gain followers (NMOS- and PMOS-input, 80 uA tail each, x4 with fast); hold: sources off (the switches open only with the PFD held in rst), the dummy node and the switches' inner nodes held at out's level by a ~1 uA hold buffer (<= 20 pA into out at 85 C); force: out tied to vmid; vt_lo/vt_hi comparators at 0.35/0.80 V (CMOS out) from a weak-inversion Vgs multiplier on a copy of ib. Budget grown from 45 for trim3, the second follower, the fast tails, the cascode bias and the copy's level shift, and from 62 for the threshold reference. Budget grown from 67 for the standby hold (R-9: a ~1 uA hold buffer that holds dum, pu and pn at out's level, the out-side PMOS pair's switched well, the sensing gates' cut from out, force as two NMOS): 82 MOS, 3 rppd, 1 cap_cmim |
| lf.sp | `lf in fast vtune vdd vss` | <= 17 | R1-C1 // C2, then R3-C3; cap_cmim, rppd; fast (pll's fast_r, the wake's gear) puts a leg of rppd and a 6u/12u transmission gate across R1 (R1/2 with the pump's x4), its gates at C1's level when off so its width costs no leakage, driven through least-width pull devices |
| vco.sp | `vco outp outn vtune band0 band1 band2 band3 park ib en vdd vss` | <= 100 | complementary cross-coupled; 4-bit binary cap_cmim bank, NMOS switches; MOS varactor in two slices (4:1), each AC-coupled through cap_cmim, their gates biased at 0.87 and 0.97 vdd from one rppd string that en switches off, their channels on vtune (staggered transitions, a flatter local K, R-1); the coil is connected outside, across outp/outn. Budget grown from 39 (which the block had outgrown: 31 MOS, 12 cap_cmim, 4 rppd) for the second slice and its bias tap. Budget grown from 56 for the park (R-9: tank to vss, the gate-bias nodes parted from their decoupling, a park-enabled copy of vtune on the varactor gates, 22 MOS) and the bank's off nodes at vdd/2 (R-12: a transmission gate and an inverter a bit, the level's rppd pair, its switches and MIM): 75 MOS, 16 cap_cmim, 9 rppd |
| coil.sp | `coil a b vss` | — | pi model: L, series R for Q = 10 at 3.8 GHz, substrate C at each end |
| div2.sp | `div2 inp inn ip in qp qn ib en vdd vss` | <= 29 | CML master-slave; clock pairs AC-coupled through cap_cmim with their own gate bias (R-2); Q carries a dummy matched to the delay of the mmd_cml clock load (below). 18 MOS, 3 cap_cmim, 8 rppd |
| mmd_cml.sp | `mmd_cml ckp ckn p modin modout outp outn ib en vdd vss` | <= 64 | first 2/3 cell: four CML latches, each with its own tail and clock pair (R-2), hold pairs of 5 um so the toggle regenerates with fast devices on a warm die, the swallow AND merged into the Q master; OTA CML-to-CMOS; ckp/ckn CML from div2 I; p, modin CMOS in; modout, outp, outn CMOS out. 56 MOS, 8 rppd |
| mmd_cmos.sp | `mmd_cmos ck p modin modout out en vdd vss` | <= 52 | static CMOS 2/3 cell: two master-slave flip-flops of clocked-CMOS stages with clocked keepers, the AOI21 and NAND2 merged into the masters, a local clock inverter; en low resets it through the slaves' keepers (out, modout low) with no static current. Budget grown from 30 (two dynamic TSPC flip-flops, which lost their state with fast devices on a warm die) for the keepers and the clock inverter: 26 NMOS, 26 PMOS |
| mmd.sp | `mmd ckp ckn p0 p1 p2 p3 sync fdiv ib en vdd vss` | level | mmd_cml (p0) + 3 x mmd_cmos (p1..p3), modulus 16 + P, P = 8 p3 + 4 p2 + 2 p1 + p0; fdiv retimed |
| lobuf.sp | `lobuf ip in qp qn en ib loip loin loqp loqn vdd vss` | <= 82 | CML to rail-to-rail: a CML pre-amplifier for I and for Q (a 3.5 um pair on each pin, rppd loads, 0.4 mA tails from ib), then a phase each: AC coupling, an 8 / 16 um inverter self-biased at its trip point, a 4 / 9 um inverter to the rail phase, the output NOR; each output drives one mixer-switch gate; gate per output retimed on its own falling edge; outputs clamp low when gated; static gates on Q's rail phases copy l1's clock load on I. Budget grown from 70 for the pre-amplifiers (at ss the self-biased inverters fed straight from div2 were too small for full swing, and the pins allow no larger load) and the Q copy of l1's clock load: 39 NMOS, 30 PMOS, 9 rppd, 4 cap_cmim |

The mmd_cml clock load, which div2 copies as its Q dummy: each of `ckp`, `ckn` drives the gates of
`sg13_lv_nmos` totalling W = 8 um, L = 0.13 um (four 2 um clock-pair devices, switching); div2's static Q dummy is
13 um, which matches the switching load's delay (blocks/div2.sp).

Mixer-switch load (in `pll.sp`, one per LO output): `sg13_lv_nmos W=16u L=0.13u`, gate on the output,
drain and source to vss.

## Signal levels

- VCO tank (outp/outn): differential, common mode 0.61-0.71 V, >= 0.44 V peak on each side at ss (0.447 V least, tuning bench, commit 7bf00bf)
  (tuning bench); div2 takes it AC-coupled (architecture section 1: >= 0.4 V peak a side).
- div2 outputs: CML, common mode ~vdd - 0.23 V, >= 0.4 V peak-to-peak on each side at ss into its
  real loads, mmd_cml (I) and lobuf (I and Q).
- Everything from mmd_cml's outputs on, pfd, cp logic, MASH: CMOS 0 / vdd.

## Frequency plan (at the loop's typical channel)

f_ref = 75 MHz; LO 1.87-1.94 GHz; VCO 3.74-3.88 GHz plus corner margin (bands cover ~3.55-4.1 GHz);
N = 24.93-25.87; divider moduli 21-29 in use, 16-31 built.
