current_design ctrl

# CLOCK
create_clock -name CLK -period 5.0 [get_ports CLK]
set_clock_transition 0.1 [get_clocks CLK]

# INPUTS
# D and RST_N change half a period after CLK's rising edge at the pin.
set inputs [get_ports {D[*] RST_N}]
set_input_delay 2.5 -clock CLK $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs

# OUTPUTS
# Every driver's latch takes T/B while CK is low and holds them while it is high. The window at this
# block's pins comes from runs of the drawn macro (window bench, extracted with its routes) at the crossings
# that bound it for each Liberty corner: a line must arrive no earlier than 0.57 ns after CLK's rise
# for the latch's 0.2 ns hold margin (ff, -40 C, DVDD 1.32 V against the slowest clock driver at
# AVDD 3.0 V) and no later than 2.19 ns for its 0.5 ns setup margin (ss, 85 C, DVDD 1.08 V against
# the fastest clock driver at AVDD 3.6 V). The early bound is written against the same rising edge
# (-0.57 ns) and the late one against the next (2.81 ns).
# The load is the macro's wire from the pin to the driver, 6.4 to 9.4 fF beyond the flow's own
# (extracted macro), and about 15 fF of driver input (the level shifter's 8 um pull-down and the
# DVDD inverter).
set outputs [get_ports {T[*] B[*]}]
set_output_delay -max 2.81 -clock CLK $outputs
set_output_delay -min -0.57 -clock CLK $outputs
set_load 0.025 $outputs

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
