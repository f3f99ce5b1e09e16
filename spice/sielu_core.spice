.subckt sielu_core VDD VSS INP INN SEL_HIGH SEL_LOW SETTLE X1P X1N VBP VBPC
xbias VDD VSS VBP VBPC sielu_bias
xinput VDD VSS INP INN SEL_HIGH SEL_LOW SETTLE X1P X1N VBP VBPC sielu_input
.ends sielu_core
