# luzquad_ctrl constraints

current_design luzquad_ctrl

# Clocks: the trim clock at its 10 MHz limit, the reference at 10 kHz
create_clock -name trim_sck -period 100 [get_ports trim_sck]
create_clock -name ref_clk -period 100000 [get_ports ref_clk]

# Propagate once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Pins driven by a kit buffer and loaded by a pad or a level shifter
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Trim port: the tester changes TRIM_SDI and TRIM_LD and samples TRIM_SDO at the falling edge of
# TRIM_SCK, each within 10 ns
set_input_delay -clock trim_sck -clock_fall -max 10 [get_ports {trim_sdi trim_ld}]
set_input_delay -clock trim_sck -clock_fall -min -10 [get_ports {trim_sdi trim_ld}]
set_output_delay -clock trim_sck -clock_fall -max 10 [get_ports trim_sdo]
set_output_delay -clock trim_sck -clock_fall -min -10 [get_ports trim_sdo]

# Codes to the channel's level shifters, settled within a trim clock period
set_output_delay -clock trim_sck -max 20 [get_ports {index[*] phase[*] quad[*] qgain[*]}]
set_output_delay -clock trim_sck -min 0 [get_ports {index[*] phase[*] quad[*] qgain[*]}]

# Chop to the level shifter and to CHOPO
set_output_delay -clock ref_clk -max 20 [get_ports {chop chopo}]
set_output_delay -clock ref_clk -min 0 [get_ports {chop chopo}]

# RSTN is asynchronous to both clocks. Its release must reach every register within 10 ns, and it
# has no removal check: a release close to a REF edge can only move the first chop toggle by one
# edge, which CHOPO shows, and the tester releases it with TRIM_SCK idle.
set_input_delay -clock trim_sck 0 [get_ports rstn]
set_max_delay 10 -ignore_clock_latency -from [get_ports rstn]
set_false_path -hold -from [get_ports rstn]
