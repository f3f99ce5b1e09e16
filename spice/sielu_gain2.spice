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

* rd2, 44 segments a side
XRP1 OUTP RP1 VSS sielu_rseg11
XRP2 RP1 RP2 VSS sielu_rseg11
XRP3 RP2 RP3 VSS sielu_rseg11
XRP4 RP3 VSS VSS sielu_rseg11
XRN1 OUTN RN1 VSS sielu_rseg11
XRN2 RN1 RN2 VSS sielu_rseg11
XRN3 RN2 RN3 VSS sielu_rseg11
XRN4 RN3 VSS VSS sielu_rseg11

* band-limit capacitor
* 2 x 6 pF across the drains puts the pole at 9.2 kHz with rd2, and above 7.5 kHz at slow.
* the halves are placed antiparallel to give both drains the same plate parasitics.
XCBW1 OUTP OUTN cap_cmim w=63u l=63u
XCBW2 OUTN OUTP cap_cmim w=63u l=63u

.ends sielu_gain2
