# MEELO logic: clocks, ports and the bounds of its clock-domain crossings (architecture.md §4, DR-6).
current_design meelo_logic

# ---- clocks ----
# ref: the 75 MHz reference.
create_clock -name ref -period 13.33 [get_ports ref_clk]
# fdiv: the divider's output. N = 21 at 1.94 GHz makes a 10.8 ns cycle; less 1 ns of the modulator's
# wander and the edge's jitter: 9.5 ns (DR-6).
create_clock -name fdiv -period 9.5 [get_ports fdiv]
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ---- drive and load: kit buffers drive every input, each output drives a few gates of the analog side ----
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.020 [all_outputs]

# ---- the register bus, synchronous to ref ----
set bus_in [get_ports {bus_we bus_addr[*] bus_wdata[*]}]
set_input_delay  -clock ref -max 4.0 $bus_in
set_input_delay  -clock ref -min 0.5 $bus_in
set_output_delay -clock ref -max 4.0 [get_ports {bus_rdata[*]}]
set_output_delay -clock ref -min 0.0 [get_ports {bus_rdata[*]}]

# ---- controls to the analog side, launched by ref: settled within 4 ns, before the next reference edge
# and before the PFD's reset release half a cycle on (standby.sv) ----
set ctrl [get_ports {band[*] trim[*] fast fast_r hold force_vmid rst sync park en_bias en_rf lo_en locked}]
set_output_delay -clock ref -max 4.0 $ctrl
set_output_delay -clock ref -min 0.0 $ctrl

# ---- P to the MMD: first read 5.5 T_LO - t_cq after fdiv rises, 2.6 ns at 1.94 GHz (blocks/mmd.sp), so
# P settles within 2.6 ns of fdiv's edge at the port; it may change right after that edge ----
set_output_delay -clock fdiv -max [expr {9.5 - 2.6}] [get_ports {p[*]}]
set_output_delay -clock fdiv -min 0.0 [get_ports {p[*]}]

# ---- asynchronous inputs: each reaches only a synchroniser's first stage (rst_n the reset
# synchroniser's); bounded to a third of a reference period so that stage sees a sharp edge ----
set async_in [get_ports {rst_n sby win vt_lo vt_hi}]
set_max_delay -ignore_clock_latency 4.0 -from $async_in
set_false_path -hold -from $async_in

# ---- crossings between ref and fdiv: only into the synchronisers the RTL has (rtl/meelo_logic.sv lists
# them; tests/test_crossings.py checks that nothing else crosses): first stages *_meta, the detector's
# reset synchroniser det_rsync, and the channel's copy *_cdc, loaded under a synchronised toggle. Each
# keeps a bound of one fdiv period from the other clock, so a Gray count or a captured bus arrives
# whole within a cycle; its paths from its own clock stay timed. Any other path between the clocks is
# timed against the clocks' edges and fails. ----
set into_fdiv {u_bs.gate_meta* fix_meta* tgl_meta* u_rl.rdiv_meta* u_rl.ack_meta* u_rl.det_rsync* nint_cdc* frac_cdc*}
set into_ref  {u_bs.cnt_meta* u_rl.lost_meta* u_regs.ack_meta*}
foreach {from patterns} [list ref $into_fdiv fdiv $into_ref] {
  foreach pattern $patterns {
    set sync [get_cells -quiet $pattern]
    if {[llength $sync] == 0} { error "meelo_logic.sdc: no synchroniser register matches $pattern" }
    set_max_delay -ignore_clock_latency 9.5 -from [get_clocks $from] -to $sync
    set_false_path -hold -from [get_clocks $from] -to $sync
  }
}

# ---- a lost reference gates the LO and holds the pump straight from the fdiv domain
# (meelo_logic.sv): lo_en, hold and rst settle within 5.5 ns of the fdiv edge that flags it ----
set gated [get_ports {lo_en hold rst}]
set_max_delay -ignore_clock_latency 9.5 -from [get_clocks fdiv] -to $gated
set_false_path -hold -from [get_clocks fdiv] -to $gated
