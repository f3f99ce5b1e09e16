.subckt sielu_amplifier VDD VSS INP INN OUTP OUTN SEL_HIGH SEL_LOW SETTLE
xcore VDD VSS INP INN SEL_HIGH SEL_LOW SETTLE X1P X1N VBP VBPC sielu_core
xgain2 VDD VSS X1P X1N X2P X2N VBP VBPC sielu_gain2
xbuffer VDD VSS X2P X2N OUTP OUTN VBP VBPC sielu_buffer

* core to second stage and bias to the outer tails, wire load estimate
cx1p X1P VSS 30f
cx1n X1N VSS 30f
cvbp VBP VSS 40f
cvbpc VBPC VSS 40f
cx2p X2P VSS 20f
cx2n X2N VSS 20f
.ends sielu_amplifier
