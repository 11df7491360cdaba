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
# Every driver's latch takes T/B while CLK is low and holds them while it is high. With the latch's
# own setup and hold, the level shifter, the clock driver and the project's 0.5 ns setup and 0.2 ns
# hold margins folded in, a line must settle no earlier than 0.7 ns (set at ff_hot) and no later
# than 1.8 ns (set at ss_cold) after CLK's rise at this block's pin. Both limits are held at both
# corners. The early one is written against the same rising edge (-0.7 ns) and the late one
# against the next (3.2 ns).
# The load is the 15 fF wire of the whole-circuit benches and about 10 fF of driver input.
set outputs [get_ports {T[*] B[*]}]
set_output_delay -max 3.2 -clock CLK $outputs
set_output_delay -min -0.7 -clock CLK $outputs
set_load 0.025 $outputs

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
