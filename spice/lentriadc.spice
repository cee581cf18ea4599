.subckt lentriadc vinp vinn vref vcm refgnd clks reset code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 eoc vdd vss

xcore vinp vinn vref vcm refgnd clks reset_in eoc cm8_logic cm7_logic cm6_logic cm5_logic cm4_logic cm3_logic cm2_logic cm1_logic cm0_logic dir8_logic dir7_logic dir6_logic dir5_logic dir4_logic dir3_logic dir2_logic dir1_logic dir0_logic ready decision vdd vss adc_core

* logic inputs
xreadybuf ready_in ready vdd vss sg13g2_buf_1
xdecisionbuf decision_in decision vdd vss sg13g2_buf_1
xclocklogic clks_in clks vdd vss sg13g2_buf_1
xresetbuf reset_in reset vdd vss sg13g2_buf_1
abridgein [clks_in reset_in ready_in decision_in] [clks_d reset_d ready_d decision_d] logic_input

* conversion control, the RTL through d_cosim
alogic [clks_d reset_d ready_d decision_d] [cm8_d cm7_d cm6_d cm5_d cm4_d cm3_d cm2_d cm1_d cm0_d dir8_d dir7_d dir6_d dir5_d dir4_d dir3_d dir2_d dir1_d dir0_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d eoc_d] sar_logic_cosim
abridgeout [cm8_d cm7_d cm6_d cm5_d cm4_d cm3_d cm2_d cm1_d cm0_d dir8_d dir7_d dir6_d dir5_d dir4_d dir3_d dir2_d dir1_d dir0_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d eoc_d] [cm8_logic cm7_logic cm6_logic cm5_logic cm4_logic cm3_logic cm2_logic cm1_logic cm0_logic dir8_logic dir7_logic dir6_logic dir5_logic dir4_logic dir3_logic dir2_logic dir1_logic dir0_logic code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 eoc_raw] logic_output

* outputs
* the code and eoc pins are the logic's own outputs, whose drive and power belong to the routed
* logic, so only eoc's cell into the clock generator is drawn here
xeocbuf eoc eoc_raw vdd vss sg13g2_buf_2

* bridge delays stand for nothing physical and are kept short; the routed
* logic's own delay is the d_cosim delay, an estimate until the flow gives one
.model logic_input adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model logic_output dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p
.ends lentriadc
