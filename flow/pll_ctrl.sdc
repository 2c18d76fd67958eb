# ----------------------------------------------------------------------------
# pll_ctrl.sdc         Timing constraints of the control logic
# ----------------------------------------------------------------------------
set ref_period    8.0
set logic_period  [expr {2 * $ref_period}]
set io_fraction   0.3

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
create_clock -name clk_ref -period $ref_period [get_ports clk_ref]

# clk_logic sits on the divider's own Q, which this release's tree builder
# takes without the crash met elsewhere, and the RTL has no gate after it.
create_generated_clock -name clk_logic -source [get_ports clk_ref] -divide_by 2 \
    [get_pins {clk_logic$_DFF_PN0_/Q}]

# With two corners in one session, OpenSTA takes the source latency of
# clk_logic from the other corner (fast for slow setup, slow for fast hold),
# so the flow pads crossings from clk_ref that need no padding and then
# cannot close setup. The flow alone is given one source latency near the
# fast corner's 0.45 ns instead. Fast hold is then right, slow setup of the
# crossings is pessimistic by about 1 ns, and the padding that fixes fast
# hold also fixes slow hold. A session with one corner needs no override.
if {[llength [info commands sta::multi_scene]] && [sta::multi_scene]} {
    set_clock_latency -source 0.50 [get_clocks clk_logic]
}

create_clock -name fbi -period $ref_period [get_ports fbi]
create_clock -name fbq -period $ref_period -waveform [list [expr {$ref_period / 4}] [expr {3 * $ref_period / 4}]] \
    [get_ports fbq]

# The feedback counters are read through Gray code and a two-flop
# synchroniser on clk_logic, so no path between the groups is timed.
set_clock_groups -asynchronous -group {clk_ref clk_logic} -group {fbi fbq}

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------
# late and early are levels into two-flop synchronisers, and rst_n is
# released through the reset synchroniser.
set_false_path -from [get_ports {late early rst_n}]

# The reset synchroniser also holds the divider, so clk_logic has no edge
# within a reference period of the release and removal into it is void.
set_false_path -hold -from [get_cells {reset_pipe?1?$_DFF_PN0_}] -to [get_clocks clk_logic]

# ----------------------------------------------------------------------------
# Register port
# ----------------------------------------------------------------------------
set register_inputs [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay -clock clk_ref -max [expr {$io_fraction * $ref_period}] $register_inputs
set_input_delay -clock clk_ref -min 0.0 $register_inputs

# The read data leaves through the register mux after the logic clock's
# deeper tree, so it is given a shorter external budget.
set_output_delay -clock clk_ref -max [expr {0.2 * $ref_period}] [get_ports {reg_rdata[*]}]
set_output_delay -clock clk_ref -min 0.0 [get_ports {reg_rdata[*]}]

# ----------------------------------------------------------------------------
# Analog controls
# ----------------------------------------------------------------------------
set controls [get_ports {en rst_div band[*] mode kp[*] ki[*] preset_p[*] preset_i[*] lock loss_of_lock cal_fail}]
set_output_delay -clock clk_logic -max [expr {$io_fraction * $logic_period}] $controls
set_output_delay -clock clk_logic -min 0.0 $controls

# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------
set_input_transition 0.15 [all_inputs]
set_load 0.02 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
