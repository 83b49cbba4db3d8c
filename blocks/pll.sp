* MEELO synthesizer, the level above the leaf blocks: the loop of architecture section 1.
* It holds no devices of its own but the four mixer-switch gates that load the LO buffer
* (the receive mixer's switches, sg13_lv_nmos W = 16 um, L = 0.13 um, docs/blocks.md).
* The MASH and the logic stand outside (RTL); their nets are ports here:
*   p0..p3      modulus control P = N[k] - 16 from the MASH (fdiv domain)
*   band0..3, trim0..3, fast (the pump's gear), fast_r (the filter's), hold, force, rst, sync, park,
*   locked, en, lo_en                                                  from the logic
*               (locked: the lock flag, which arms the PFD's missing-edge hold, R-10)
*   up, dn, win, vt_lo, vt_hi, fdiv, vtune, cpout                       to the logic and benches
.subckt pll ref p0 p1 p2 p3 fdiv band0 band1 band2 band3 trim0 trim1 trim2 trim3 fast fast_r hold force rst sync park
+ locked en lo_en up dn win vt_lo vt_hi vtune cpout loip loin loqp loqn vdd vss
Xbias  en ib_cp ib_vco ib_cml0 ib_cml1 ib_cml2 ib_cml3 ib_cml4 vmid vdd vss bias
Xpfd   ref fdiv rst locked up upb dn dnb win vdd vss pfd
Xcp    up upb dn dnb ib_cp trim0 trim1 trim2 trim3 fast hold force vmid cpo vt_lo vt_hi vdd vss cp
* 0 V in series with the pump's output: an ammeter, no device (the loop bench integrates its current,
* the charge each reference cycle, R-8)
Vcps   cpo cpout 0
Xlf    cpout fast_r vtune vdd vss lf
Xvco   tp tn vtune band0 band1 band2 band3 park ib_vco en vdd vss vco
Xcoil  tp tn vss coil
Xdiv2  tp tn ip in qp qn ib_cml0 en vdd vss div2
Xmmd   ip in p0 p1 p2 p3 sync fdiv ib_cml1 en vdd vss mmd
Xlobuf ip in qp qn lo_en ib_cml2 loip loin loqp loqn vdd vss lobuf
* mixer-switch gate loads, one per LO phase; drain and source at the mixer's ground-referenced bias
XMsi  vss loip vss vss sg13_lv_nmos w=16u l=0.13u
XMsib vss loin vss vss sg13_lv_nmos w=16u l=0.13u
XMsq  vss loqp vss vss sg13_lv_nmos w=16u l=0.13u
XMsqb vss loqn vss vss sg13_lv_nmos w=16u l=0.13u
.ends pll
