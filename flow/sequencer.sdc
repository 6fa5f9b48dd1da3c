# Sequencer constraints: 25 MHz clk, outputs into the phase driver and the wake switch.
# Times in ns and loads in pF, the Liberty units of sky130_fd_sc_hd.

# Select window of the phase driver, in ns after its clk edge. Its wr_sel and rd_sel latches both
# close with it. The bounds hold the phase testbench's closings at every locked and crossed corner
# (2.94 ns at ff_cold to 5.55 ns at ss_hot_1v7, make crossed-short on commit c40663b), and the
# rows read_latch_window and write_latch_window of signoff/kutbeam.toml keep the circuit inside
# them.
set select_latch_close_early 2.7
set select_latch_close_late  5.8
# setup and hold margin of the latches; the phase driver shares this block's clk net, so no skew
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

# code comes from a register on clk and is loaded only at a frame wrap (slot 7) and at the release
# edge. It keeps a full single-cycle check, since nothing ties its changes to the frame, with half
# the period spent outside.
set_input_delay -clock clk -max [expr {$period / 2}] [get_ports {code[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {code[*]}]

# pd is asynchronous: it sets and clears every register directly and is released through the
# two-flop synchroniser. The delay below only anchors it; its bounds are the exceptions after it.
# Its path through the output gates keeps the outputs' own budget below.
set_input_delay -clock clk 0.0 [get_ports pd]
# pd reaches every register's reset pin within a quarter period, well before the release edge.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports pd] -to [all_registers -async_pins]
# pd has no hold relation to clk, its release being resynchronised.
set_false_path -hold -from [get_ports pd]

# Select windows. The selects of a slot leave on the falling edge half a period ahead of it. The
# phase driver latches them from just after its edge until shortly before its read phase opens,
# so a select must settle before the window closes after the next rising edge, and must not
# change before the window of the current slot has closed. Hence the negative output delays,
# against the rising edge at the clk port, which the phase driver shares.
set selects [get_ports {wr_sel[*] rd_sel[*]}]
set_output_delay -clock clk -max [expr {-($select_latch_close_early - $select_margin)}] $selects
set_output_delay -clock clk -min [expr {-($select_latch_close_late + $select_margin)}] $selects

# run and wake_n leave on the rising edge and settle within 3 ns of it.
set_output_delay -clock clk -max [expr {$period - 3.0}] [get_ports {run wake_n}]
set_output_delay -clock clk -min 0.0 [get_ports {run wake_n}]

# Loads from circuits/phase_driver.spice and circuits/wake_switch.spice, with the kit's models
# (Cox about 8.3 fF/um2; gate overlap 0.24 fF/um NMOS and 0.05 fF/um PMOS; junctions 1.34 and
# 0.74 fF/um2), plus a route estimate at 0.2 fF/um, above the platform's 0.14 to 0.21 fF/um on
# met2 and met3.
#   wr_sel: pass gate's two junctions, 1.4 fF, and with the latch open its channel and node WL
#           (inverter gates 0.42/0.15 and 0.84/0.25, keeper drains), 8 fF in all; route 200 um,
#           40 fF; 48 fF.
#   rd_sel: the read select's latch, built like the write select's, 8 fF; route 40 fF; 48 fF.
#   run: the first NAND gate of the clock gate, NMOS 0.65/0.15 and PMOS 0.84/0.25, 2.9 fF; route
#        40 fF; 43 fF.
#   wake_n: the local inverter (0.42/0.15 each) and the two PMOS switches (0.42/0.15), 2.4 fF;
#           route 400 um to the front end, 80 fF; 83 fF.
set_load 0.048 [get_ports {wr_sel[*]}]
set_load 0.048 [get_ports {rd_sel[*]}]
set_load 0.043 [get_ports run]
set_load 0.083 [get_ports wake_n]
