# kt_ctrl: one clock, 20 MHz. Read by every step of the flow.
current_design kt_ctrl

create_clock -name clk -period 50.0 [get_ports clk]
# setup: jitter of the 20 MHz source, an estimate (1 % of the period);
# hold: a small guard
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % on-chip variation, early and late, on cell and net delays; here so
# that every repair step of the flow works against it
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port electrics, estimates: a sky130hd buf_2 drives each input (a pad's
# buffer or logic elsewhere on the chip); each output drives about 50 fF
# (switch gates in the analog blocks and some 200 um of wire).
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# rst_n, sclk, sdi, csb and det are asynchronous to clk: rst_n clears the
# reset synchroniser's two flops, the others each enter a two-flop
# synchroniser; both take an edge at any time. The delays only bound the
# wire from the pin to the first flop: the edge may come late in the cycle
# (10 ns, a fifth of the period, max) or right at the clock edge (0 ns,
# min), so that path stays short and is checked for hold and removal too.
set async_inputs [get_ports {rst_n sclk sdi csb det}]
set_input_delay -clock clk -max 10.0 $async_inputs
set_input_delay -clock clk -min 0.0 $async_inputs

# en, t1, t2, strobe, wake, lp and hl come straight from flops. The analog
# side acts on their edges (bias and buffer enable, tank code switches, the
# detector's strobe, the mode pins lp and hl) and wake goes to the sensor
# chip: each must settle within 40 ns of the clock edge, 10 ns of the period
# being left for the wire and the receiver (max), and must not change before
# the edge, so that a receiver clocked by clk holds it (0 ns, min).
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
