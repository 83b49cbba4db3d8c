MEELO bias bench: 1 us supply ramp with en high, outputs into diode-connected NMOS, then en low
* Prints every output current (ua), vmid (v), supply power (uw) with en high, supply current with en low (ua),
* and the start-up time (us, ib_vco at 90 % of its settled value, from the start of the ramp).
vsup vdd 0 pwl(0 0 1u {vdd})
* en follows the supply (tied high) until 2.2 us, then goes low
ven en 0 pwl(0 0 1u {vdd} 2.2u {vdd} 2.21u 0)
xdut en pcp pvco pc0 pc1 pc2 pc3 pc4 vmid vdd 0 bias
* consumers' diodes (0 V ammeters in series): 10 uA into 2u/0.5u, 40 uA into 8u/0.5u (pins ~0.45-0.6 V)
vacp pcp dcp 0
vavco pvco dvco 0
vac0 pc0 dc0 0
vac1 pc1 dc1 0
vac2 pc2 dc2 0
vac3 pc3 dc3 0
vac4 pc4 dc4 0
xdcp dcp dcp 0 0 sg13_lv_nmos w=2u l=0.5u
xdvco dvco dvco 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
xdc0 dc0 dc0 0 0 sg13_lv_nmos w=2u l=0.5u
xdc1 dc1 dc1 0 0 sg13_lv_nmos w=2u l=0.5u
xdc2 dc2 dc2 0 0 sg13_lv_nmos w=2u l=0.5u
xdc3 dc3 dc3 0 0 sg13_lv_nmos w=2u l=0.5u
xdc4 dc4 dc4 0 0 sg13_lv_nmos w=2u l=0.5u
* a slow DC-settling bench: no RF node, so a 2 ns step, not the loop decks' tmax
.tran 2n 3u 0 2n
.control
run
meas tran m_cp avg i(vacp) from=1.8u to=2.0u
meas tran m_vco avg i(vavco) from=1.8u to=2.0u
meas tran m_c0 avg i(vac0) from=1.8u to=2.0u
meas tran m_c1 avg i(vac1) from=1.8u to=2.0u
meas tran m_c2 avg i(vac2) from=1.8u to=2.0u
meas tran m_c3 avg i(vac3) from=1.8u to=2.0u
meas tran m_c4 avg i(vac4) from=1.8u to=2.0u
meas tran vmid_v avg v(vmid) from=1.8u to=2.0u
meas tran m_on avg i(vsup) from=1.8u to=2.0u
meas tran m_vdd avg v(vdd) from=1.8u to=2.0u
meas tran m_off avg i(vsup) from=2.8u to=3.0u
let ivco = i(vavco)
meas tran m_start when ivco=36e-6 rise=1
let i_cp_ua = m_cp*1e6
let i_vco_ua = m_vco*1e6
let i_cml0_ua = m_c0*1e6
let i_cml1_ua = m_c1*1e6
let i_cml2_ua = m_c2*1e6
let i_cml3_ua = m_c3*1e6
let i_cml4_ua = m_c4*1e6
let power_uw = -m_on*m_vdd*1e6
let i_off_ua = -m_off*1e6
let t_start_us = m_start*1e6
print i_cp_ua i_vco_ua i_cml0_ua i_cml1_ua i_cml2_ua i_cml3_ua i_cml4_ua power_uw i_off_ua t_start_us
.endc
.end
