current_design sikor_logic

# CLOCKS
create_clock -name ph0 -period 10.0 [get_ports ph0]

# The shortest divider cycle is 21 periods at 2.52 GHz.
create_clock -name div -period 8.333 [get_ports div]

# stb and up rise a fixed delay after the reference edge on ph0, so their flops are timed
# against ph0 as one family. stb is placed at its earliest (3.2 ns) and up at the slow
# PFD's latency (0.40 ns), which is the tighter case for the up-to-stb transfer.
create_clock -name stb -period 10.0 -waveform {3.20 8.20} [get_ports stb]
create_clock -name up -period 10.0 -waveform {0.40 5.40} [get_ports up]

# The strobe can come as late as 3.7 ns, which shortens its transfer to the next ph0 edge.
set_clock_uncertainty -setup 0.50 -from [get_clocks stb] -to [get_clocks ph0]

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ELECTRICAL
set_max_fanout 8 [current_design]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# PORT GROUPS
set static_inputs [get_ports {en stby frac[*] int25 man man_band[*] man_trim[*]}]
set pfd_inputs    [get_ports {up dn}]
set ph0_outputs   [get_ports {band[*] icp_trim[*] off_en preset_lo preset_mid preset_hi hold_pfd phsel[*] osc_en out_en lock status[*]}]

# INPUTS
# en, stby, the channel word and the manual pins come from outside the block's clocks.
# Each is synchronized, sampled while it is held steady, or only switches the outputs. Their
# bound is the shortest divider cycle, because the word also reaches the modulator directly
# until it is captured.
set_input_delay 0.0 -clock ph0 $static_inputs
set_max_delay -ignore_clock_latency 8.0 -from $static_inputs
set_false_path -hold -from $static_inputs

# up and dn are sampled on purpose at any phase (the strobe catches a pulse still high), so
# their paths only need to stay short against the strobe's own timing.
set_input_delay 0.0 -clock ph0 $pfd_inputs
set_max_delay -ignore_clock_latency 1.0 -from $pfd_inputs -to [get_clocks {stb up}]
set_false_path -hold -from $pfd_inputs -to [get_clocks {stb up}]

# OUTPUTS
# The divider loads the next modulus from p late in its own cycle. 2 ns is kept for it.
set_output_delay -max 2.0 -clock div [get_ports {p[*]}]
set_output_delay -min 0.0 -clock div [get_ports {p[*]}]

# The analog controls have no clock of their own. hold_pfd falls on the falling ph0 edge and
# must reach the PFD well before the next reference edge, and 2 ns is left for the blocks.
set_output_delay -max 2.0 -clock ph0 $ph0_outputs
set_output_delay -min 0.0 -clock ph0 $ph0_outputs

# CROSSINGS
# ph0 and div are asynchronous: in lock every divider edge follows ph0 by a fixed delay, and
# in search and calibration they drift. Each crossing below is bounded to under the shortest
# divider cycle and has no hold check.
proc crossing {from to bound} {
  set_max_delay -ignore_clock_latency $bound -from $from -to $to
  set_false_path -hold -from $from -to $to
}

# Gray count into its two-flop synchronizer. The bound keeps the bits within one divider
# cycle of each other, so a sample is the old or the new count. Synthesis merges the top Gray
# bit with the top bit of the binary count, so the crossing is named by its receiving flops.
crossing [get_clocks div] [get_cells {counter.gray_meta*}] 4.0

# ref_lost into its ph0 synchronizer and, unsynchronized, to the outputs that it switches at
# once (lock, hold_pfd, off_en, status) and to the clear of the early-edge flop.
set ref_lost [get_cells {watchdog.ref_lost$*}]
crossing $ref_lost [get_cells {watchdog.lost_meta*}] 4.0
crossing $ref_lost $ph0_outputs 6.0
crossing $ref_lost [get_clocks up] 4.0

# Reference toggle, acknowledge, PFD hold and modulator run into two-flop synchronizers on div.
crossing [get_clocks ph0] [get_cells {watchdog.toggle_sync[0]* watchdog.ack_sync[0]* watchdog.held_sync[0]* ratio.run_sync[0]*}] 4.0

# The channel word and its capture flag feed the modulator and p directly. They change only
# while the modulator is frozen (standby exit) or has not yet seen a divider edge (enable).
set word [get_cells {sequencer.frac_held* sequencer.int25_held* sequencer.captured*}]
crossing $word [get_clocks div] 8.0
crossing $word [get_ports {p[*]}] 8.0
