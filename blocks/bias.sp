* MEELO bias: constant-gm (beta multiplier) reference, start-up, PMOS mirror outputs, vmid divider.
* Ports as docs/blocks.md. 19 devices. Core 2 x 5 uA; outputs are PMOS copies of the 5 uA PMOS diode.
* I_ref ~ 1/(R . gm-factor): set by rppd R1 and the 4:1 NMOS ratio, not by vdd.
* en low: xpu holds pb at vdd (every PMOS off), the start-up branch and the vmid divider are open:
* no static current; ib_* source nothing; vmid floats up to vdd through xrt (no current).
.subckt bias en ib_cp ib_vco ib_cml0 ib_cml1 ib_cml2 ib_cml3 ib_cml4 vmid vdd vss
* -- core: M1 diode, M2 = 4 x M1 over R1; L = 1 um keeps lambda low so the two branches match
xm1 nb nb vss vss sg13_lv_nmos w=2u l=1u
* 4:1 sets dVgs = I.R1 (constant gm of M1 ~ 1/R1); four unit fingers match M1
xm2 pb nb rs vss sg13_lv_nmos w=8u l=1u ng=4
* R1: 32.5 um x 0.5 um rppd (~17 kOhm) gives 5 uA a branch at tt
xr1 rs vss vss rppd w=0.5u l=32.5u
* PMOS mirror: xm3 feeds M1, xm4 is the diode that every output copies (5 uA at Vsg ~0.6 V)
xm3 nb pb vdd vdd sg13_lv_pmos w=2u l=1u
xm4 pb pb vdd vdd sg13_lv_pmos w=2u l=1u
* -- start-up: with no current pb sits near vdd and nb near 0, so xsu (diode pb -> nb) conducts and
* kicks the loop; running, pb - nb ~ 0.2 V < Vt and xsu is off (long L keeps its leakage low).
xsu pb pb sm vss sg13_lv_nmos w=0.5u l=2u
* xsw opens the start-up branch when en is low (pb is then at vdd and nb at 0)
xsw sm en nb vss sg13_lv_nmos w=0.5u l=0.5u
* -- enable: en low pulls pb to vdd: core, start-up and all outputs off
xpu pb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* -- outputs: 10 uA = 2 x the 5 uA diode (two unit fingers), 40 uA = 8 x; same L as xm4
xocp ib_cp pb vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xovco ib_vco pb vdd vdd sg13_lv_pmos w=16u l=1u ng=8
xoc0 ib_cml0 pb vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xoc1 ib_cml1 pb vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xoc2 ib_cml2 pb vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xoc3 ib_cml3 pb vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xoc4 ib_cml4 pb vdd vdd sg13_lv_pmos w=4u l=1u ng=2
* -- vmid: a ratio of like rppd resistors, 0.479 x vdd = 0.575 V at 1.2 V; the ratio holds over
* process and temperature (both legs move together), and ~5 uA keeps the Thevenin resistance ~60 kOhm
xrt vdd vmid vss rppd w=0.5u l=250u
xrb vmid vd vss rppd w=0.5u l=230u
* the switch opens the divider when en is low (Ron ~1 kOhm, 0.5 % of the bottom leg)
xdv vd en vss vss sg13_lv_nmos w=1u l=0.13u
* 0.6 pF holds vmid against gate kickback (tau ~35 ns, well inside the 0.5 us wake)
xcm vmid vss cap_cmim w=20u l=20u
.ends bias
