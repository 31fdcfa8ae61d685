* dartune top levels

* analog IP: every block as transistors, no logic
.subckt dartune_analog vdd vss vtune trim3 trim2 trim1 trim0 en pre_en rf_out clk_div
xvtoi vdd vss vtune trim3 trim2 trim1 trim0 en vtail vswref vbias dartune_vtoi
xcore vdd vss vtail vswref vbias trim3 trim2 trim1 trim0 en dbl dartune_core
xbuf vdd vss en dbl rf_out dartune_buffer
xpre vdd vss pre_en vbias dbl clk_div dartune_prescaler

* estimated wire loads between blocks
cw_vtail vtail vss 10f
cw_vswref vswref vss 10f
cw_vbias vbias vss 10f
cw_dbl dbl vss 4f
cw_clk_div clk_div vss 5f
.ends dartune_analog

* the IP with its calibration logic
.subckt dartune_top vdd vss vtune clk_ref rst_n rf_out cal_done trim3 trim2 trim1 trim0
xlogic vdd vss clk_ref rst_n clk_div trim3 trim2 trim1 trim0 osc_en pre_en cal_done dartune_logic
xana vdd vss vtune trim3 trim2 trim1 trim0 osc_en pre_en rf_out clk_div dartune_analog
.ends dartune_top
