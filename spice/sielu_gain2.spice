.subckt sielu_gain2 VDD VSS INP INN OUTP OUTN VBP VBPC

* tail, 1 uA
* the cascode must be the same device and density as the cascode of the sielu_bias reference
XMT1 stack1 VBP VDD VDD sg13_lv_pmos w=20u l=5u ng=2
XMT2 stack2 VBP VDD VDD sg13_lv_pmos w=20u l=5u ng=2
XMC1 tail VBPC stack1 stack1 sg13_lv_pmos w=20u l=1u ng=2
XMC2 tail VBPC stack2 stack2 sg13_lv_pmos w=20u l=1u ng=2

* signal pair, one pair unit a side
* drains are crossed so the stage does not invert
* The well is on VDD, not on the tail. Its body effect raises VSG2 most where VDD - VS2 is largest,
* which lifts the source above the drains (7.3 UT of margin at slow, 1.1 V, 85 C, 3.1 UT at fast, 85 C,
* was 2.2 UT) and brings THD at fast, 85 C from 1.42 % to 0.89 %. The smaller n raises the gain by
* about 0.35 dB, and one RD2 segment less takes 0.2 dB of it back.
XMP OUTN INP tail VDD sg13_lv_pmos w=110u l=2u ng=10
XMN OUTP INN tail VDD sg13_lv_pmos w=110u l=2u ng=10

* rd2, 41 segments a side: three sielu_rseg11 and eight loose unit segments, all the R segment of sielu_bias
* three segments short of the planned 44, which centres both ranges' gain with the pair's well on VDD
XRP1 OUTP RP1 VSS sielu_rseg11
XRP2 RP1 RP2 VSS sielu_rseg11
XRP3 RP2 RP3 VSS sielu_rseg11
XRP4 RP3 RP4 VSS rppd w=0.5u l=32u b=0 $ unit segment of sielu_rseg11
XRP5 RP4 RP5 VSS rppd w=0.5u l=32u b=0 $ unit segment of sielu_rseg11
XRP6 RP5 RP6 VSS rppd w=0.5u l=32u b=0 $ unit segment of sielu_rseg11
XRP7 RP6 RP7 VSS rppd w=0.5u l=32u b=0 $ unit segment of sielu_rseg11
XRP8 RP7 RP8 VSS rppd w=0.5u l=32u b=0 $ unit segment of sielu_rseg11
XRP9 RP8 RP9 VSS rppd w=0.5u l=32u b=0 $ unit segment of sielu_rseg11
XRP10 RP9 RP10 VSS rppd w=0.5u l=32u b=0 $ unit segment of sielu_rseg11
XRP11 RP10 VSS VSS rppd w=0.5u l=32u b=0 $ unit segment of sielu_rseg11
XRN1 OUTN RN1 VSS sielu_rseg11
XRN2 RN1 RN2 VSS sielu_rseg11
XRN3 RN2 RN3 VSS sielu_rseg11
XRN4 RN3 RN4 VSS rppd w=0.5u l=32u b=0 $ unit segment of sielu_rseg11
XRN5 RN4 RN5 VSS rppd w=0.5u l=32u b=0 $ unit segment of sielu_rseg11
XRN6 RN5 RN6 VSS rppd w=0.5u l=32u b=0 $ unit segment of sielu_rseg11
XRN7 RN6 RN7 VSS rppd w=0.5u l=32u b=0 $ unit segment of sielu_rseg11
XRN8 RN7 RN8 VSS rppd w=0.5u l=32u b=0 $ unit segment of sielu_rseg11
XRN9 RN8 RN9 VSS rppd w=0.5u l=32u b=0 $ unit segment of sielu_rseg11
XRN10 RN9 RN10 VSS rppd w=0.5u l=32u b=0 $ unit segment of sielu_rseg11
XRN11 RN10 VSS VSS rppd w=0.5u l=32u b=0 $ unit segment of sielu_rseg11

* band-limit capacitor
* 2 x 6 pF across the drains puts the pole near 9.6 kHz with rd2, and near 7.9 kHz at slow.
* the halves are placed antiparallel to give both drains the same plate parasitics.
XCBW1 OUTP OUTN cap_cmim w=63u l=63u
XCBW2 OUTN OUTP cap_cmim w=63u l=63u

.ends sielu_gain2
