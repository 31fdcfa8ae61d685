* dartune calibration logic in d_cosim between kit CMOS buffers

.subckt dartune_logic_inv in out vdd vss wn=0.5u wp=1u
XMn out in vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
XMp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
.ends dartune_logic_inv

.subckt dartune_logic vdd vss clk_ref rst_n clk_div trim3 trim2 trim1 trim0 osc_en pre_en cal_done

* input buffers
* The bridges sense restored edges, and clk_div sees a real gate load.
Xin1_ref clk_ref in1_ref vdd vss dartune_logic_inv
Xin2_ref in1_ref in2_ref vdd vss dartune_logic_inv
Xin1_rst rst_n in1_rst vdd vss dartune_logic_inv
Xin2_rst in1_rst in2_rst vdd vss dartune_logic_inv
Xin1_div clk_div in1_div vdd vss dartune_logic_inv
Xin2_div in1_div in2_div vdd vss dartune_logic_inv

Ain [in2_ref in2_rst in2_div] [d_clk_ref d_rst_n d_clk_div] dartune_logic_in
.model dartune_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p

* calibration logic
* Vectors are listed most significant bit first, as the cosim shell expects.
Acal [d_clk_ref d_rst_n d_clk_div]
+ [d_trim3 d_trim2 d_trim1 d_trim0 d_osc_en d_pre_en d_cal_done] dartune_cal_model
.model dartune_cal_model d_cosim simulation="$ROOT/build/cosim/dartune_cal.so" delay=20p

Aout [d_trim3 d_trim2 d_trim1 d_trim0 d_osc_en d_pre_en d_cal_done]
+ [a_trim3 a_trim2 a_trim1 a_trim0 a_osc_en a_pre_en a_cal_done] dartune_logic_out
.model dartune_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=20p t_fall=20p

* output drivers
Xout1_t3 a_trim3 b_trim3 vdd vss dartune_logic_inv
Xout2_t3 b_trim3 trim3 vdd vss dartune_logic_inv wn=1u wp=2u
Xout1_t2 a_trim2 b_trim2 vdd vss dartune_logic_inv
Xout2_t2 b_trim2 trim2 vdd vss dartune_logic_inv wn=1u wp=2u
Xout1_t1 a_trim1 b_trim1 vdd vss dartune_logic_inv
Xout2_t1 b_trim1 trim1 vdd vss dartune_logic_inv wn=1u wp=2u
Xout1_t0 a_trim0 b_trim0 vdd vss dartune_logic_inv
Xout2_t0 b_trim0 trim0 vdd vss dartune_logic_inv wn=1u wp=2u
Xout1_osc a_osc_en b_osc_en vdd vss dartune_logic_inv
Xout2_osc b_osc_en osc_en vdd vss dartune_logic_inv wn=1u wp=2u
Xout1_pre a_pre_en b_pre_en vdd vss dartune_logic_inv
Xout2_pre b_pre_en pre_en vdd vss dartune_logic_inv wn=1u wp=2u
Xout1_done a_cal_done b_cal_done vdd vss dartune_logic_inv
Xout2_done b_cal_done cal_done vdd vss dartune_logic_inv wn=1u wp=2u

.ends dartune_logic
