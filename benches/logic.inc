* yerix_logic_cosim

* clock-to-output and decode delay of the logic, which a bench may alter
.param logicdelay=1.0n

.subckt yerix_logic_cosim CLK RST_N D7 D6 D5 D4 D3 D2 D1 D0
+ ON14 ON13 ON12 ON11 ON10 ON9 ON8 ON7 ON6 ON5 ON4 ON3 ON2 ON1 ON0
+ BIN3 BIN2 BIN1 BIN0 VDDL VSSL

* input bridges
ainputs [CLK RST_N D7 D6 D5 D4 D3 D2 D1 D0]
+ [clk_d rst_n_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] logic_in
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

* Register and decoder. The output delay stands in for the clock-to-output and
* decode time of the gates, which must settle within 2.0 ns of the rising CLK.
alogic [clk_d rst_n_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d]
+ [on14_d on13_d on12_d on11_d on10_d on9_d on8_d on7_d on6_d on5_d on4_d on3_d on2_d on1_d on0_d bin3_d bin2_d bin1_d bin0_d] logic_core
.model logic_core d_cosim simulation="$ROOT/build/logic/yerix_cosim.so" delay={logicdelay}

* output bridges, 100 ps edges
aoutputs [on14_d on13_d on12_d on11_d on10_d on9_d on8_d on7_d on6_d on5_d on4_d on3_d on2_d on1_d on0_d bin3_d bin2_d bin1_d bin0_d]
+ [on14_a on13_a on12_a on11_a on10_a on9_a on8_a on7_a on6_a on5_a on4_a on3_a on2_a on1_a on0_a bin3_a bin2_a bin1_a bin0_a] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f t_rise=100p t_fall=100p

* output buffers on the logic supply
XON14 ON14 on14_a VDDL VSSL sg13g2_buf_2
XON13 ON13 on13_a VDDL VSSL sg13g2_buf_2
XON12 ON12 on12_a VDDL VSSL sg13g2_buf_2
XON11 ON11 on11_a VDDL VSSL sg13g2_buf_2
XON10 ON10 on10_a VDDL VSSL sg13g2_buf_2
XON9 ON9 on9_a VDDL VSSL sg13g2_buf_2
XON8 ON8 on8_a VDDL VSSL sg13g2_buf_2
XON7 ON7 on7_a VDDL VSSL sg13g2_buf_2
XON6 ON6 on6_a VDDL VSSL sg13g2_buf_2
XON5 ON5 on5_a VDDL VSSL sg13g2_buf_2
XON4 ON4 on4_a VDDL VSSL sg13g2_buf_2
XON3 ON3 on3_a VDDL VSSL sg13g2_buf_2
XON2 ON2 on2_a VDDL VSSL sg13g2_buf_2
XON1 ON1 on1_a VDDL VSSL sg13g2_buf_2
XON0 ON0 on0_a VDDL VSSL sg13g2_buf_2
XBIN3 BIN3 bin3_a VDDL VSSL sg13g2_buf_2
XBIN2 BIN2 bin2_a VDDL VSSL sg13g2_buf_2
XBIN1 BIN1 bin1_a VDDL VSSL sg13g2_buf_2
XBIN0 BIN0 bin0_a VDDL VSSL sg13g2_buf_2
.ends yerix_logic_cosim
