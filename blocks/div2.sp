* MEELO div2: CML master-slave divide-by-two, VCO 3.4-4.3 GHz in, I and Q at half the rate out.
* Two CML latches in a loop: the master tracks while inp is high and gives I (ip/in); the slave tracks
* while inn is high and gives Q (qp/qn); the master takes the slave's output inverted, so Q lags I by
* 90 deg of the output period. Inputs DC-coupled from the tank (cm ~0.6 V, ~0.45 V peak a side) straight
* on the clock pairs' gates. Outputs: cm ~vdd - 0.2 V, >= 0.4 V pk-pk a side.
* Bias: ib (10 uA from bias ib_cml0) ends in the diode xmb; each tail is 100 x the diode (1 mA nominal).
*     The clock cm of 0.6 V leaves the tails only 0.1-0.4 V: at the clock crossings they dip into
*     triode, so a latch averages ~0.95 mA (1.90 mA in all, benches/div2.sp at tt; 1.50 at ss,
*     2.28 at ff). The current also follows the tank cm: ~-20 % at 0.5 V (tt).
* en: one NMOS switch under the diode and both tails (their common source vs), so en low cuts every
*     path from vdd to vss (outputs rise to vdd through the loads, ib floats); no inverter needed.
* Q dummy: mmd_cml's clock pair (8 um a side, L 0.13 um) hangs on I only; qp and qn carry the same gate
*     width, source and drain tied to the mirror-gate node ib (~0.5 V): the DC level of a CML tail, so
*     the dummy channel is partly inverted as a switching clock pair's is, and draws no DC current.
*     The tails' gate holds ib; it ripples ~50 mV pk-pk at the input rate (tails' Cgd, tt), and
*     qp/qn's fundamental cancels there.
* Loads: rppd rather than PMOS in triode: linear, no gate bias to make, swing set by Itail*R, with the
*     R and I spreads as the only corner shift of the output levels; a triode PMOS would need a gate
*     bias, would move with |Vtp|, and its channel resistance bends over a 0.5 V pk-pk swing.
* Devices: 18 latch + 1 diode + 1 enable + 2 dummy = 22 (budget 24).
.subckt div2 inp inn ip in qp qn ib en vdd vss
* ---- bias and enable ----
* diode: 10 uA at Vgs ~0.50 V (tt, in the block); L 0.26 um for mirror accuracy at a small area
xmb  ib  ib  vs  vss sg13_lv_nmos w=1u   l=0.26u ng=1
* enable: W 30 um at Vgs = vdd, ~15 ohm, ~25 mV drop at 1.9 mA; the diode shares vs, so the drop
* is no mirror error
xmen vs  en  vss vss sg13_lv_nmos w=30u  l=0.13u ng=6
* ---- master latch: tracks on inp high, output I ----
* tail: 100 x the diode (1 mA), same L; moderate inversion, Vdsat ~0.1 V, for the little headroom
* under the 0.6 V clock cm
xmtm tm  ib  vs  vss sg13_lv_nmos w=100u l=0.26u ng=10
* clock pair: 16 um, wide so that at the crossing (0.6 V on both gates) Vgs is low and the tail keeps
* its current: 6 um gave 1.2 mA in all and 0.28 V swing (div2 deck, tt); 12 um fell to 0.13 V swing
* with the tank at 0.57 V cm, 0.35 V peak (div2 deck at ss, 4.3 GHz), where 16 um keeps 0.29 V.
* Each tank side sees two: cin 44.5 fF, 22 kohm in parallel (benches/div2.sp, tt, 3.8 GHz)
xm1  mt  inp tm  vss sg13_lv_nmos w=16u  l=0.13u ng=4
xm2  mh  inn tm  vss sg13_lv_nmos w=16u  l=0.13u ng=4
* data pair: 8 um steers the tail fully with the other latch's 0.4-0.5 V; takes Q inverted
xm3  in  qn  mt  vss sg13_lv_nmos w=8u   l=0.13u ng=2
xm4  ip  qp  mt  vss sg13_lv_nmos w=8u   l=0.13u ng=2
* cross pair: 16 um, moderate inversion, gm*R > 1 with margin at ss (4 um ran at Vov ~0.4 V,
* gm*R ~0.8, and lost the state)
xm5  ip  in  mh  vss sg13_lv_nmos w=16u  l=0.13u ng=4
xm6  in  ip  mh  vss sg13_lv_nmos w=16u  l=0.13u ng=4
* loads: rppd 1 x 1.3 um = ~400 ohm; ~0.95 mA x 400 ohm: cm vdd - 0.19 V, 0.57 V pk-pk a side
* (benches/div2.sp, tt)
xr1  vdd ip  vss rppd w=1e-6 l=1.3e-6
xr2  vdd in  vss rppd w=1e-6 l=1.3e-6
* ---- slave latch: tracks on inn high, output Q (same sizes, same reasons) ----
xmts ts  ib  vs  vss sg13_lv_nmos w=100u l=0.26u ng=10
xm9  st  inn ts  vss sg13_lv_nmos w=16u  l=0.13u ng=4
xm10 sh  inp ts  vss sg13_lv_nmos w=16u  l=0.13u ng=4
xm11 qn  ip  st  vss sg13_lv_nmos w=8u   l=0.13u ng=2
xm12 qp  in  st  vss sg13_lv_nmos w=8u   l=0.13u ng=2
xm13 qp  qn  sh  vss sg13_lv_nmos w=16u  l=0.13u ng=4
xm14 qn  qp  sh  vss sg13_lv_nmos w=16u  l=0.13u ng=4
xr3  vdd qp  vss rppd w=1e-6 l=1.3e-6
xr4  vdd qn  vss rppd w=1e-6 l=1.3e-6
* ---- Q dummy: the mmd_cml clock load (8 um, L 0.13 um a side) that I carries ----
xmdp ib  qp  ib  vss sg13_lv_nmos w=8u   l=0.13u ng=2
xmdn ib  qn  ib  vss sg13_lv_nmos w=8u   l=0.13u ng=2
.ends div2
