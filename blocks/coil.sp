* MEELO coil: the VCO's tank inductor as a pi model. It stands outside the vco block (the kit has no
* inductor model); benches and pll.sp place it across the tank: Xl outp outn vss coil.
* Assumed coil: a symmetric (differential) spiral on TopMetal2, ~4 nH, Q = 10 at 3.8 GHz, ~200 um
* across. A series R fixed at its 3.8 GHz value stands for the metal loss (so Q scales with f over the
* 3.55-4.1 GHz bands: Q 9.3-10.8). Substrate capacitance: ~45 fF at each end (half of ~90 fF of
* TopMetal2 over ~0.04 mm2 of substrate, ~2.2 aF/um2 with fringe), to vss with no substrate resistance.
* These are assumptions for the first cut, not a drawn or extracted coil.
.subckt coil a b vss
* L 4 nH: with the tank's ~0.87 pF a side it centres the bands at 3.8 GHz, and its Rp = Q*w*L
* ~ 0.95 kohm (differential) gives ~0.45 V peak a side from ~0.8 mA of tail current
.param lcoil = 4n
* series R = w*L/Q at 3.8 GHz, Q = 10: 9.55 ohm
.param rcoil = '2*3.14159265*3.8e9*lcoil/10'
L1 a m {lcoil}
R1 m b {rcoil}
* substrate capacitance, one per end (assumed, see above)
C1 a vss 45f
C2 b vss 45f
.ends coil
