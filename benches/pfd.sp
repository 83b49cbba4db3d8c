MEELO pfd bench: pulse widths, reset pulse and win at phase offsets of fb against ref (75 MHz)
* ref and fb: 75 MHz, 50 ps edges. Cycles 0-1 under rst = 1 (fb at +1 ns): up and dn must stay low.
* Then fb at -3, -1, 0, +0.05, +0.2, +1, +3 ns against ref (fb late = ref leads = up pulse).
* Figures: up_X_ns, dn_X_ns (pulse widths at vdd/2), reset_X_ns (RESET_B low width), win_X (0/1,
* sampled half a reference period after the ref edge), up_rst_max_v, dn_rst_max_v; the measures
* behind them print in seconds (t*_s) and volts (vwin_*_v).
* Loads: 10 fF on up, upb, dn, dnb (the CP switch gates and wiring), 5 fF on win.
vdd vdd 0 {vdd}
vref ref 0 pulse(0 {vdd} 5.000n 50p 50p 6.6167n 13.3333n)
vfb fb 0 pwl(0 0
+ 6.000n 0 6.050n {vdd} 12.667n {vdd} 12.717n 0
+ 19.333n 0 19.383n {vdd} 26.000n {vdd} 26.050n 0
+ 28.667n 0 28.717n {vdd} 35.333n {vdd} 35.383n 0
+ 44.000n 0 44.050n {vdd} 50.667n {vdd} 50.717n 0
+ 58.333n 0 58.383n {vdd} 65.000n {vdd} 65.050n 0
+ 71.717n 0 71.767n {vdd} 78.383n {vdd} 78.433n 0
+ 85.200n 0 85.250n {vdd} 91.867n {vdd} 91.917n 0
+ 99.333n 0 99.383n {vdd} 106.000n {vdd} 106.050n 0
+ 114.667n 0 114.717n {vdd} 121.333n {vdd} 121.383n 0)
vrst rst 0 pwl(0 {vdd} 24n {vdd} 24.05n 0)
xp ref fb rst up upb dn dnb win vdd 0 pfd
cl1 up 0 10f
cl2 upb 0 10f
cl3 dn 0 10f
cl4 dnb 0 10f
cl5 win 0 5f
.tran 5p 125.0n 0 5p
.control
run
let vdd = v(vdd)[0]
meas tran up_rst_max_v MAX v(up) FROM=1n TO=24n
meas tran dn_rst_max_v MAX v(dn) FROM=1n TO=24n
echo "up_rst_max_v = $&up_rst_max_v"
echo "dn_rst_max_v = $&dn_rst_max_v"
meas tran tup_m3_s TRIG v(up) VAL={vdd/2} TD=27.667n RISE=1 TARG v(up) VAL={vdd/2} TD=27.667n FALL=1
meas tran tdn_m3_s TRIG v(dn) VAL={vdd/2} TD=27.667n RISE=1 TARG v(dn) VAL={vdd/2} TD=27.667n FALL=1
meas tran trb_m3_s TRIG v(xp.rb) VAL={vdd/2} TD=27.667n FALL=1 TARG v(xp.rb) VAL={vdd/2} TD=27.667n RISE=1
meas tran vwin_m3_v FIND v(win) AT=38.333n
meas tran tup_m1_s TRIG v(up) VAL={vdd/2} TD=41.000n RISE=1 TARG v(up) VAL={vdd/2} TD=41.000n FALL=1
meas tran tdn_m1_s TRIG v(dn) VAL={vdd/2} TD=41.000n RISE=1 TARG v(dn) VAL={vdd/2} TD=41.000n FALL=1
meas tran trb_m1_s TRIG v(xp.rb) VAL={vdd/2} TD=41.000n FALL=1 TARG v(xp.rb) VAL={vdd/2} TD=41.000n RISE=1
meas tran vwin_m1_v FIND v(win) AT=51.667n
meas tran tup_0_s TRIG v(up) VAL={vdd/2} TD=54.333n RISE=1 TARG v(up) VAL={vdd/2} TD=54.333n FALL=1
meas tran tdn_0_s TRIG v(dn) VAL={vdd/2} TD=54.333n RISE=1 TARG v(dn) VAL={vdd/2} TD=54.333n FALL=1
meas tran trb_0_s TRIG v(xp.rb) VAL={vdd/2} TD=54.333n FALL=1 TARG v(xp.rb) VAL={vdd/2} TD=54.333n RISE=1
meas tran vwin_0_v FIND v(win) AT=65.000n
meas tran tup_p005_s TRIG v(up) VAL={vdd/2} TD=67.667n RISE=1 TARG v(up) VAL={vdd/2} TD=67.667n FALL=1
meas tran tdn_p005_s TRIG v(dn) VAL={vdd/2} TD=67.667n RISE=1 TARG v(dn) VAL={vdd/2} TD=67.667n FALL=1
meas tran trb_p005_s TRIG v(xp.rb) VAL={vdd/2} TD=67.667n FALL=1 TARG v(xp.rb) VAL={vdd/2} TD=67.667n RISE=1
meas tran vwin_p005_v FIND v(win) AT=78.333n
meas tran tup_p02_s TRIG v(up) VAL={vdd/2} TD=81.000n RISE=1 TARG v(up) VAL={vdd/2} TD=81.000n FALL=1
meas tran tdn_p02_s TRIG v(dn) VAL={vdd/2} TD=81.000n RISE=1 TARG v(dn) VAL={vdd/2} TD=81.000n FALL=1
meas tran trb_p02_s TRIG v(xp.rb) VAL={vdd/2} TD=81.000n FALL=1 TARG v(xp.rb) VAL={vdd/2} TD=81.000n RISE=1
meas tran vwin_p02_v FIND v(win) AT=91.667n
meas tran tup_p1_s TRIG v(up) VAL={vdd/2} TD=94.333n RISE=1 TARG v(up) VAL={vdd/2} TD=94.333n FALL=1
meas tran tdn_p1_s TRIG v(dn) VAL={vdd/2} TD=94.333n RISE=1 TARG v(dn) VAL={vdd/2} TD=94.333n FALL=1
meas tran trb_p1_s TRIG v(xp.rb) VAL={vdd/2} TD=94.333n FALL=1 TARG v(xp.rb) VAL={vdd/2} TD=94.333n RISE=1
meas tran vwin_p1_v FIND v(win) AT=105.000n
meas tran tup_p3_s TRIG v(up) VAL={vdd/2} TD=107.667n RISE=1 TARG v(up) VAL={vdd/2} TD=107.667n FALL=1
meas tran tdn_p3_s TRIG v(dn) VAL={vdd/2} TD=107.667n RISE=1 TARG v(dn) VAL={vdd/2} TD=107.667n FALL=1
meas tran trb_p3_s TRIG v(xp.rb) VAL={vdd/2} TD=107.667n FALL=1 TARG v(xp.rb) VAL={vdd/2} TD=107.667n RISE=1
meas tran vwin_p3_v FIND v(win) AT=118.333n
let up_m3_ns = tup_m3_s*1e9
let dn_m3_ns = tdn_m3_s*1e9
let rb_m3_ns = trb_m3_s*1e9
let win_m3 = vwin_m3_v gt vdd/2
echo "up_m3_ns = $&up_m3_ns"
echo "dn_m3_ns = $&dn_m3_ns"
echo "reset_m3_ns = $&rb_m3_ns"
echo "win_m3 = $&win_m3"
let up_m1_ns = tup_m1_s*1e9
let dn_m1_ns = tdn_m1_s*1e9
let rb_m1_ns = trb_m1_s*1e9
let win_m1 = vwin_m1_v gt vdd/2
echo "up_m1_ns = $&up_m1_ns"
echo "dn_m1_ns = $&dn_m1_ns"
echo "reset_m1_ns = $&rb_m1_ns"
echo "win_m1 = $&win_m1"
let up_0_ns = tup_0_s*1e9
let dn_0_ns = tdn_0_s*1e9
let rb_0_ns = trb_0_s*1e9
let win_0 = vwin_0_v gt vdd/2
echo "up_0_ns = $&up_0_ns"
echo "dn_0_ns = $&dn_0_ns"
echo "reset_0_ns = $&rb_0_ns"
echo "win_0 = $&win_0"
let up_p005_ns = tup_p005_s*1e9
let dn_p005_ns = tdn_p005_s*1e9
let rb_p005_ns = trb_p005_s*1e9
let win_p005 = vwin_p005_v gt vdd/2
echo "up_p005_ns = $&up_p005_ns"
echo "dn_p005_ns = $&dn_p005_ns"
echo "reset_p005_ns = $&rb_p005_ns"
echo "win_p005 = $&win_p005"
let up_p02_ns = tup_p02_s*1e9
let dn_p02_ns = tdn_p02_s*1e9
let rb_p02_ns = trb_p02_s*1e9
let win_p02 = vwin_p02_v gt vdd/2
echo "up_p02_ns = $&up_p02_ns"
echo "dn_p02_ns = $&dn_p02_ns"
echo "reset_p02_ns = $&rb_p02_ns"
echo "win_p02 = $&win_p02"
let up_p1_ns = tup_p1_s*1e9
let dn_p1_ns = tdn_p1_s*1e9
let rb_p1_ns = trb_p1_s*1e9
let win_p1 = vwin_p1_v gt vdd/2
echo "up_p1_ns = $&up_p1_ns"
echo "dn_p1_ns = $&dn_p1_ns"
echo "reset_p1_ns = $&rb_p1_ns"
echo "win_p1 = $&win_p1"
let up_p3_ns = tup_p3_s*1e9
let dn_p3_ns = tdn_p3_s*1e9
let rb_p3_ns = trb_p3_s*1e9
let win_p3 = vwin_p3_v gt vdd/2
echo "up_p3_ns = $&up_p3_ns"
echo "dn_p3_ns = $&dn_p3_ns"
echo "reset_p3_ns = $&rb_p3_ns"
echo "win_p3 = $&win_p3"
.endc
.end
