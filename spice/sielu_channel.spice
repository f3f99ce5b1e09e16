.subckt sielu_channel VDD VSS INP INN OUTP OUTN RANGE SETTLE CLK RST_N
xamplifier VDD VSS INP INN OUTP OUTN SEL_HIGH SEL_LOW SETTLE_INT sielu_amplifier
xctrl CLK RST_N RANGE SETTLE SEL_HIGH SEL_LOW SETTLE_INT VDD VSS sielu_ctrl

* logic to the range and settle switches, wire load estimate
cselh SEL_HIGH VSS 15f
csell SEL_LOW VSS 15f
csettle SETTLE_INT VSS 15f
.ends sielu_channel
