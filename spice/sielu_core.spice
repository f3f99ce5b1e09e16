.subckt sielu_core VDD VSS INP INN SEL_HIGH SEL_LOW SETTLE X1P X1N VBP VBPC
xbias VDD VSS VBP VBPC sielu_bias
xinput VDD VSS INP INN SEL_HIGH SEL_LOW SETTLE X1P X1N VBP VBPC sielu_input

* bias lines run the length of the R and RD array, wire load estimate
cvbp VBP VSS 50f
cvbpc VBPC VSS 50f
.ends sielu_core
