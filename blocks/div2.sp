* MEELO div2: CML master-slave divide-by-two, VCO 3.4-4.3 GHz in, I and Q at half the rate out.
* Two CML latches in a loop: the master tracks while inp is high and gives I (ip/in); the slave tracks
* while inn is high and gives Q (qp/qn); the master takes the slave's output inverted, so Q lags I by
* 90 deg of the output period.
* Clock input (R-2): the tank reaches the clock pairs' gates through cap_cmim, and the gates take their
* DC level from their own bias point vb through rppd; the tank's common mode (0.65 V at ss to 0.80 V at
* ff, benches/vco.sp) no longer sets the tails' headroom. vb = 2/3 vdd from an rppd ratio: the swing is
* flat within 5 % for vb 0.7-0.9 V at ss and tt (a vb sweep with an ideal vb, 3.88 GHz, 0.4 V peak a
* side), so a ratio of like resistors, which holds over process and temperature, is enough.
* Outputs: cm ~vdd - 0.27 V, >= 0.4 V pk-pk a side at ss into the real loads (benches/div2.sp).
* Bias: ib (10 uA from bias ib_cml0) ends in the diode xmb; each tail is 72 x the diode (0.72 mA
*     nominal; ~0.93 mA as run at tt: the tails' gate ripple rectifies up; 2.27 mW in all at tt).
* en: one NMOS switch under the diode, both tails and the vb ratio (their common node vs), so en low
*     cuts every path from vdd to vss (outputs, vb and the gates rise to vdd, ib floats).
* Q dummy: mmd_cml's clock devices (four 2 um gates a side, L 0.13 um, 8 um in all) hang on I only; qp
*     and qn carry the same gate width, source and drain tied to the mirror-gate node ib (~0.5 V): the DC
*     level of a CML tail, so the dummy channel is partly inverted as a switching clock device's is.
* Loads: rppd rather than PMOS in triode: linear, no gate bias to make, swing set by Itail*R, with the
*     R and I spreads as the only corner shift of the output levels.
* Devices: 22 MOS (18 latch + 1 diode + 1 enable + 2 dummy), 5 cap_cmim, 8 rppd.
.subckt div2 inp inn ip in qp qn ib en vdd vss
* ---- bias and enable ----
* diode: 10 uA at Vgs ~0.50 V (tt, in the block); L 0.26 um for mirror accuracy at a small area
xmb  ib  ib  vs  vss sg13_lv_nmos w=1u   l=0.26u ng=1
* enable: W 30 um at Vgs = vdd, ~15 ohm, ~30 mV drop at 1.9 mA; the diode shares vs, so the drop
* is no mirror error
xmen vs  en  vss vss sg13_lv_nmos w=30u  l=0.13u ng=6
* ---- clock coupling and gate bias ----
* vb = vdd x 120/(60 + 120): ~94 kOhm in all, ~13 uA; like rppd legs, so the ratio holds at every corner
xrvt vdd vb  vss rppd w=0.5u l=60u
xrvb vb  vs  vss rppd w=0.5u l=120u
* 10 x 10 um MIM (~150 fF) holds vb against what the two gate resistors leave of the clock
xcvb vb  vss cap_cmim w=10u l=10u
* coupling: 14 x 14 um MIM (~300 fF) against the ~45 fF of two clock gates: 87 % of the tank's swing
* reaches the gates; the tank then sees ~40 fF a side (benches/div2.sp: cin_ff)
xccp inp gp  cap_cmim w=14u l=14u
xccn inn gn  cap_cmim w=14u l=14u
* gate bias: ~20 kOhm each; with the ~0.35 pF on the gate the high-pass corner is ~23 MHz, far below
* 3.4 GHz, and the resistor loads the tank by < 1 % of its own loss
xrgp gp  vb  vss rppd w=0.5u l=38u
xrgn gn  vb  vss rppd w=0.5u l=38u
* ---- master latch: tracks on inp high, output I ----
* tail: 72 x the diode, same L; moderate inversion, Vdsat ~0.1 V: with the gates at vb the tail node
* sits at ~0.15-0.2 V on average and the tail keeps its current at every corner; 72 rather than 80
* keeps div2 inside its 2.4 mW at tt (80: 2.50 mW) with the swing still ~0.1 V above 0.4 V at ss
xmtm tm  ib  vs  vss sg13_lv_nmos w=72u  l=0.26u ng=8
* clock pair: 16 um, wide so the 0.35 V peak a side that reaches the gate steers the tail fully
xm1  mt  gp  tm  vss sg13_lv_nmos w=16u  l=0.13u ng=4
xm2  mh  gn  tm  vss sg13_lv_nmos w=16u  l=0.13u ng=4
* data pair: 8 um steers the tail fully with the other latch's 0.5 V pk-pk; takes Q inverted
xm3  in  qn  mt  vss sg13_lv_nmos w=8u   l=0.13u ng=2
xm4  ip  qp  mt  vss sg13_lv_nmos w=8u   l=0.13u ng=2
* cross pair: 16 um, moderate inversion, gm*R > 1 with margin at ss (4 um ran at Vov ~0.4 V,
* gm*R ~0.8, and lost the state)
xm5  ip  in  mh  vss sg13_lv_nmos w=16u  l=0.13u ng=4
xm6  in  ip  mh  vss sg13_lv_nmos w=16u  l=0.13u ng=4
* loads: rppd 1 x 1.7 um, ~600 ohm: with the 72 x tails, 0.55 V pk-pk a side at tt into the real loads
* (benches/div2.sp, contract drive); a longer R would slow the output edges for little swing
xr1  vdd ip  vss rppd w=1e-6 l=1.7e-6
xr2  vdd in  vss rppd w=1e-6 l=1.7e-6
* ---- slave latch: tracks on inn high, output Q (same sizes, same reasons) ----
xmts ts  ib  vs  vss sg13_lv_nmos w=72u  l=0.26u ng=8
xm9  st  gn  ts  vss sg13_lv_nmos w=16u  l=0.13u ng=4
xm10 sh  gp  ts  vss sg13_lv_nmos w=16u  l=0.13u ng=4
xm11 qn  ip  st  vss sg13_lv_nmos w=8u   l=0.13u ng=2
xm12 qp  in  st  vss sg13_lv_nmos w=8u   l=0.13u ng=2
xm13 qp  qn  sh  vss sg13_lv_nmos w=16u  l=0.13u ng=4
xm14 qn  qp  sh  vss sg13_lv_nmos w=16u  l=0.13u ng=4
xr3  vdd qp  vss rppd w=1e-6 l=1.7e-6
xr4  vdd qn  vss rppd w=1e-6 l=1.7e-6
* ---- Q dummy: the mmd_cml clock load (8 um, L 0.13 um a side) that I carries ----
xmdp ib  qp  ib  vss sg13_lv_nmos w=8u   l=0.13u ng=2
xmdn ib  qn  ib  vss sg13_lv_nmos w=8u   l=0.13u ng=2
.ends div2
