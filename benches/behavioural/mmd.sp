* Behavioural multi-modulus divider (the level above mmd_cml and mmd_cmos), carrying the MASH with it
* (mmd_mash_beh.sv; ngspice runs one Icarus d_cosim a simulation). Modulus 16 + P, counted on the rising
* zero crossings of ckp - ckn; P is driven onto p0..p3 from inside for the bench to record.
* model/loop.py compiles mmd_mash_beh.vvp into the run folder with the run's N_int and F.
.subckt mmd ckp ckn p0 p1 p2 p3 sync fdiv ib en vdd vss
Rib ib vss 50k
Bx x vss V = v(ckp,ckn)
Vmrst rst_n vss PWL(0 {vdd} 0.5n {vdd} 0.55n 0 2n 0 2.05n {vdd})
Aadc1 [x] [lo_d] adc_mmdc
Aadc2 [rst_n] [rst_n_d] adc_mmdr
Acnt [lo_d rst_n_d] [fdiv_d p3_d p2_d p1_d p0_d y3_d y2_d y1_d y0_d] cnt_mmd
Adac [fdiv_d p3_d p2_d p1_d p0_d] [fdiv p3 p2 p1 p0] dac_mmd
.model adc_mmdc adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)
.model adc_mmdr adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model cnt_mmd d_cosim simulation="ivlng" delay=150p sim_args=["mmd_mash_beh.vvp"]
.model dac_mmd dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p)
.ends mmd
