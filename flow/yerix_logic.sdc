# Yerix logic timing

# 200 MHz sample clock
create_clock -name CLK -period 5.0 [get_ports CLK]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# code and reset from the chip's own registers
set_input_delay 1.0 -clock CLK [get_ports {D[*] RST_N}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {D[*] RST_N}]

# ON and BIN settled 2.0 ns after the rising edge, into the latch drivers' wire
set cell_selects [get_ports {ON[*] BIN[*]}]
set_output_delay -max 3.0 -clock CLK $cell_selects
set_output_delay -min 0.0 -clock CLK $cell_selects
set_load 0.02 $cell_selects

# The latch masters open and the slaves close on the rising CLK edge, so a
# select that changes before every slave is closed passes both in one edge.
# The slaves' NMOS side closes once CLKB in the latch driver falls below 10 %
# of VDDD, 232 ps after the rising CLK pin at ss_cold and ss_hot (latchdrv
# bench with rising-edge measures added). The bound runs from the rising edge
# and needs the zero minimum output delay above to bind.
set_min_delay 0.24 -from [get_clocks CLK] -to $cell_selects
