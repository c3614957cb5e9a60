* lpw_control in Icarus through d_cosim, with its bridges
* inputs clk rst_n start trip; outputs rst_sw_logic boost_sw_logic sleep_logic valid timeout
* overrange pw clk_req code15 .. code0, at vddd levels

* both bridge thresholds at vddd/2, because a clock through an unknown band counts twice
.model lpw_logic_in adc_bridge (in_low={vddd/2} in_high={vddd/2}
+ rise_delay=50p fall_delay=50p)
.model lpw_logic_out dac_bridge (out_low=0 out_high={vddd} out_undef={vddd/2}
+ input_load=1f t_rise=2n t_fall=2n)
alogic_in [clk rst_n start trip] [clk_bit rst_n_bit start_bit trip_bit] lpw_logic_in
acontrol [clk_bit rst_n_bit start_bit trip_bit]
+ [rst_sw_bit boost_sw_bit sleep_bit valid_bit timeout_bit overrange_bit pw_bit clk_req_bit
+ code15_bit code14_bit code13_bit code12_bit code11_bit code10_bit code9_bit code8_bit
+ code7_bit code6_bit code5_bit code4_bit code3_bit code2_bit code1_bit code0_bit]
+ lpw_control_cosim
alogic_out [rst_sw_bit boost_sw_bit sleep_bit valid_bit timeout_bit overrange_bit pw_bit clk_req_bit
+ code15_bit code14_bit code13_bit code12_bit code11_bit code10_bit code9_bit code8_bit
+ code7_bit code6_bit code5_bit code4_bit code3_bit code2_bit code1_bit code0_bit]
+ [rst_sw_logic boost_sw_logic sleep_logic valid timeout overrange pw clk_req
+ code15 code14 code13 code12 code11 code10 code9 code8
+ code7 code6 code5 code4 code3 code2 code1 code0]
+ lpw_logic_out
