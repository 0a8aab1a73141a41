# sar_fsm: timing constraints (ns, pF), for the stock flow and for flow/fsm/slack.tcl
current_design sar_fsm

# CLK: 2 MHz from outside. The flow's synthesis reads the period from this line.
set clk_period 500.0
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# The sign-off derate: 5% on cells and nets, early and late, so the flow repairs what is judged.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Ports: driven by a buffer of drive 4 at most (clock too); loaded by an analog switch's gates
# or the comparator's clock input, 10 fF.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# CMP: the comparator evaluates while CMP_CLK is high, i.e. in CLK's low half (CMP_CLK is CLK
# inverted and gated), holds its output otherwise, and the FSM samples it at the next rising CLK.
# It may change as soon as CLK falls (-min 0; CMP_CLK rises 0.2 to 0.4 ns later) and has decided
# 200 ns after CLK falls, 50 ns before the rising edge (-max 200).
set_input_delay -clock CLK -clock_fall -max 200.0 [get_ports CMP]
set_input_delay -clock CLK -clock_fall -min 0.0 [get_ports CMP]

# RST_N: from the power-on reset, asserted asynchronously and released at any time; the
# two-register synchroniser takes the release. The recovery check keeps a bound on its path
# (50 ns after the edge it may follow); the removal check is waived below.
set_input_delay -clock CLK -max 50.0 [get_ports RST_N]
set_input_delay -clock CLK -min 0.0 [get_ports RST_N]
# Removal at the synchroniser's registers: the release is asynchronous to CLK by design, and
# a register that resolves late is the synchroniser's to absorb, not a timing miss.
set_false_path -hold -from [get_ports RST_N]

# Static outputs to the analog switches and the comparator's enable: they need only settle within
# a bit's two clocks; 10% of the period is asked.
set_output_delay -clock CLK -max 50.0 [get_ports {TRIM[*] TRIM_N[*] CMP_EN DONE}]
set_output_delay -clock CLK -min 0.0 [get_ports {TRIM[*] TRIM_N[*] CMP_EN DONE}]

# CMP_CLK: the comparator's clock, CLK inverted behind the second gate. Nothing outside is timed
# against its edges (CMP's budget above counts from CLK's fall), so it has no output delay, and
# check_setup lists it as the one unconstrained endpoint.
