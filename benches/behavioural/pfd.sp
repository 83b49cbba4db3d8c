* Behavioural PFD: two XSPICE flip-flops with D high, reset by up AND dn through 200 ps, held by rst;
* win is tied high (the stand-in has no window).
* locked: the block's port (its missing-edge hold, R-10), unused here: this stand-in has no hold
.subckt pfd ref fb rst locked up upb dn dnb win vdd vss
Aadc [ref fb rst] [dref dfb drst] adc_pfd
Apu one pu_pfd
Aup one dref NULL rr dup dupb ff_pfd
Adn one dfb NULL rr ddn ddnb ff_pfd
Aand [dup ddn] ra and_pfd
Aor [ra drst] rr or_pfd
Adac [dup dupb ddn ddnb one] [up upb dn dnb win] dac_pfd
.model adc_pfd adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1e-12 fall_delay=1e-12)
.model pu_pfd d_pullup(load=0)
.model ff_pfd d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=30p fall_delay=30p ic=0)
.model and_pfd d_and(rise_delay=200p fall_delay=200p)
.model or_pfd d_or(rise_delay=1e-12 fall_delay=1e-12)
.model dac_pfd dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=30p t_fall=30p)
.ends pfd
