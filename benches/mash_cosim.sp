MEELO mash_cosim: rtl/mash111.sv in XSPICE d_cosim (Icarus), clocked by a 75 MHz fdiv
* Demo of the loop deck's modulator. Run from a folder holding mash_cosim.vvp, built from rtl/ by
*   tb/build_mash_cosim.sh FOLDER   (or, the same:)
*   iverilog -g2012 -s mash_cosim -o mash_cosim.vvp rtl/mash111.sv tb/mash_cosim.sv
* N_int and F come from the plusargs below (or from -P mash_cosim.NINT=.. -P mash_cosim.FRAC=..).
* Prints P (and y) after each of 40 fdiv rising edges, their means, and P's delay after the edge.

.param vdd = 1.2
.param tref = {1/75e6}
.param tfirst = 5n

vdd vdd 0 {vdd}
* fdiv: 75 MHz, first rising edge at tfirst (mid-rail), 50 ps edges
vfdiv fdiv 0 pulse(0 {vdd} {tfirst-25p} 50p 50p {tref/2-50p} {tref})
* rst_n: high at t = 0, low from 0.5 ns, released 3 ns before the first edge. d_cosim starts the
* input at 0 before the Verilog processes wait on it, so only a falling edge resets the modulator.
vrst rst_n 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 2n 0 2.05n {vdd})

* CMOS to digital: one threshold at vdd/2 (no unknown band, which a clock would take as an edge)
abr_in [fdiv rst_n] [fdiv_d rst_n_d] mash_adc
.model mash_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* The modulator: inputs [fdiv rst_n], outputs [p3 p2 p1 p0 y3 y2 y1 y0]; delay = clock-to-q
amash [fdiv_d rst_n_d] [p3_d p2_d p1_d p0_d y3_d y2_d y1_d y0_d] mash
.model mash d_cosim simulation="ivlng" delay=150p
+ sim_args=["mash_cosim.vvp" "+nint=25" "+frac=312391"]

* Digital to CMOS 0 / vdd with 50 ps edges
abr_out [p3_d p2_d p1_d p0_d y3_d y2_d y1_d y0_d] [p3 p2 p1 p0 y3 y2 y1 y0] mash_dac
.model mash_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

.tran 10p 540n

.control
run
let vd = v(vdd)[0]
let pv = (v(p0) + 2*v(p1) + 4*v(p2) + 8*v(p3))/vd
let yv = (v(y0) + 2*v(y1) + 4*v(y2) - 8*v(y3))/vd
let tfirst = 5e-9
let tref = 1/75e6
let ncyc = 40
let k = 1
let psum = 0
let ysum = 0
while k le ncyc
  let tk = tfirst + (k - 0.5)*tref
  meas tran pk find pv at=$&tk
  meas tran yk find yv at=$&tk
  let pr = floor(pk + 0.5)
  let yr = floor(yk + 0.5)
  let psum = psum + pr
  let ysum = ysum + yr
  echo "edge $&k p = $&pr y = $&yr"
  let k = k + 1
end
let p_mean = psum/ncyc
let y_mean = ysum/ncyc
echo "p_mean = $&p_mean"
echo "y_mean = $&y_mean"
* P's delay after the fdiv edge: first change of p0 after the first edge, from the edge before it
let vh = vd/2
meas tran tp0 when v(p0)=$&vh td=$&tfirst cross=1
let kedge = floor((tp0 - tfirst)/tref)
let tpd_ps = (tp0 - tfirst - kedge*tref)*1e12
echo "tpd_ps = $&tpd_ps"
.endc
.end
