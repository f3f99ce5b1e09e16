* sielu_ctrl as its rtl in icarus through d_cosim, its outputs through kit buffers
.subckt sielu_ctrl clk rst_n range_i settle_i sel_high_o sel_low_o settle_o VDD VSS

* input pins, load estimate
cpin_clk clk VSS 5f
cpin_rst rst_n VSS 5f
cpin_range range_i VSS 5f
cpin_settle settle_i VSS 5f

* Equal thresholds leave no unknown band, because a rising clock through x would count as two
* posedges in the rtl.
.model pin_to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2})
ainputs [clk rst_n range_i settle_i] [logic_clk logic_rst_n logic_range logic_settle] pin_to_logic

.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sielu_ctrl.vvp"]
actrl [logic_clk logic_rst_n logic_range logic_settle] [logic_sel_high logic_sel_low logic_settle_o] ctrl_rtl

.model logic_to_cells dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
aoutputs [logic_sel_high logic_sel_low logic_settle_o] [drive_sel_high drive_sel_low drive_settle] logic_to_cells
xout_sel_high sel_high_o drive_sel_high VDD VSS sg13g2_buf_1
xout_sel_low sel_low_o drive_sel_low VDD VSS sg13g2_buf_1
xout_settle settle_o drive_settle VDD VSS sg13g2_buf_1
.ends sielu_ctrl
