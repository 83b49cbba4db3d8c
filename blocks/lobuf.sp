* MEELO lobuf: div2's CML I/Q to four rail-to-rail LO phases, each gated runt-free (DR-7).
* Ports as docs/blocks.md. 70 devices.
* Signal path, one a pin (x4): cap_cmim AC coupling -> inverter self-biased at its own trip point by
* an rppd feedback resistor (duty ~50 % whatever the CML common mode) -> inverter to a rail phase a*
* -> NOR2(a*, h*) into the mixer-switch gate. a_ip is in phase with ip, so chain ip drives loin, in
* drives loip, qp drives loqn, qn drives loqp.
* Gating: h* = 1 holds an output low. en -> rc (rppd x gate caps, tau ~10 ns). As rc rises: the
* footer powers the self-biased inverters first (rc ~0.4-0.6 V); the high-trip inverter then opens
* d (rc ~0.9 V), after the inverters have settled. As rc falls: d closes first, the gates close,
* then the footer cuts the static current and the reset holds the chain (rc < ~0.4 V).
* en low for less than ~4 ns is ignored (rc does not reach the trip). The gate order assumes Q lags I
* by 90 deg, as div2 makes it.
* d is retimed by l1 (transparent while loip is high), then each output's gate latch is
* transparent only while its own phase is low (it opens on that output's falling edge), so a gate
* never changes under a pulse:  l1 -> hi (I) -> n (inverter) -> hq (Q), hib (Ib);  hib -> n2 -> hqb (Qb).
* Each gate takes data that last moved at least a quarter period before its window opened.
* Open: one retiming latch (l1) ahead of the gates, not the two-flop synchroniser (device budget).
.subckt lobuf ip in qp qn en ib loip loin loqp loqn vdd vss
* ---- ib: no converter needs a bias current; the 10 uA ends in this diode (contract)
xib ib ib vss vss sg13_lv_nmos w=1u l=1u
* ---- signal chains (x = coupled input, y = self-biased inverter out, a = rail phase)
* 18 fF in series with the inverter's ~6 fF gate (plus Miller and the rppd's parasitic): the pin loads
* about what a 4 um NMOS gate does, and ~75 % of the swing reaches the inverter
xcip ip xip cap_cmim w=3.5u l=3.5u
xcin in xin cap_cmim w=3.5u l=3.5u
xcqp qp xqp cap_cmim w=3.5u l=3.5u
xcqn qn xqn cap_cmim w=3.5u l=3.5u
* 50 kOhm feedback: input sits at the trip point (no DC current); lower would load the pin with the
* Miller-multiplied current, longer adds rppd substrate capacitance at x and y
xrip xip yip vss rppd w=0.5u l=96u
xrin xin yin vss rppd w=0.5u l=96u
xrqp xqp yqp vss rppd w=0.5u l=96u
xrqn xqn yqn vss rppd w=0.5u l=96u
* first inverter: small, so each pin loads about a 4 um NMOS gate; source on the footed rail vs1
xp1ip yip xip vdd vdd sg13_lv_pmos w=2u l=0.13u
xn1ip yip xip vs1 vss sg13_lv_nmos w=1u l=0.13u
xp1in yin xin vdd vdd sg13_lv_pmos w=2u l=0.13u
xn1in yin xin vs1 vss sg13_lv_nmos w=1u l=0.13u
xp1qp yqp xqp vdd vdd sg13_lv_pmos w=2u l=0.13u
xn1qp yqp xqp vs1 vss sg13_lv_nmos w=1u l=0.13u
xp1qn yqn xqn vdd vdd sg13_lv_pmos w=2u l=0.13u
xn1qn yqn xqn vs1 vss sg13_lv_nmos w=1u l=0.13u
* second inverter: squares the partial swing; drives the NOR (~30 fF) and three latch clocks; its
* P/N ratio sets the duty cycle: 4.5/2 gives 50.2-50.5 % (benches/lobuf.sp, tt); +-0.5 um of PMOS moves it ~2 %
xp2ip aip yip vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2
xn2ip aip yip vss vss sg13_lv_nmos w=2u l=0.13u
xp2in ain yin vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2
xn2in ain yin vss vss sg13_lv_nmos w=2u l=0.13u
xp2qp aqp yqp vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2
xn2qp aqp yqp vss vss sg13_lv_nmos w=2u l=0.13u
xp2qn aqn yqn vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2
xn2qn aqn yqn vss vss sg13_lv_nmos w=2u l=0.13u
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
* footer of the four self-biased inverters: on from rc ~0.4 V, so they settle before d opens, and
* kept on after en falls until every gate has closed; 32 um, so vs1 stays within ~5 mV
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
* to vdd) and clears l1; running, vs1 is ~0 and this device is off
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
.ends lobuf
