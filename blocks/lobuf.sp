* MEELO lobuf: div2's CML I/Q to four rail-to-rail LO phases, each gated runt-free (DR-7).
* Ports as docs/blocks.md. 82 devices (39 NMOS, 30 PMOS, 9 rppd, 4 cap_cmim).
* Signal path: a CML pre-amplifier for I and one for Q (NMOS pair on the pins, rppd loads, tail
* from ib), then for each of the four phases: cap_cmim AC coupling -> inverter self-biased at its own
* trip point by an rppd feedback resistor (duty ~50 % whatever the common mode) -> inverter to a rail
* phase a* -> NOR2(a*, h*) into the mixer-switch gate. The pre-amplifier keeps the pins' load at a
* small pair's and drives first inverters large enough for a full-swing rail phase at ss: the chain's
* timing then follows large devices, whose mismatch is small.
* What it leaves: at ss a self-biased inverter has ~0.1 V of overdrive at its trip point, so its delay
* follows its gm and so Vt mismatch; the outputs' I/Q error over mismatch at ss is ~1 deg (1 sigma) of
* the buffer's own (benches/lobuf.sp), on top of div2's.
* p_ip, x_ip and a_ip are in phase with ip, so chain ip drives loin, in drives loip, qp drives
* loqn, qn drives loqp.
* Gating: h* = 1 holds an output low. en -> rc (rppd x gate caps, tau ~10 ns). As rc rises: the
* footer powers the pre-amplifiers and the self-biased inverters first (rc ~0.4-0.6 V); the high-trip
* inverter then opens d (rc ~0.9 V), after the chains have settled. As rc falls: d closes first, the
* gates close, then the footer cuts the static current and the reset holds the chain (rc < ~0.4 V).
* en low for less than ~4 ns is ignored (rc does not reach the trip). The gate order assumes Q lags I
* by 90 deg, as div2 makes it.
* d is retimed by l1 (transparent while loip is high), then each output's gate latch is
* transparent only while its own phase is low (it opens on that output's falling edge), so a gate
* never changes under a pulse:  l1 -> hi (I) -> n (inverter) -> hq (Q), hib (Ib);  hib -> n2 -> hqb (Qb).
* Each gate takes data that last moved at least a quarter period before its window opened.
* Open: one retiming latch (l1) ahead of the gates, not the two-flop synchroniser (device budget).
.subckt lobuf ip in qp qn en ib loip loin loqp loqn vdd vss
* ---- ib (10 uA, contract): the pre-amplifiers' mirror diode; L 0.5 um for mirror accuracy
xib ib ib vss vss sg13_lv_nmos w=1u l=0.5u
* ---- pre-amplifiers: p* in phase with the pin of the same name (the drain of the opposite pin's device)
* pair 3.5 um: a pin then loads about as the 4 um NMOS gate that div2's contract allows
* (pin_load_ratio ~1.05 at ss, benches/lobuf.sp; a 4 um pair would read ~1.2, 8 um 2.1)
xpaip pip in  csi vss sg13_lv_nmos w=3.5u l=0.13u ng=2
xpain pin ip  csi vss sg13_lv_nmos w=3.5u l=0.13u ng=2
xpaqp pqp qn  csq vss sg13_lv_nmos w=3.5u l=0.13u ng=2
xpaqn pqn qp  csq vss sg13_lv_nmos w=3.5u l=0.13u ng=2
* loads rppd 1 x 6 um (~2 kOhm at ss): into the coupled first inverters below, 0.31 / 0.27 / 0.23 V
* pk-pk a side at ss / tt / ff at 1.94 GHz from the contract's drive (under the pins' own swing: the
* stage buys isolation and drive, not gain; the first inverters' gain makes up for it)
xraip vdd pip vss rppd w=1u l=6u
xrain vdd pin vss rppd w=1u l=6u
xraqp vdd pqp vss rppd w=1u l=6u
xraqn vdd pqn vss rppd w=1u l=6u
* tails 40 x the diode (0.4 mA each), on the footed rail vs1 so that they stop with the footer;
* the tail node sits ~0.19 V over vs1 at ss
xtai csi ib vs1 vss sg13_lv_nmos w=40u l=0.5u ng=8
xtaq csq ib vs1 vss sg13_lv_nmos w=40u l=0.5u ng=8
* ---- signal chains (x = coupled input, y = self-biased inverter out, a = rail phase)
* 11 x 11 um MIM (~190 fF) against the first inverter's gate and its Miller load: ~80 % of the
* pre-amplifier's swing reaches the inverter
xcip pip xip cap_cmim w=11u l=11u
xcin pin xin cap_cmim w=11u l=11u
xcqp pqp xqp cap_cmim w=11u l=11u
xcqn pqn xqn cap_cmim w=11u l=11u
* ~10 kOhm feedback: input at the trip point (no DC current); with the coupling cap the chain settles
* within ~3 ns of a start (50 kOhm would take over 6 ns), and the high-pass corner stays under 1 GHz
xrip xip yip vss rppd w=0.5u l=20u
xrin xin yin vss rppd w=0.5u l=20u
xrqp xqp yqp vss rppd w=0.5u l=20u
xrqn xqn yqn vss rppd w=0.5u l=20u
* first inverter 8 / 16 um: at ss its trip point leaves ~0.1 V of overdrive; this width gives y
* ~0.9 V pk-pk at ss against the second inverter's and the resistor's load (1 / 2 um would give 0.3 V), and
* its area keeps the Vt spread that sets its delay small (4 / 8 um with a 2 / 4.5 um second inverter:
* I/Q 1.49 deg against 1.07 deg, 1 sigma of 60 samples at ss); source on the footed rail vs1
xp1ip yip xip vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xn1ip yip xip vs1 vss sg13_lv_nmos w=8u l=0.13u ng=2
xp1in yin xin vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xn1in yin xin vs1 vss sg13_lv_nmos w=8u l=0.13u ng=2
xp1qp yqp xqp vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xn1qp yqp xqp vs1 vss sg13_lv_nmos w=8u l=0.13u ng=2
xp1qn yqn xqn vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xn1qn yqn xqn vs1 vss sg13_lv_nmos w=8u l=0.13u ng=2
* second inverter 4 / 9 um: squares y into the rail phase a (1.18 V pk-pk at ss); drives the NOR
* (~30 fF) and two or three latch clocks; P/N 9 / 4 puts its trip near the first inverter's, so the
* duty stays ~50 % (49.9-50.2 % at ss without mismatch)
xp2ip aip yip vdd vdd sg13_lv_pmos w=9u l=0.13u ng=2
xn2ip aip yip vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xp2in ain yin vdd vdd sg13_lv_pmos w=9u l=0.13u ng=2
xn2in ain yin vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xp2qp aqp yqp vdd vdd sg13_lv_pmos w=9u l=0.13u ng=2
xn2qp aqp yqp vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xp2qn aqn yqn vdd vdd sg13_lv_pmos w=9u l=0.13u ng=2
xn2qn aqn yqn vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* output NOR2 into ~40 fF (16 um switch gate): series PMOS 9 um each (h on the rail side, static),
* NMOS 4 um on the phase; the h NMOS only holds a gated output low, 0.5 um
xpoi_h poi hi vdd vdd sg13_lv_pmos w=9u l=0.13u ng=3
xpoi_a loip ain poi vdd sg13_lv_pmos w=9u l=0.13u ng=3
xnoi_a loip ain vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xnoi_h loip hi vss vss sg13_lv_nmos w=0.5u l=0.13u
xpoib_h poib hib vdd vdd sg13_lv_pmos w=9u l=0.13u ng=3
xpoib_a loin aip poib vdd sg13_lv_pmos w=9u l=0.13u ng=3
xnoib_a loin aip vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xnoib_h loin hib vss vss sg13_lv_nmos w=0.5u l=0.13u
xpoq_h poq hq vdd vdd sg13_lv_pmos w=9u l=0.13u ng=3
xpoq_a loqp aqn poq vdd sg13_lv_pmos w=9u l=0.13u ng=3
xnoq_a loqp aqn vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xnoq_h loqp hq vss vss sg13_lv_nmos w=0.5u l=0.13u
xpoqb_h poqb hqb vdd vdd sg13_lv_pmos w=9u l=0.13u ng=3
xpoqb_a loqn aqp poqb vdd sg13_lv_pmos w=9u l=0.13u ng=3
xnoqb_a loqn aqp vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xnoqb_h loqn hqb vss vss sg13_lv_nmos w=0.5u l=0.13u
* ---- enable timing: rc = en through 114 kOhm onto ~90 fF of gates (xfr and the high-trip inverter)
xrrc en rc vss rppd w=0.5u l=220u
* footer of the pre-amplifiers and the self-biased inverters: on from rc ~0.4 V, so they settle before
* d opens, and kept on after en falls until every gate has closed; 32 um: vs1 ~28 mV at ss
xfr vs1 rc vss vss sg13_lv_nmos w=32u l=0.13u ng=8
* high-trip inverter (strong PMOS, weak long NMOS, trip ~0.9 V at tt): d low = open
xphi d rc vdd vdd sg13_lv_pmos w=2u l=0.13u
xnhi d rc vss vss sg13_lv_nmos w=0.15u l=4u
* ---- latches: clocked inverters (data device on the rail, clock device at the output)
* l1: transparent while loip is high (ain low, aip high); output low = closed; reset by xrst
xpl1d l1a d vdd vdd sg13_lv_pmos w=2u l=0.13u
xpl1c l1 ain l1a vdd sg13_lv_pmos w=2u l=0.13u
xnl1c l1 aip l1b vss sg13_lv_nmos w=1u l=0.13u
xnl1d l1b d vss vss sg13_lv_nmos w=1u l=0.13u
* reset: once the footer is off, vs1 floats up to ~0.7 V (the inverters' outputs and inputs rise
* to vdd; the tails cut off) and clears l1; running, vs1 is ~28 mV and this device is off
xrst l1 vs1 vss vss sg13_lv_nmos w=0.3u l=0.13u
* gate latches: transparent while their own output is low; they drive the NOR h input (~25 fF),
* and must settle inside a quarter period after l1 moves: 4 um PMOS / 2 um NMOS stacks
* hi (loip): transparent while ain high
xphid hia l1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xphic hi aip hia vdd sg13_lv_pmos w=4u l=0.13u ng=2
xnhic hi ain hib_ vss sg13_lv_nmos w=2u l=0.13u
xnhid hib_ l1 vss vss sg13_lv_nmos w=2u l=0.13u
* n2 = not hib, the data of hqb (hib moves only as loin falls, so hqb always has half a period)
xpn2 n2 hib vdd vdd sg13_lv_pmos w=1u l=0.13u
xnn2 n2 hib vss vss sg13_lv_nmos w=0.5u l=0.13u
* hqb (loqn): transparent while aqp high
xpqbd hqba n2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xpqbc hqb aqn hqba vdd sg13_lv_pmos w=4u l=0.13u ng=2
xnqbc hqb aqp hqbb vss sg13_lv_nmos w=2u l=0.13u
xnqbd hqbb n2 vss vss sg13_lv_nmos w=2u l=0.13u
* n = not hi, the data of hq and hib
xpn n hi vdd vdd sg13_lv_pmos w=1u l=0.13u
xnn n hi vss vss sg13_lv_nmos w=0.5u l=0.13u
* hq (loqp): transparent while aqn high
xpqd hqa n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xpqc hq aqp hqa vdd sg13_lv_pmos w=4u l=0.13u ng=2
xnqc hq aqn hqb_ vss sg13_lv_nmos w=2u l=0.13u
xnqd hqb_ n vss vss sg13_lv_nmos w=2u l=0.13u
* hib (loin): transparent while aip high
xpibd hiba n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xpibc hib ain hiba vdd sg13_lv_pmos w=4u l=0.13u ng=2
xnibc hib aip hibb vss sg13_lv_nmos w=2u l=0.13u
xnibd hibb n vss vss sg13_lv_nmos w=2u l=0.13u
* ---- Q's copy of l1's clock load: l1 clocks on ain (2 um PMOS) and aip (1 um NMOS) load I alone;
* static gates on aqn and aqp match its delay (I/Q -0.01 / +0.01 / +0.03 deg at ss / tt / ff without
* mismatch from the contract's drive at 1.94 GHz; -1.63 / -1.27 deg at ss / tt without them)
xdqn vdd aqn vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xdqp vss aqp vss vss sg13_lv_nmos w=1u l=0.13u
.ends lobuf
