.subckt sielu_channel VDD VSS INP INN OUTP OUTN RANGE SETTLE
xcore VDD VSS INP INN SEL_HIGH SEL_LOW SETTLE_INT X1P X1N VBP VBPC sielu_core
xgain2 VDD VSS X1P X1N X2P X2N VBP VBPC sielu_gain2
xbuffer VDD VSS X2P X2N OUTP OUTN VBP VBPC sielu_buffer

* range and settle drivers
xrange_high SEL_HIGH RANGE VDD VSS sg13g2_buf_1
xrange_low SEL_LOW RANGE VDD VSS sg13g2_inv_1
xsettle SETTLE_INT SETTLE VDD VSS sg13g2_buf_1

* core to second stage and bias to the outer tails, wire load estimate
cx1p X1P VSS 30f
cx1n X1N VSS 30f
cvbp VBP VSS 40f
cvbpc VBPC VSS 40f
cx2p X2P VSS 20f
cx2n X2N VSS 20f
cselh SEL_HIGH VSS 15f
csell SEL_LOW VSS 15f
csettle SETTLE_INT VSS 15f
.ends sielu_channel
