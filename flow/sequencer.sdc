# ns from the clkp/clkn crossing that starts the half cycle, printed by benches/clock_delays.sp at
# each corner (see the note Sequencer timing). ::timing_corner picks one corner; unset, every figure
# takes its bound over both, for the flow, which repairs the two corners in one session.
set figures {
    slow {
        clock_rise 0.684 clock_fall 0.627 clock_rise_slew 0.157 clock_fall_slew 0.050
        close_a 0.890 close_b 0.890 pulse_a_start 1.354 pulse_b_start 1.354 pulse_b_end 1.294
        latch_setup_rise 0.327 latch_setup_fall 0.156
        code_buffer_rise 0.184 code_buffer_fall 0.197 read_buffer 0.408 reset_buffer 0.240
        setup_before_pulse 0.5
    }
    fast {
        clock_rise 0.474 clock_fall 0.460 clock_rise_slew 0.072 clock_fall_slew 0.036
        close_a 0.606 close_b 0.606 pulse_a_start 0.842 pulse_b_start 0.842 pulse_b_end 0.850
        latch_setup_rise 0.149 latch_setup_fall 0.082
        code_buffer_rise 0.089 code_buffer_fall 0.086 read_buffer 0.201 reset_buffer 0.117
        setup_before_pulse 0.0
    }
}

proc corner_figure {corner name} {
    return [dict get $::figures $corner $name]
}

# a time of one corner, or its bound over both (min or max)
proc timing {bound script} {
    if {[info exists ::timing_corner]} {
        return [apply [list corner $script] $::timing_corner]
    }
    return [tcl::mathfunc::$bound [apply [list corner $script] slow] [apply [list corner $script] fast]]
}

# clocks
create_clock -name clk -period 5.0 -waveform {0 2.5} [get_ports clk]
create_clock -name reference -period 5.0 -waveform {0 2.5}
set_clock_latency -source -rise -early [timing min {corner_figure $corner clock_rise}] [get_clocks clk]
set_clock_latency -source -rise -late [timing max {corner_figure $corner clock_rise}] [get_clocks clk]
set_clock_latency -source -fall -early [timing min {corner_figure $corner clock_fall}] [get_clocks clk]
set_clock_latency -source -fall -late [timing max {corner_figure $corner clock_fall}] [get_clocks clk]
set_input_transition -rise [timing max {corner_figure $corner clock_rise_slew}] [get_ports clk]
set_input_transition -fall [timing max {corner_figure $corner clock_fall_slew}] [get_ports clk]

# inputs move after the falling crossing at the pins and arrive through the buf_1 input buffers
set inputs [list rst_n run tap_we {tap_addr[*]} {tap_data[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports $inputs]
set_input_delay -clock reference -clock_fall -max 1.0 [get_ports $inputs]
set_input_delay -clock reference -clock_fall -min 0.0 [get_ports $inputs]

# every output drives one buf_2 input
set_load 0.002 [all_outputs]

# code_a and sel_a: latched in rz_driver a until phase_b falls after the rising crossing, and held
# for the pulse that starts when phase_a rises, so each must reach the latch before both
proc code_a_required {corner} {
    set setup [tcl::mathfunc::max [corner_figure $corner latch_setup_rise] [corner_figure $corner latch_setup_fall]]
    return [tcl::mathfunc::min [expr {[corner_figure $corner close_a] - $setup}] \
        [expr {[corner_figure $corner pulse_a_start] - [corner_figure $corner setup_before_pulse]}]]
}
proc code_a_earliest {corner} {
    set setup [tcl::mathfunc::min [corner_figure $corner latch_setup_rise] [corner_figure $corner latch_setup_fall]]
    return [expr {[corner_figure $corner close_a] - $setup}]
}
proc code_b_required {corner} {
    set setup [tcl::mathfunc::max [corner_figure $corner latch_setup_rise] [corner_figure $corner latch_setup_fall]]
    return [tcl::mathfunc::min [expr {[corner_figure $corner close_b] - $setup}] \
        [expr {[corner_figure $corner pulse_b_start] - [corner_figure $corner setup_before_pulse]}]]
}
proc code_b_earliest {corner} {
    set setup [tcl::mathfunc::min [corner_figure $corner latch_setup_rise] [corner_figure $corner latch_setup_fall]]
    return [expr {[corner_figure $corner close_b] - $setup}]
}
proc code_buffer_slow {corner} {
    return [tcl::mathfunc::max [corner_figure $corner code_buffer_rise] [corner_figure $corner code_buffer_fall]]
}
proc code_buffer_quick {corner} {
    return [tcl::mathfunc::min [corner_figure $corner code_buffer_rise] [corner_figure $corner code_buffer_fall]]
}

set dac_a [get_ports {code_a[*] sel_a}]
set_output_delay -clock reference -max [timing max {expr {[code_buffer_slow $corner] - [code_a_required $corner]}}] $dac_a
set_output_delay -clock reference -min [timing min {expr {[code_buffer_quick $corner] - [code_a_earliest $corner]}}] $dac_a

# code_b and sel_b: the same against rz_driver b, which closes when phase_a falls after the falling crossing
set dac_b [get_ports {code_b[*] sel_b}]
set_output_delay -clock reference -clock_fall -max \
    [timing max {expr {[code_buffer_slow $corner] - [code_b_required $corner]}}] $dac_b
set_output_delay -clock reference -clock_fall -min \
    [timing min {expr {[code_buffer_quick $corner] - [code_b_earliest $corner]}}] $dac_b

# rst0 and rst1: a reset ends one cycle before its set's first pulse, when phase_a next rises. No pulse
# reaches a set near its reset edges, so hold is held only to the launching crossing.
set resets [get_ports {rst0 rst1}]
set_output_delay -clock reference -max \
    [timing max {expr {[corner_figure $corner reset_buffer] - [corner_figure $corner pulse_a_start]}}] $resets
set_output_delay -clock reference -min [timing min {corner_figure $corner reset_buffer}] $resets

# rd0 and rd1: a read starts within its cycle, since the output buffer needs the next five to settle,
# and must not connect its set before dac b's last pulse into it has ended at the switch gates
set reads [get_ports {rd0 rd1}]
set_output_delay -clock reference -max [timing max {corner_figure $corner read_buffer}] $reads
set_output_delay -clock reference -min \
    [timing min {expr {[corner_figure $corner read_buffer] - [corner_figure $corner pulse_b_end]}}] $reads

# out_valid: an output port, taken at the next rising edge by a receiver clocked like the sequencer
set_output_delay -clock reference -max \
    [timing max {expr {[corner_figure $corner read_buffer] - [corner_figure $corner clock_rise]}}] [get_ports out_valid]
set_output_delay -clock reference -min \
    [timing min {expr {[corner_figure $corner read_buffer] - [corner_figure $corner clock_rise]}}] [get_ports out_valid]

# 5 % on every cell and wire delay
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
