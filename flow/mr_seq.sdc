# CLOCKS
# CLKREF runs at 4 MHz. raw_clk takes the period of the fastest part, code 63 at the fast corner
# (1.331 x 1.35 x 4 MHz, about 7.2 MHz), so every trim code and corner is covered.
set clkref_period 250.0
set raw_period    138.0
set half          [expr {$raw_period / 2}]

create_clock -name clkref  -period $clkref_period [get_ports clkref]
create_clock -name raw_clk -period $raw_period -waveform [list 0 $half] [get_ports raw_clk]

# COMPARATOR PULSES
# Each comparator fires twice in its own half (side B is raw_clk high, side A raw_clk low): at
# the end of phase one, and at the end of the half, where it makes the raw_clk edge. Each firing
# is a clock of its own on the comparator's port, related to raw_clk, so the count is timed
# against the edge that reads it. Phase one lasts C VL / 2Ic, about 16 ns at the fast corner,
# and 12 ns is used. The pulses' falling edges clock nothing, and their width is a placeholder.
set phase_one 12.0
set pulse     5.0

create_clock -name cmp1 -period $raw_period -waveform [list 0 $pulse] [get_ports cmp1]
create_clock -name cmp2 -period $raw_period -waveform [list $half [expr {$half + $pulse}]] [get_ports cmp2]
set oscillator_clocks {raw_clk cmp1 cmp2}

# The tree builder stops on a second clock on one port (CTS-0114), so the phase-one firings are
# added once the tree is built.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  create_clock -name cmp1_first -add -period $raw_period \
    -waveform [list [expr {$half + $phase_one}] [expr {$half + $phase_one + $pulse}]] [get_ports cmp1]
  create_clock -name cmp2_first -add -period $raw_period \
    -waveform [list $phase_one [expr {$phase_one + $pulse}]] [get_ports cmp2]
  lappend oscillator_clocks cmp1_first cmp2_first
}

# ASYNCHRONOUS BY DESIGN
# The CLKREF flops meet the oscillator's domain only through two-flop synchronisers (fault,
# gate_en and the watchdog divider), and through phase_rst_b, run_req, gate_keep and ready_keep,
# which change while the oscillator is held in reset or is closing its gate on a low raw_clk.
# The group is named, so that sourcing this file again after the tree replaces it. An unnamed
# second group left clkref timed against the phase-one clocks in that session.
set_clock_groups -name domains -asynchronous -group {clkref} -group $oscillator_clocks

# EN and bias_ok enter two-flop synchronisers, and por_b clears every flop at any time.
set_false_path -from [get_ports {en bias_ok por_b}]

# OUTPUTS
# The clock gate's latch in the phase control closes at the rise of raw_clk. bias_en,
# phase_rst_b and ready drive analog blocks and the output buffers, and are not timed.
set_output_delay 0 -clock raw_clk [get_ports gate_en]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
