* MEELO loop bench body: the synthesizer (blocks/pll.sp), its supply, reference, control levels and the
* MASH RTL in d_cosim. model/loop.py writes each run's deck around it: the corner's header, the cells,
* benches/tmax.inc, and the parameters
*   b0..b3 band code, t0..t3 CP trim code, vpre preset vtune (its .ic), tref0 first reference edge,
*   trel release of the PFD's reset (and of the bench's forcing, which model/loop.py adds).
Vdd vdd 0 {vdd}
Vss vss 0 0
* reference: 75 MHz, 50 % duty, 20 ps edges, first rising edge at tref0
Vref ref 0 PULSE(0 {vdd} {tref0} 20p 20p {0.5/75e6-20p} {1/75e6})
* the pump's hold is low from the operating point on: its bias runs through the whole pre-roll (R-5);
* the PFD is held in reset until trel, half a reference period before the first reference edge
Vhold hold 0 0
Vrst rst 0 PWL(0 {vdd} {trel} {vdd} {trel+20p} 0)
Vb0 band0 0 {vdd*b0}
Vb1 band1 0 {vdd*b1}
Vb2 band2 0 {vdd*b2}
Vb3 band3 0 {vdd*b3}
Vt0 trim0 0 {vdd*t0}
Vt1 trim1 0 {vdd*t1}
Vt2 trim2 0 {vdd*t2}
Vt3 trim3 0 {vdd*t3}
Vfast fast 0 0
Vfastr fast_r 0 0
Vforce force 0 0
Vsync sync 0 0
Vpark park 0 0
* locked high: the bench judges a loop in lock, so the PFD's missing-edge hold is armed as there
Vlocked locked 0 {vdd}
Ven en 0 {vdd}
Vloen lo_en 0 {vdd}
Xpll ref p0 p1 p2 p3 fdiv band0 band1 band2 band3 trim0 trim1 trim2 trim3 fast fast_r hold force rst sync park
+ locked en lo_en up dn win vt_lo vt_hi vtune cpout loip loin loqp loqn vdd vss pll
.include mash_cosim.inc
