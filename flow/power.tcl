# The logic's power on its routed layout (6_final.odb with the extracted 6_final.spef) at typical
# (1.2 V, 25 C): the flow's estimate, OpenSTA's default activity (inputs toggle 0.1 a cycle, propagated
# through the logic). Two states, a JSON report each, for flow/run.py:
#   run      both clocks at 75 MHz (the reference, and fdiv in lock)
#   standby  as the RTL runs standby: fdiv stopped (the MMD held by sync), ref at 75 MHz, inputs static
# With both clocks gated only the leakage is left: the reports' leakage term.
read_liberty $::env(TYP_LIB)
read_db $::env(ODB)
read_spef $::env(SPEF)

create_clock -name ref  -period 13.33 [get_ports ref_clk]
create_clock -name fdiv -period 13.33 [get_ports fdiv]
set_propagated_clock [all_clocks]
report_power -format json > $::env(REPORT_DIR)/power_run.json

delete_clock [get_clocks fdiv]
set_power_activity -input -density 0
set_power_activity -input_ports [get_ports fdiv] -density 0
report_power -format json > $::env(REPORT_DIR)/power_standby.json
