MEELO oxide bench: gate oxide and junction voltages of every lv MOS device of vco, div2 and lobuf (R-12)
* Run: signoff sim signoff/meelo.toml oxide --corner ff (ss, tt); benches/oxide_table.py reads what this
* deck writes and prints the figures. The kit header, temperature and .param vdd come from signoff; the
* cells from blocks/ (div2 as its capacitance-extracted netlist).
*
* Rating: sg13g2_lv_nmos and sg13g2_lv_pmos carry safe-operating-area limits in the kit's model card
* (libs.tech/ngspice/models/sg13g2_moslv_parm.lib, SWSOA): VGS_MAX = VGD_MAX = VGB_MAX = 1.6 V and
* VDS_MAX = VDB_MAX = VSB_MAX = 1.6 V; the card's header gives a maximum drain-source voltage of 1.5 V.
* The kit's process specification (libs.doc/doc/SG13G2_os_process_spec.pdf, section 2.1 NMOS and 2.2
* PMOS) heads the thin-oxide devices' parameters "VGS <= 1,65 V @ 125 C". The bench judges against the
* model card's 1.6 V, which it reads from the card at each run (ox_rating_v), the lower of the two.
*
* Circuit, as in the loop (blocks/pll.sp): vco + coil fed by the bias block (ib_vco); div2 (ib_cml0)
* on the tank; lobuf (ib_cml2, en high: the LO on) on div2's I and Q, driving its four mixer-switch
* gates (16 um, as pll.sp); mmd_cml's clock input on I stands as a 13 um static gate per side, the
* load that div2's own Q dummy matches it with. One supply at the corner's vdd.
* Condition: band code 0 (all four bank bits off: every off switch node rides the swing, and the top
* band's tank has the largest swing: Rp = (wL)^2/R rises with f), vtune 0.35 V, the tuning window's
* bottom (the varactor's gate stands highest over its channel at the lowest vtune; code and vt are
* params, e.g. --at vt=0.3 for the pump's window end).
* Start: operating point, then a 1.5 mA, 200 ps kick across the tank and 200 uA out of ip (div2's
* symmetric state, as benches/vco.sp). The bank's off nodes, the varactor gates' and div2's clock-gate
* bias settle with 3-25 ns; the deck runs tlen = 40 ns and writes every node from tlen - tsave to tlen.
* oxide_table.py takes the last two LO periods (div2's I, rising differential zero crossings; the tank
* must make four periods in them, else no figure), and over them, for every device: |Vg - Vs|,
* |Vg - Vd| (gate to channel), |Vg - Vb|, and |Vd - Vs|, |Vd - Vb|, |Vs - Vb| (junctions).
* Figures:
*   ox_rating_v                 the model card's VGS/VGD/VGB_MAX (least over lv nmos and pmos)
*   ox_vco_max_v, ox_div2_max_v, ox_lobuf_max_v, ox_max_v
*                               largest of |Vgs|, |Vgd|, |Vgb| over the block's devices (all three)
*   ox_vco_gch_max_v, ...       the same of |Vgs|, |Vgd| only (the gate over its channel)
*   ox_over_count               devices with any of |Vgs|, |Vgd|, |Vgb| over ox_rating_v
*   vds_max_v, vjn_max_v        largest |Vds| and largest |Vdb|, |Vsb| of all devices (against 1.6 V)
*   bank_off_max_v, bank_off_min_v  highest and lowest voltage of the off bits' switch nodes (the
*                               switch's junctions stay reverse-biased and its gate, at 0, keeps it
*                               off while the least stays above 0 V)
*   f_vco_ghz, f_lo_ghz, amp_mv the tank over the window (amp: peak of tp about its mean)
* A "note:" line a block names the device that holds its largest value.
* Trap with the shared step limit tmax (DR-8): 50 steps a cycle of the top band; a sampled sine's peak
* reads at most 0.2 % of its amplitude low (~1 mV).
.include benches/tmax.inc
.param code = 0 vt = 0.35
.param b0 = {code - 2*floor(code/2)} b1 = {floor(code/2) - 2*floor(code/4)}
.param b2 = {floor(code/4) - 2*floor(code/8)} b3 = {floor(code/8)}
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vlen lo_en 0 {vdd}
Vpark park 0 0
Vt vtune 0 {vt}
Vb0 band0 0 {vdd*b0}
Vb1 band1 0 {vdd*b1}
Vb2 band2 0 {vdd*b2}
Vb3 band3 0 {vdd*b3}
Xbias en ib_cp ib_vco ib_cml0 ib_cml1 ib_cml2 ib_cml3 ib_cml4 vmid vdd vss bias
* bias outputs not used here end in resistors (10 uA into 50 k ~ a consumer diode's 0.5 V)
Rcp ib_cp vss 50k
Rc1 ib_cml1 vss 50k
Rc3 ib_cml3 vss 50k
Rc4 ib_cml4 vss 50k
Xvco tp tn vtune band0 band1 band2 band3 park ib_vco en vdd vss vco
Xl tp tn vss coil
Xdiv2 tp tn ip in qp qn ib_cml0 en vdd vss div2
Xlobuf ip in qp qn lo_en ib_cml2 loip loin loqp loqn vdd vss lobuf
* mixer-switch gates, one per LO phase (pll.sp)
XMsi  vss loip vss vss sg13_lv_nmos w=16u l=0.13u
XMsib vss loin vss vss sg13_lv_nmos w=16u l=0.13u
XMsq  vss loqp vss vss sg13_lv_nmos w=16u l=0.13u
XMsqb vss loqn vss vss sg13_lv_nmos w=16u l=0.13u
* mmd_cml's clock input on I (four 2 um clock gates a side), as a 13 um static gate (div2's Q dummy)
XLip vss ip vss vss sg13_lv_nmos w=13u l=0.13u ng=2
XLin vss in vss vss sg13_lv_nmos w=13u l=0.13u ng=2
Ik tp tn PULSE(0 1.5m 10p 10p 10p 200p)
Ikd ip vss PULSE(0 200u 10p 10p 10p 300p)
* lengths: the run, and the span written for oxide_table.py (>= 4 LO periods of the lowest band)
.param tlen = 40n tsave = 2.5n
.tran 2p {tlen} {tlen - tsave} {tmax}
.options klu
.control
run
set filetype = ascii
write oxide.raw
.endc
.end
