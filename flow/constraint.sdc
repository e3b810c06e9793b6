#------------------------------------------------------------------------------
# constraint.sdc  Timing constraints of criquad_ctrl (ps, fF)
#------------------------------------------------------------------------------

current_design criquad_ctrl

set ref_period   4000.0
set fb_period    1370.0
set io_fraction  0.2
set io_delay     [expr {$ref_period * $io_fraction}]
set output_load  2.0

#------------------------------------------------------------------------------
# Clocks
#------------------------------------------------------------------------------
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# fb_clk is the divided ring. The band search sees it fastest at the ff corner,
# with the highest band (8.78 GHz) over the smallest N of 12.
create_clock -name fb_clk -period $fb_period [get_ports fb_clk]

#------------------------------------------------------------------------------
# Derate
#------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

#------------------------------------------------------------------------------
# Ports
#------------------------------------------------------------------------------
set data_inputs [list lock_clean reg_addr* reg_wdata* reg_we]

# The register port and lock_clean are launched from ref_clk edges outside, and
# the outputs are sampled on ref_clk in the analog blocks. A fifth of the period
# is left on each side for their own clock-to-output and wiring.
set_input_delay  $io_delay -clock ref_clk [get_ports $data_inputs]
set_output_delay $io_delay -clock ref_clk [all_outputs]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load $output_load [all_outputs]

#------------------------------------------------------------------------------
# Crossings
#------------------------------------------------------------------------------
# The fb count reaches ref_clk as Gray code through two flops, so one bit moves
# per fb edge. Each bit is bounded to one fb period, without clock latency, to
# keep their skew below one count step. Hold is not checked across it.
set_max_delay -ignore_clock_latency -from [get_clocks fb_clk] -to [get_clocks ref_clk] $fb_period
set_false_path -hold -from [get_clocks fb_clk] -to [get_clocks ref_clk]

# fb_clear resets the fb domain asynchronously and its release passes two fb
# flops, so the path from ref_clk is only bounded, as above.
set_max_delay -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks fb_clk] $fb_period
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb_clk]

# rst_n is asynchronous and released through two flops in each domain, so it
# is bounded like the crossings, from an edge of ref_clk.
set_input_delay 0.0 -clock ref_clk [get_ports rst_n]
set_max_delay -ignore_clock_latency -from [get_ports rst_n] $fb_period
set_false_path -hold -from [get_ports rst_n]
