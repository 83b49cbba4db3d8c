MEELO pfd at wake: the PFD's reset released 0.1 ns after an fb edge that leads ref by 1.3 ns
* Second review, case 3. The PFD misses that fb edge and catches ref, so up stays high until the
* next fb edge, a whole reference period, where the true error is 1.3 ns. The block does what a
* tristate PFD does; the cure is in the logic's wake order (release rst midway between expected edge
* pairs, e.g. on ref's falling edge, and the pump after it), not built yet (signoff/pending:
* logic-standby). Prints the first up and dn pulse widths after the release, and outputs_low_max_v
* as benches/pfd.sp takes it (up or dn between t_k + 4 ns and t_k + T - 3.2 ns after the first ref
* edge t_k = 10 ns): here the case that must read high (~vdd), where pfd.sp must read ~0.
* The release comes 1.2 ns before ref, so that the PFD is out of reset by then: RESET_B takes ~0.8 ns
* to rise after rst falls (the C-element's weak pull-up, with the overlap delay's RC on rb), and a
* release 0.8 ns before ref leaves both flops reset at the ref edge.
Vdd vdd 0 {vdd}
Vref ref 0 PULSE(0 {vdd} 10n 20p 20p 6.6n 13.333n)
Vfb fb 0 PULSE(0 {vdd} 8.7n 20p 20p 6.6n 13.333n)
Vrst rst 0 PWL(0 {vdd} 8.8n {vdd} 8.82n 0)
* locked low: at a wake the logic's lock flag is clear (its count restarts with the loop)
Vlocked locked 0 0
X1 ref fb rst locked up upb dn dnb win vdd 0 pfd
.tran 1p 40n
.control
run
let half = v(vdd)[0]/2
meas tran upw trig v(up) val=$&half rise=1 targ v(up) val=$&half fall=1 > /dev/null
meas tran dnw trig v(dn) val=$&half rise=1 targ v(dn) val=$&half fall=1 > /dev/null
let upns = upw*1e9
let dnns = dnw*1e9
echo "up_after_release_ns = $&upns"
echo "dn_after_release_ns = $&dnns"
meas tran uq MAX v(up) FROM=14n TO=20.13n > /dev/null
meas tran dq MAX v(dn) FROM=14n TO=20.13n > /dev/null
let a = (uq gt dq)*uq + (uq le dq)*dq
echo "outputs_low_max_v = $&a"
.endc
.end
