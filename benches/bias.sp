MEELO bias bench: 1 us supply ramp with en high, outputs into diode-connected NMOS, en low, en high again
* Prints every output current (ua), vmid (v), supply power (uw) with en high, supply current with en low (ua),
* and the start-up time (us, ib_vco at 90 % of its settled value, from the start of the ramp).
* ib_cp (the pump's reference; the wake budget wants it within 1 % in <= 0.5 us):
*   cp_settle_ramp_us  last time |ib_cp / final - 1| crosses 1 %, from the end of the supply ramp (1 us)
*                      (negative: it was inside 1 % before vdd reached its final value)
*   cp_settle_wake_us  the same from en's rise at 3.0 us, against the final value at 4.3-4.5 us
*   cp_peak_ramp_pct, cp_peak_wake_pct  the largest excursion of ib_cp beyond its final value after each
*   (the step response: overshoot or ringing of the Vgs/R loop)
*   cp_step_pct  the largest excursion of ib_cp after a 60 mV, 1 ns step up of vdd at 4.5 us (the kick
*   through the mirror's gate line), cp_step_ring_pct the largest swing below its new final value
*   (4.9-5.0 us) after the kick (ringing of the loop), and cp_step_settle_ns when it is back inside 1 %
*   cp_wake_ua  ib_cp after the wake, against i_cp_ua before it
*   r1_kohm      the filter's R1 as drawn (blocks/lf.sp: two rppd legs w = 1 um, l = 27.81 um) at the corner
*   icp_r1_mv    ib_cp x R1: with the pump's gain, the loop gain's Icp x R1
*   in_cp_10k_pa, in_cp_100k_pa, in_cp_1m_pa  ib_cp's noise current density (pA/sqrt(Hz)) at 10 kHz,
*   100 kHz and 1 MHz, by .noise on a second bias instance on a steady supply (same load), whose ib_cp
*   is printed as i_cp_noise_inst_ua to show it sits at the same operating point
.options sparse
vsup vdd 0 pwl(0 0 1u {vdd} 4.5u {vdd} 4.501u {vdd+0.06})
* en follows the supply (tied high) until 2.2 us, then goes low; high again at 3.0 us (the wake)
ven en 0 pwl(0 0 1u {vdd} 2.2u {vdd} 2.21u 0 3.0u 0 3.01u {vdd})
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
* the filter's R1 as drawn, 1 V across it
xr1a r1t r1m 0 rppd w=1u l=27.81u
xr1b r1m 0 0 rppd w=1u l=27.81u
vr1 r1t 0 1
* the noise instance: steady supply, en high, ib_cp into the same diode; hn turns its current into volts
vsn vddn 0 dc {vdd} ac 0
xdn vddn ncp nvco nc0 nc1 nc2 nc3 nc4 nmid vddn 0 bias
vncp ncp dncp 0
xdncp dncp dncp 0 0 sg13_lv_nmos w=2u l=0.5u
hn nout 0 vncp 1
* a slow DC-settling bench: no RF node, so a 1 ns step, not the loop decks' tmax (the wake and the
* supply step are resolved to ~1 %)
.tran 1n 5u 0 1n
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
let ivco90 = 0.9*m_vco
meas tran m_start when ivco=$&ivco90 rise=1
meas tran m_cpw avg i(vacp) from=4.3u to=4.5u
meas tran m_cps avg i(vacp) from=4.9u to=5.0u
let ecp = abs(i(vacp)/m_cp - 1)
meas tran m_sr when ecp=0.01 cross=last from=0 to=2.2u
let ecpw = abs(i(vacp)/m_cpw - 1)
meas tran m_sw when ecpw=0.01 cross=last from=3.0u to=4.5u
let ecps = abs(i(vacp)/m_cps - 1)
meas tran m_ss when ecps=0.01 cross=last from=4.5u to=5.0u
meas tran m_pr max i(vacp) from=0 to=2.2u
meas tran m_pw max i(vacp) from=3.0u to=4.5u
let dcps = abs(i(vacp) - m_cpw)
meas tran m_ps max dcps from=4.5u to=5.0u
meas tran m_rg min i(vacp) from=4.502u to=5.0u
meas tran m_r1i avg i(vr1) from=1.8u to=2.0u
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
let cp_settle_ramp_us = (m_sr - 1e-6)*1e6
let cp_settle_wake_us = (m_sw - 3.0e-6)*1e6
let cp_peak_ramp_pct = 100*(m_pr/m_cp - 1)
let cp_peak_wake_pct = 100*(m_pw/m_cpw - 1)
let cp_step_pct = 100*m_ps/m_cpw
let cp_step_ring_pct = 100*(1 - m_rg/m_cps)
let cp_step_settle_ns = (m_ss - 4.5e-6)*1e9
let cp_wake_ua = m_cpw*1e6
let r1_kohm = -1e-3/m_r1i
let icp_r1_mv = m_cp*r1_kohm*1e6
print i_cp_ua i_vco_ua i_cml0_ua i_cml1_ua i_cml2_ua i_cml3_ua i_cml4_ua power_uw i_off_ua t_start_us
print cp_settle_ramp_us cp_settle_wake_us cp_peak_ramp_pct cp_peak_wake_pct cp_step_pct cp_step_ring_pct cp_step_settle_ns
print cp_wake_ua r1_kohm icp_r1_mv
* noise: 10 points a decade from 1 kHz, so 10 kHz, 100 kHz and 1 MHz are points 10, 20 and 30
noise v(nout) vsn dec 10 1k 10meg
setplot noise1
let ins = onoise_spectrum*1e12
let in_cp_10k_pa = ins[10]
let in_cp_100k_pa = ins[20]
let in_cp_1m_pa = ins[30]
print in_cp_10k_pa in_cp_100k_pa in_cp_1m_pa
op
let i_cp_noise_inst_ua = i(vncp)*1e6
print i_cp_noise_inst_ua
.endc
.end
