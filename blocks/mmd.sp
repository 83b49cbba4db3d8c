* MEELO mmd: multi-modulus divider, moduli 16-31: modulus = 16 + 8 p3 + 4 p2 + 2 p1 + p0.
* Chain of 2/3 cells (Vaucher): cell i is clocked by cell i-1's out, takes modin from cell i+1's modout;
* the last cell's modin is tied high. Cell 0 is mmd_cml (CML, clocked by div2's I), cells 1-3 mmd_cmos
* (static CMOS).
* This level holds only the cell instances, the retiming flip-flop and wiring.
*
* fdiv: cell 3's modout (one cell-2 period wide, 8-15 LO periods, once per division cycle) retimed by a
* kit flip-flop clocked by cell 0's out (o0, the fastest CMOS edge, a fixed CML+level-shift delay after
* an LO edge). fdiv rises on the o0 edge two LO periods after the o0 edge that started the m3 pulse, so
* its delay from the LO is fixed; setup margin = 2 T_LO - (cell 1's and cell 2's clock-to-out and cell
* 3's clock-to-modout, 420 ps at ss, -40 C, 1.14 V) - the flop's setup: ~0.6 ns at 1.94 GHz.
*
* When P is taken. fdiv rises at 2 T + t_cq (t_cq ~0.22 ns) after the o0 edge that raises m3 (T = one
* LO period). Counted from that o0 edge, cell i decides its swallow (reads m_i & p_i) on its clock edge
*   cell 0: 8 T; cell 1: 8-9 T; cell 2: 8-11 T; cell 3: 8-15 T   (all moduli 16-31)
* (edge-level model of the chain, checked cycle by cycle against benches/divider.sp). The CMOS cells
* need p settled one setup (~0.1 ns, through the master's clocked gate) before that edge; the CML cell
* needs c = modin & p0 (a CMOS NAND and inverter, ~0.1 ns) from the middle of the period before it
* (7.5 T), when its Q master starts to track the swallow. So P is first needed 5.5 T - t_cq after fdiv
* rises (2.6 ns at 1.94 GHz, 2.1 ns at 2.4 GHz), and every p is read before the next fdiv
* rise (>= 16 T later): P that the MASH registers on fdiv's RISING edge and that settles within ~1 ns
* sets the length of the division cycle that this fdiv rise starts (the next fdiv period), with
* >= 1 ns to spare. Outside those windows p only gates idle logic, so a change of P has no effect.
*
* sync: not built yet (pending): the port is left unconnected here. The cells' en stops the chain and
* resets it (cell 0's CML latches lose their state; cells 1-3 rest at out = 0, modout = 0), but
* nothing yet releases it on a chosen LO edge.
* en: every cell on/off (standby, no static current): mmd_cml's tails off, outp low; each mmd_cmos reset
* to out = 0, modout = 0 through its keepers once its clock is low (blocks/mmd_cmos.sp); the retiming
* flip-flop held in reset (fdiv low).
*
* Kit cell: sg13g2_dfrbp_1 (Q Q_N CLK D RESET_B VDD VSS). signoff supplies the kit cell's netlist to
* any deck that instantiates it (also through this file) and drops a deck's own copy; a plain ngspice
* run includes $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice itself.
.subckt mmd ckp ckn p0 p1 p2 p3 sync fdiv ib en vdd vss
x0  ckp ckn p0 m1 m0 o0 o0b ib en vdd vss mmd_cml
x1  o0 p1 m2 m1 o1 en vdd vss mmd_cmos
x2  o1 p2 m3 m2 o2 en vdd vss mmd_cmos
x3  o2 p3 vdd m3 o3 en vdd vss mmd_cmos
xrt fdiv fdivb o0 m3 en vdd vss sg13g2_dfrbp_1
.ends mmd
