current_design sar_logic

# ready at fast, the quickest corner (clockgen bench, schematic): 18.16 ns between rising edges at
# the shortest, and high for 1.27 ns (ready_width_ns). The flow takes its synthesis target from
# clk_period.
set clk_period 18.0
set ready_high 1.2
create_clock -name ready -period $clk_period -waveform [list 0 $ready_high] [get_ports ready]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {ready decision}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clks reset}]
set_load 0.010 [get_ports {code[*] eoc}]

# cm[k] and dir[k] drive the steering cells of bit k in dac_drive, which both sides share, and
# cm[8] and dir[8] those of the P side's CL. The figures (fF, bits 0 to 8, wire estimate of 3 fF
# included) are the driver_load bench at tt on the schematic of commit 653130c, the largest of a
# rise and a fall with the other input high or low.
set cm_input_ff {6.735 6.736 6.737 6.738 9.700 15.621 27.465 51.136 6.734}
set dir_input_ff {10.323 10.323 10.322 10.322 10.322 10.322 10.322 13.194 10.323}
for {set k 0} {$k < 9} {incr k} {
    set_load [expr {1e-3 * [lindex $cm_input_ff $k]}] [get_ports cm\[$k\]]
    set_load [expr {1e-3 * [lindex $dir_input_ff $k]}] [get_ports dir\[$k\]]
}

# decision comes from the clock generator's latch. It is valid 0.83 ns before the rising ready and
# held 16.4 ns after it, both at fast, the least over tt, slow and fast (decision_setup_ns of the
# clockgen bench and decision_hold_ns of the clockgen_meta bench, schematic).
set_input_delay -clock ready -max [expr {$clk_period - 0.83}] [get_ports decision]
set_input_delay -clock ready -min 16.4 [get_ports decision]

# cm and dir drive the steering cells with no buffer between, so the 1.5 ns from the rising ready
# at slow reaches their inputs
set_output_delay -clock ready -max [expr {$clk_period - 1.5}] [get_ports {cm[*] dir[*]}]
set_output_delay -clock ready -min 0 [get_ports {cm[*] dir[*]}]

# code must settle within the high time of ready, so that it is stable before eoc, which the falling
# ready launches, starts to rise. eoc also stops the clock generator, which must see it well inside
# the next settle delay, so it gets 5 ns from the falling ready.
set_output_delay -clock ready -max [expr {$clk_period - $ready_high}] [get_ports {code[*]}]
set_output_delay -clock ready -min 0 [get_ports {code[*]}]
set_output_delay -clock ready -clock_fall -max [expr {$clk_period - 5.0}] [get_ports eoc]
set_output_delay -clock ready -clock_fall -min 0 [get_ports eoc]

# clks and reset only clear registers, and their release through the clear gate is bounded to 1 ns.
# The first rising ready follows the falling clks by more than 3.7 ns at fast, where the first
# comparison starts (clockgen bench, schematic). Removal is not checked against ready. The falling
# clks comes at least 250 ns after the last ready edge, and a reset that ends inside a conversion
# leaves the steps cleared through armed until the next falling clks. Of the registers that reset
# releases itself, only the first decision is clocked in that conversion, and its dir is ignored by
# the drivers while cm is high. The timer does not follow clear arcs to the outputs, and the cleared
# outputs have the whole track phase to settle.
set_max_delay 1.0 -ignore_clock_latency -from [get_ports {clks reset}]
set_false_path -hold -from [get_ports {clks reset}]

# After a reset, armed loads on the falling clks and only then releases the step marks. The timer
# checks that release against the closing edge of the marks' gates, 1.2 ns after the rising ready,
# so the bound of 2.5 ns holds it ahead of the first rising ready. The bound stands in for the
# relation between the two clocks.
create_clock -name clks -period 1000 -waveform {0 250} [get_ports clks]
set_max_delay 2.5 -from [get_clocks clks] -to [get_clocks ready]
set_false_path -hold -from [get_clocks clks]
