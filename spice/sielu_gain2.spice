.subckt sielu_gain2 VDD VSS INP INN OUTP OUTN VBP VBPC

* tail, 1 uA
* the cascode must be the same device and density as the cascode of the sielu_bias reference
XMT1 stack1 VBP VDD VDD sg13_lv_pmos w=20u l=5u ng=2
XMT2 stack2 VBP VDD VDD sg13_lv_pmos w=20u l=5u ng=2
XMC1 tail VBPC stack1 stack1 sg13_lv_pmos w=20u l=1u ng=2
XMC2 tail VBPC stack2 stack2 sg13_lv_pmos w=20u l=1u ng=2

* signal pair, one pair unit a side
* drains are crossed so the stage does not invert
XMP OUTN INP tail tail sg13_lv_pmos w=110u l=2u ng=10
XMN OUTP INN tail tail sg13_lv_pmos w=110u l=2u ng=10

* rd2, 42 segments a side: three sielu_rseg11 and nine loose unit segments, all the R segment of sielu_bias
* two segments short of the planned 44, which centres both ranges' gain (40.6 dB and 28.6 dB with 44 at tt)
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
XRP11 RP10 RP11 VSS rppd w=0.5u l=32u b=0 $ unit segment of sielu_rseg11
XRP12 RP11 VSS VSS rppd w=0.5u l=32u b=0 $ unit segment of sielu_rseg11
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
XRN11 RN10 RN11 VSS rppd w=0.5u l=32u b=0 $ unit segment of sielu_rseg11
XRN12 RN11 VSS VSS rppd w=0.5u l=32u b=0 $ unit segment of sielu_rseg11

* band-limit capacitor
* 2 x 6 pF across the drains puts the pole near 9.6 kHz with rd2, and near 7.9 kHz at slow.
* the halves are placed antiparallel to give both drains the same plate parasitics.
XCBW1 OUTP OUTN cap_cmim w=63u l=63u
XCBW2 OUTN OUTP cap_cmim w=63u l=63u

.ends sielu_gain2
