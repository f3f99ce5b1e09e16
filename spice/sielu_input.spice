.subckt sielu_input VDD VSS INP INN SEL_HIGH SEL_LOW SETTLE X1P X1N VBP VBPC

* input capacitors
* 16 cells of 6.25 pF a side, because one cmim cell stops at 8 pF. The top plates face the gates
* so that the bottom-plate parasitic loads the electrode instead of the gate.
XCP01 GP INP cap_cmim w=64.5u l=64.5u
XCP02 GP INP cap_cmim w=64.5u l=64.5u
XCP03 GP INP cap_cmim w=64.5u l=64.5u
XCP04 GP INP cap_cmim w=64.5u l=64.5u
XCP05 GP INP cap_cmim w=64.5u l=64.5u
XCP06 GP INP cap_cmim w=64.5u l=64.5u
XCP07 GP INP cap_cmim w=64.5u l=64.5u
XCP08 GP INP cap_cmim w=64.5u l=64.5u
XCP09 GP INP cap_cmim w=64.5u l=64.5u
XCP10 GP INP cap_cmim w=64.5u l=64.5u
XCP11 GP INP cap_cmim w=64.5u l=64.5u
XCP12 GP INP cap_cmim w=64.5u l=64.5u
XCP13 GP INP cap_cmim w=64.5u l=64.5u
XCP14 GP INP cap_cmim w=64.5u l=64.5u
XCP15 GP INP cap_cmim w=64.5u l=64.5u
XCP16 GP INP cap_cmim w=64.5u l=64.5u
XCN01 GN INN cap_cmim w=64.5u l=64.5u
XCN02 GN INN cap_cmim w=64.5u l=64.5u
XCN03 GN INN cap_cmim w=64.5u l=64.5u
XCN04 GN INN cap_cmim w=64.5u l=64.5u
XCN05 GN INN cap_cmim w=64.5u l=64.5u
XCN06 GN INN cap_cmim w=64.5u l=64.5u
XCN07 GN INN cap_cmim w=64.5u l=64.5u
XCN08 GN INN cap_cmim w=64.5u l=64.5u
XCN09 GN INN cap_cmim w=64.5u l=64.5u
XCN10 GN INN cap_cmim w=64.5u l=64.5u
XCN11 GN INN cap_cmim w=64.5u l=64.5u
XCN12 GN INN cap_cmim w=64.5u l=64.5u
XCN13 GN INN cap_cmim w=64.5u l=64.5u
XCN14 GN INN cap_cmim w=64.5u l=64.5u
XCN15 GN INN cap_cmim w=64.5u l=64.5u
XCN16 GN INN cap_cmim w=64.5u l=64.5u

* pseudo-resistors to vcmi
* each unit is an antiparallel pair, because the net gate current changes sign over the corners.
* 3u by 60u keeps the zero-bias leakage of 1u by 20u, well below the gate current, and brings the
* vth mismatch down to 0.16 mV. A gate offset splits the two gate currents, and with them the
* pseudo-resistors' conductances, which turns common mode into differential at 50 Hz.
XMRP1A VCMI VCMI GP GP sg13_lv_pmos w=3u l=60u ng=1
XMRP1B GP GP VCMI GP sg13_lv_pmos w=3u l=60u ng=1
XMRP2A VCMI VCMI GP GP sg13_lv_pmos w=3u l=60u ng=1
XMRP2B GP GP VCMI GP sg13_lv_pmos w=3u l=60u ng=1
XMRN1A VCMI VCMI GN GN sg13_lv_pmos w=3u l=60u ng=1
XMRN1B GN GN VCMI GN sg13_lv_pmos w=3u l=60u ng=1
XMRN2A VCMI VCMI GN GN sg13_lv_pmos w=3u l=60u ng=1
XMRN2B GN GN VCMI GN sg13_lv_pmos w=3u l=60u ng=1

* settle switches
* minimum width, so the off leakage stays near 0.2 pA at fast 85 C
XMSP GP SETTLE VCMI VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
XMSN GN SETTLE VCMI VSS sg13_lv_nmos w=0.15u l=0.5u ng=1

* input pair, two pair units a side
XMP1 DP GP TAIL TAIL sg13_lv_pmos w=110u l=2u ng=10
XMP2 DP GP TAIL TAIL sg13_lv_pmos w=110u l=2u ng=10
XMN1 DN GN TAIL TAIL sg13_lv_pmos w=110u l=2u ng=10
XMN2 DN GN TAIL TAIL sg13_lv_pmos w=110u l=2u ng=10

* tail, four source units each under its own cascode, as in the reference
XMT1 TM1 VBP VDD VDD sg13_lv_pmos w=20u l=5u ng=2
XMT2 TM2 VBP VDD VDD sg13_lv_pmos w=20u l=5u ng=2
XMT3 TM3 VBP VDD VDD sg13_lv_pmos w=20u l=5u ng=2
XMT4 TM4 VBP VDD VDD sg13_lv_pmos w=20u l=5u ng=2
XMC1 TAIL VBPC TM1 TM1 sg13_lv_pmos w=20u l=1u ng=2
XMC2 TAIL VBPC TM2 TM2 sg13_lv_pmos w=20u l=1u ng=2
XMC3 TAIL VBPC TM3 TM3 sg13_lv_pmos w=20u l=1u ng=2
XMC4 TAIL VBPC TM4 TM4 sg13_lv_pmos w=20u l=1u ng=2

* drain loads, RD = 22 segments
XRDP1 DP RDP VSS sielu_rseg11
XRDP2 RDP VSS VSS sielu_rseg11
XRDN1 DN RDN VSS sielu_rseg11
XRDN2 RDN VSS VSS sielu_rseg11

* tap ladder, RL/2 = 8 RD, taps 44 segments either side of the centre (alpha = 0.25)
XLP01 DP LP01 VSS sielu_rseg11
XLP02 LP01 LP02 VSS sielu_rseg11
XLP03 LP02 LP03 VSS sielu_rseg11
XLP04 LP03 LP04 VSS sielu_rseg11
XLP05 LP04 LP05 VSS sielu_rseg11
XLP06 LP05 LP06 VSS sielu_rseg11
XLP07 LP06 LP07 VSS sielu_rseg11
XLP08 LP07 LP08 VSS sielu_rseg11
XLP09 LP08 LP09 VSS sielu_rseg11
XLP10 LP09 LP10 VSS sielu_rseg11
XLP11 LP10 LP11 VSS sielu_rseg11
XLP12 LP11 TP VSS sielu_rseg11
XLP13 TP LP13 VSS sielu_rseg11
XLP14 LP13 LP14 VSS sielu_rseg11
XLP15 LP14 LP15 VSS sielu_rseg11
XLP16 LP15 MID VSS sielu_rseg11
XLN16 MID LN15 VSS sielu_rseg11
XLN15 LN15 LN14 VSS sielu_rseg11
XLN14 LN14 LN13 VSS sielu_rseg11
XLN13 LN13 TN VSS sielu_rseg11
XLN12 TN LN11 VSS sielu_rseg11
XLN11 LN11 LN10 VSS sielu_rseg11
XLN10 LN10 LN09 VSS sielu_rseg11
XLN09 LN09 LN08 VSS sielu_rseg11
XLN08 LN08 LN07 VSS sielu_rseg11
XLN07 LN07 LN06 VSS sielu_rseg11
XLN06 LN06 LN05 VSS sielu_rseg11
XLN05 LN05 LN04 VSS sielu_rseg11
XLN04 LN04 LN03 VSS sielu_rseg11
XLN03 LN03 LN02 VSS sielu_rseg11
XLN02 LN02 LN01 VSS sielu_rseg11
XLN01 LN01 DN VSS sielu_rseg11

* range switches
* they drive gates only, so their resistance stays out of the gain. The pair inverts, so X1P takes the N side.
XMHP X1P SEL_HIGH DN VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMHN X1N SEL_HIGH DP VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMLP X1P SEL_LOW TN VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMLN X1N SEL_LOW TP VSS sg13_lv_nmos w=1u l=0.13u ng=1

* vcmi at the drain level
* One source unit into 2 RD repeats the drains' DC level, so the input gates sit near their drains and
* the gate-drain tunnelling current, which grows steeply with VGD, stays small at every corner.
XMV VM VBP VDD VDD sg13_lv_pmos w=20u l=5u ng=2
XMVC VCMI VBPC VM VM sg13_lv_pmos w=20u l=1u ng=2
XRV1 VCMI RV1 VSS sielu_rseg11
XRV2 RV1 RV2 VSS sielu_rseg11
XRV3 RV2 RV3 VSS sielu_rseg11
XRV4 RV3 VSS VSS sielu_rseg11

.ends sielu_input
