* MEELO cp: current-steering charge pump. Icp = 21.2 uA + code x 2.77 uA at out = 0.575 V (code =
* 4 trim2 + 2 trim1 + trim0; 21.2 / 40.6 uA at codes 0 / 7, bench cp, tt; 20.2 / 38.6 uA at ss),
* x3.76 with fast (79.7 uA at code 0, tt; 75.2 uA at ss). Reference: ib (10 uA) into a diode of 8 NMOS units (1.25 uA a unit); the bank mirrors
* 14 units + 2, 4, 8 units on trim0..2 into a PMOS diode of 4 units (1 with fast). The bank's drains
* sit at ~0.7 V against the diode's 0.3 V, and the lv NMOS's low output resistance adds ~20 % (code
* 0) to ~15 % (code 7) to the unit ratio: that is in the mapping above.
* Up source and dn copy: 4 PMOS units each (1:1; 4:1 with fast, the diode down to 1 unit).
* dn side: copy -> cascoded NMOS diode -> cascoded NMOS sink, both cascodes gated from vmid (gates
* only, no DC load), so sink and diode see the same Vds whatever out is (a plain lv NMOS sink changes
* ~12 % over 0.30-0.85 V). The PMOS side is plain, L = 3u.
* Steering: each source goes to out, or to the dummy node dum, which a 5-transistor unity-gain
* buffer holds at out's voltage. hold = 1: the reference line is pulled to vss, so the bank, the
* PMOS diode, up source, copy, sink, buffer and comparators all turn off (the comparators are then
* undriven: vt_lo reads 1, vt_hi ~0.2 V; the logic ignores both while hold = 1);
* the switches to out are open while the PFD is held in rst (up = dn = 0), as the standby order
* does: hold does not gate up/dn itself (device budget). Static current with hold = 1: the bias
* block's 10 uA into the hold switch, and the divider's 4 uA. force = 1: out tied to vmid by an NMOS.
* vt_hi / vt_lo: 5-transistor comparators of out against 0.80 / 0.35 V from an rppd divider on
* vdd (4 uA; the thresholds follow vdd, +-5 %), each with an output inverter.
* Devices: 42 MOS + 3 rppd = 45 (budget 45).
.subckt cp up upb dn dnb ib trim0 trim1 trim2 fast hold force vmid out vt_lo vt_hi vdd vss
* ---- reference and trim bank: NMOS unit W/L = 2u/2u (moderate inversion, 1.25 uA a unit) ----
xm0 ib ib vss vss sg13_lv_nmos w=2u l=2u m=8
xmb0 pg ib vss vss sg13_lv_nmos w=2u l=2u m=14
xmb1 s1 ib vss vss sg13_lv_nmos w=2u l=2u m=2
xmb2 s2 ib vss vss sg13_lv_nmos w=2u l=2u m=4
xmb3 s3 ib vss vss sg13_lv_nmos w=2u l=2u m=8
* trim switches: 1u/0.13u, ~1 kohm, < 12 mV at 11.4 uA
xst0 pg trim0 s1 vss sg13_lv_nmos w=1u l=0.13u
xst1 pg trim1 s2 vss sg13_lv_nmos w=1u l=0.13u
xst2 pg trim2 s3 vss sg13_lv_nmos w=1u l=0.13u
* hold: pulls the reference line to vss (the bias block's 10 uA ends in this switch): bank, buffer
* and comparator tails all turn off, and the PMOS diode, up source, copy and sink starve.
* 1u/0.13u: ~1 kohm, ib sits at ~10 mV
xmhd ib hold vss vss sg13_lv_nmos w=1u l=0.13u
* ---- PMOS diode: unit W/L = 24u/3u (5-10 uA a unit, Vsg ~0.5 V; 20-40 uA with fast; L = 3u for output
* resistance); 1 unit always, 3 more through the fast switch (on while fast = 0) ----
xmpd1 pg pg vdd vdd sg13_lv_pmos w=24u l=3u
xmpd3 pf pg vdd vdd sg13_lv_pmos w=24u l=3u m=3
xmpf pf fast pg vdd sg13_lv_pmos w=4u l=0.13u
* up source and dn copy: 4 units each (1:1 normally, 4:1 with fast)
xmup pu pg vdd vdd sg13_lv_pmos w=24u l=3u m=4
xmcp pc pg vdd vdd sg13_lv_pmos w=24u l=3u m=4
* ---- dn side: cascoded diode (the sink's gate pc is the diode-side cascode's drain) and cascoded
* sink. Diode and sink unit W/L = 4u/2u (Vgs ~0.35 V at 5 uA a unit, ~0.6 V at 20 uA with fast;
* pc stays above nd by more than the cascode's Vdsat at both); cascodes 4u/1u with gate on vmid
* (Vgs ~0.39 V: nd, nn ~0.19 V, so the sink cascode stays saturated down to out = 0.30 V) ----
xmndc pc vmid nd vss sg13_lv_nmos w=4u l=1u m=4
xmnd nd pc vss vss sg13_lv_nmos w=4u l=2u m=4
xmnc pn vmid nn vss sg13_lv_nmos w=4u l=1u m=4
* sink 1 % narrower than its diode: centres the plain PMOS side's systematic error (up falls
* ~1.3 % from out = 0.30 to 0.85 V) inside +-2 % over the window (bench cp, tt)
xmdn nn pc vss vss sg13_lv_nmos w=3.96u l=2u m=4
* ---- steering switches: PMOS 4u, NMOS 2u, L min (a few hundred ohm; small charge) ----
xsuo out upb pu vdd sg13_lv_pmos w=4u l=0.13u
xsud dum up pu vdd sg13_lv_pmos w=4u l=0.13u
xsdo out dn pn vss sg13_lv_nmos w=2u l=0.13u
xsdd dum dnb pn vss sg13_lv_nmos w=2u l=0.13u
* ---- force: out to vmid; 8u/0.13u (Vgs 0.63 V at vmid); off, its gate sits >= 0.3 V below both
* sides, so only junction leakage remains ----
xmf out force vmid vss sg13_lv_nmos w=8u l=0.13u
* ---- dummy buffer: NMOS pair in weak inversion (10u/0.5u: Vgs ~0.25 V, works down to ~0.35 V),
* PMOS mirror 4u/1u, tail 14 units (17.5 uA, ~20 uA with its Vds), which it can source or sink into dum ----
xb1 b1 out tb vss sg13_lv_nmos w=10u l=0.5u
xb2 dum dum tb vss sg13_lv_nmos w=10u l=0.5u
xb3 b1 b1 vdd vdd sg13_lv_pmos w=4u l=1u
xb4 dum b1 vdd vdd sg13_lv_pmos w=4u l=1u
xb5 tb ib vss vss sg13_lv_nmos w=2u l=2u m=14
* ---- thresholds: rppd divider, w = 0.5u, 260 ohm/sq, 4 uA: 100k / 112.5k / 87.5k, each one
* meander of 8 legs (b = 7): 0.800 / 0.350 V at 1.2 V (plain ngspice op, res_typ) ----
xra vdd v80 vss rppd w=0.5u l=23.65u b=7
xrb v80 v35 vss rppd w=0.5u l=26.7u b=7
xrc v35 vss vss rppd w=0.5u l=20.6u b=7
* ---- vt_hi: 5T comparator (tail 1 unit, ~1.4 uA); ho is high while out < 0.80 V; ho's low level is
* the tail node (~0.6 V), so the inverter is skewed (strong PMOS, weak NMOS: threshold ~0.8 V) ----
xh1 h1 v80 th vss sg13_lv_nmos w=4u l=0.5u
xh2 ho out th vss sg13_lv_nmos w=4u l=0.5u
xh3 h1 h1 vdd vdd sg13_lv_pmos w=2u l=1u
xh4 ho h1 vdd vdd sg13_lv_pmos w=2u l=1u
xh5 th ib vss vss sg13_lv_nmos w=2u l=2u
xhip vt_hi ho vdd vdd sg13_lv_pmos w=2u l=0.13u
xhin vt_hi ho vss vss sg13_lv_nmos w=0.15u l=1u
* ---- vt_lo: 5T comparator; lo is high while out > 0.35 V; plain inverter ----
xl1 l1 out tl vss sg13_lv_nmos w=4u l=0.5u
xl2 lo v35 tl vss sg13_lv_nmos w=4u l=0.5u
xl3 l1 l1 vdd vdd sg13_lv_pmos w=2u l=1u
xl4 lo l1 vdd vdd sg13_lv_pmos w=2u l=1u
xl5 tl ib vss vss sg13_lv_nmos w=2u l=2u
xlip vt_lo lo vdd vdd sg13_lv_pmos w=0.42u l=0.13u
xlin vt_lo lo vss vss sg13_lv_nmos w=0.42u l=0.13u
.ends cp
