# whipcord_logic on sky130hd: clocks, port budgets and the 5 % derate. Read by the stock flow at each step, again
# once the clock tree is built (flow/post_cts.tcl), and by the routed design's timing and power (flow/sta.tcl).
# ns and pF, the Liberty units. Budgets count as 'signoff help timing' describes: a port on clk125 from the mean
# clock arrival at the registers (at_mean_arrival; '-clock clk125' before the tree), d from clk250 at its port.

source /opt/signoff/sdc.tcl

# CLOCKS
# clk250 comes with d from the transistor demux, which launches all 16 bits on its rising edge; the first rank
# takes them on the falling edge (architecture, Clocking and hand-off).
create_clock -name clk250 -period 4.0 [get_ports clk250]
# clk125 = clk250 / 2 from the divider flop in demux2, created on the kept buffer after it (demux.clk125_root):
# a generated clock on the divider flop's own output stops the clock tree builder.
create_generated_clock -name clk125 -source [get_ports clk250] -divide_by 2 [get_pins demux.clk125_root/X]
# The clk125 port carries that clock to the host, whose budgets below count from the registers' mean arrival:
# it has no data check of its own (check_setup lists it as the one unconstrained endpoint).
# the forwarded clk250's jitter and the tree's variation beyond the derate
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DRIVERS AND LOADS
# clk250: the demux's 12 / 6 um output inverter, about a clkbuf_8
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports clk250]
# the other inputs: the demux's rank flops, the comparator's output stage and the host, none stronger than a buf_2
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
# outputs: 20 fF, a bank's or DAC's switch gates and about 100 um of wire to the analog block or the host
set_load 0.020 [all_outputs]

# INPUTS
# d[15:0]: launched by the demux's rank on clk250's rising edge and counted from clk250 at its port, so that the
# logic's own clock insertion counts against the falling-edge sample 2 ns later. -max: the rank's clock to output
# at ss and the bus's spread against clk250 (0.6 ns); -min: d is launched by clk250 and changes no earlier.
set_input_delay -clock clk250 -max 0.6 [get_ports {d[*]}]
set_input_delay -clock clk250 -min 0.0 [get_ports {d[*]}]

set outside [at_mean_arrival clk125]
# cmp: the replica's comparator, clocked by cal_cmpclk (a clk125 register) and registered two periods after
# cmpclk rises. Timed as one period: 6 ns for cmpclk's output and the decision, 2 ns left for the input flop.
# It changes only after a cal_cmpclk edge has left this logic and clocked the comparator: not before 0.3 ns.
set_input_delay {*}$outside -max 6.0 [get_ports cmp]
set_input_delay {*}$outside -min 0.3 [get_ports cmp]
# reg_addr, reg_wdata, reg_we: the host's register port on clk125; half a period for its clock to output and wire,
# and it changes no earlier than the clock edge
set_input_delay {*}$outside -max 4.0 [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay {*}$outside -min 0.0 [get_ports {reg_addr[*] reg_wdata[*] reg_we}]

# Asynchronous inputs, each into a two-flop synchroniser (bias_ok in cal, rst_n's release in reset_sync): they
# arrive at any time (no reference register), and are bounded to one clk125 period from the port, as crossings
# are, with no hold check.
set_input_delay -clock clk125 0.0 [get_ports {bias_ok rst_n}]
set_max_delay 8.0 -ignore_clock_latency -from [get_ports {bias_ok rst_n}]
set_false_path -hold -from [get_ports {bias_ok rst_n}]

# OUTPUTS
# cal_rst, cal_chg, cal_cmpclk: the replica's switch and comparator clocks. Each reaches its port within the first
# quarter period of its clock edge (2 ns of 8: -max 6.0, the other 6 ns stand outside) and changes no earlier than
# the edge (-min 0.0), so that each phase of the calibration frame starts within its first quarter; chg's width is
# one period from one flop. rst's release and chg's rise leave on one edge, so this budget bounds their skew to
# 2 ns either way; the replica orders them itself (design review R6-5): chg opens its discharge switch through one
# gate whichever comes first, and its comparator reset holds across a release up to 2.8 ns (ff, -40 C) before chg.
set_output_delay {*}$outside -max 6.0 [get_ports {cal_rst cal_chg cal_cmpclk}]
set_output_delay {*}$outside -min 0.0 [get_ports {cal_rst cal_chg cal_cmpclk}]
# rcode, ccode, the six threshold DAC codes: the CTLE bank, replica and DACs settle within the word after a code
# change; half a period for the wire and the switch drivers, so the bits of one code change together.
set codes {rcode[*] ccode[*] p0t0[*] p0t1[*] p0t2[*] p1t0[*] p1t1[*] p1t2[*]}
set_output_delay {*}$outside -max 4.0 [get_ports $codes]
set_output_delay {*}$outside -min 0.0 [get_ports $codes]
# word, reg_rdata and the status bits: the host on clk125, half a period for the wire and its setup
set host {word[*] reg_rdata[*] cal_done cal_fail align_done align_fail train_done train_fail[*] prbs_lock}
set_output_delay {*}$outside -max 4.0 [get_ports $host]
set_output_delay {*}$outside -min 0.0 [get_ports $host]

# DERATE: 5 % on cells and nets, early and late, in every timing report
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
