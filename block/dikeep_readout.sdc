create_clock -name CLK -period 10.0 -waveform {0.0 5.0} [get_ports CLK]
set_clock_uncertainty 0.2 [get_clocks CLK]
set_clock_transition 0.1 [get_clocks CLK]

# up to the 0.6 ns point of the domino CLK tables the output edge is set by the
# gate itself, and past it at ss the edge starts to follow a slow clock
set_max_transition -clock_path 0.5 [get_clocks CLK]

# hit lines change while CLK is low, so they are launched by the falling edge
set_input_delay 1.0 -clock CLK -clock_fall [get_ports {HIT[*]}]
set_input_transition 0.1 [get_ports {CLK HIT[*]}]

# domino flags are valid only until precharge, captured as evaluation ends
set_output_delay 1.0 -clock CLK -clock_fall [get_ports {FLAG[*]}]

# held flags stay valid through precharge, captured by the next rising edge
set_output_delay 1.0 -clock CLK [get_ports {ANY ANY_N WIDE}]

set_load 0.02 [get_ports {FLAG[*] ANY ANY_N WIDE ALIVE}]
