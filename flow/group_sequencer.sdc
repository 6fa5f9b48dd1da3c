# Group sequencer constraints: 25 MHz clk, selects into nine phase drivers, sdo to the next group.
# Times in ns and loads in pF, the Liberty units of sky130_fd_sc_hd.

# Select window of the phase driver, in ns after its clk edge. Its wr_sel and rd_sel latches both
# close with it. The bounds hold the phase testbench's closings at every locked and crossed corner
# (2.94 ns at ff_cold to 5.55 ns at ss_hot_1v7, make crossed-short on commit c40663b), and the
# rows read_latch_window and write_latch_window of signoff/kutbeam.toml keep the circuit inside
# them.
set select_latch_close_early 2.7
set select_latch_close_late  5.8
# clk skew between this block and any of the nine phase drivers, and the latches' margin
set driver_skew   0.5
set select_margin 0.2

set period 40.0
create_clock -name clk -period $period [get_ports clk]

# 5% derate, early and late, on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Inputs come from buffers of the chip's digital part.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]

# array controller
set_input_delay -clock clk -max [expr {$period / 2}] [get_ports {shift load sdi}]
set_input_delay -clock clk -min 0.0 [get_ports {shift load sdi}]

# Inside a chain, sdi comes from the previous group's lock-up latch, which opens on the falling
# edge of a clk that leads or lags ours by up to 0.5 ns. Our own sdo leaves 2.8 ns after the
# falling edge at the slow corner (group flow run, 2026-12-20), so 3 ns covers a group like ours,
# and the early bound takes no credit for any delay at all.
set chain_lag 0.5
set latch_to_sdo 3.0
set_input_delay -clock clk -clock_fall -add_delay -max [expr {$chain_lag + $latch_to_sdo}] \
  [get_ports sdi]
set_input_delay -clock clk -clock_fall -add_delay -min [expr {-$chain_lag}] [get_ports sdi]

# pd and rst_n are asynchronous and set and clear the registers directly. pd is released through
# two-flop synchronisers, and after rst_n only the wake timer's synchroniser moves before shift
# or load is asserted, so neither release needs more. The delay below only anchors them, and
# their bounds are the exceptions after it. Their paths through the output gates keep the
# outputs' own budgets below.
set_input_delay -clock clk 0.0 [get_ports {pd rst_n}]
# pd and rst_n reach every register's reset pin within a quarter period, well before a release.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {pd rst_n}] \
  -to [all_registers -async_pins]
# no hold relation to clk
set_false_path -hold -from [get_ports {pd rst_n}]

# Select windows. The selects of a slot leave on the falling edge half a period ahead of it. Each
# phase driver latches them from just after its edge until shortly before its read phase opens,
# so a select must settle before the window closes after the next rising edge of a phase driver
# that leads by the skew, and must not change before the window of the current slot has closed
# in one that lags by it. Hence the negative output delays, against the rising edge at the clk
# port.
set selects [get_ports {wr_sel[*] rd_sel[*]}]
set_output_delay -clock clk -max \
  [expr {-($select_latch_close_early - $driver_skew - $select_margin)}] $selects
set_output_delay -clock clk -min \
  [expr {-($select_latch_close_late + $driver_skew + $select_margin)}] $selects

# run and wake_n leave on the rising edge and settle within 3 ns of it.
set_output_delay -clock clk -max [expr {$period - 3.0}] [get_ports {run wake_n}]
set_output_delay -clock clk -min 0.0 [get_ports {run wake_n}]

# The next group in the chain captures sdo on its rising edge, and its clk lags ours by up to
# 0.5 ns at the port. Its virtual clock has no tree, so the late latency adds 1.5 ns for a tree
# like ours (1.1 ns at the slow corner in the same run), while the early one takes no credit for
# either. Its sdi buffer and flop need at most 1.0 ns of setup and 0.5 ns of hold at the slow
# corner.
set next_tree 1.5
create_clock -name next_clk -period $period
set_clock_latency -source -early 0.0 [get_clocks next_clk]
set_clock_latency -source -late [expr {$chain_lag + $next_tree}] [get_clocks next_clk]
set_output_delay -clock next_clk -max 1.0 [get_ports sdo]
set_output_delay -clock next_clk -min -0.5 [get_ports sdo]

# Loads: the tile's route at 0.2 fF/um over up to 600 um, 120 fF, plus the pins, with the pin
# loads taken from circuits/phase_driver.spice and circuits/wake_switch.spice as in
# flow/sequencer.sdc.
#   wr_sel: nine phase drivers' write latches, 9 x 8 fF while open; 120 + 72 = 192 fF.
#   rd_sel: one phase driver's read latch, 8 fF; 120 + 8 = 128 fF.
#   run: nine clock gates' first NAND, 9 x 2.9 fF; 120 + 26 = 146 fF.
#   wake_n: nine wake switches, 9 x 2.4 fF; 120 + 22 = 142 fF.
#   sdo: the next group's sdi, a flop's D pin of 2.1 fF at the fast corner; 120 + 2 = 122 fF.
set_load 0.192 [get_ports {wr_sel[*]}]
set_load 0.128 [get_ports {rd_sel[*]}]
set_load 0.146 [get_ports run]
set_load 0.142 [get_ports wake_n]
set_load 0.122 [get_ports sdo]
