* Behavioural divide-by-two: XSPICE flip-flops on the tank's zero crossings; I toggles on the rising
* crossing, Q samples I on the falling one; outputs at CML levels (vdd-0.35 to vdd-0.05), 15 ps edges.
.subckt div2 inp inn ip in qp qn ib en vdd vss
Rib ib vss 50k
Bx x vss V = v(inp,inn)
Aadc [x] [ck] adc_div2
Ainv ck ckb inv_div2
Afi ib_d ck NULL NULL di ib_d ff_div2
Afq di ckb NULL NULL dq dqb ff_div2
Adac [di ib_d dq dqb] [ip in qp qn] dac_div2
.model adc_div2 adc_bridge(in_low=-1m in_high=1m rise_delay=1e-12 fall_delay=1e-12)
.model inv_div2 d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model ff_div2 d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0)
.model dac_div2 dac_bridge(out_low=0.85 out_high=1.15 out_undef=1.0 t_rise=15p t_fall=15p)
.ends div2
