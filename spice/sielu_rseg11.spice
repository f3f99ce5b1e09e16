.subckt sielu_rseg11 A B SUB
* eleven unit segments; every RD, RD2, ladder and vcmi resistor is whole chains of these
XR01 A n01 SUB rppd w=0.5u l=32u b=0
XR02 n01 n02 SUB rppd w=0.5u l=32u b=0
XR03 n02 n03 SUB rppd w=0.5u l=32u b=0
XR04 n03 n04 SUB rppd w=0.5u l=32u b=0
XR05 n04 n05 SUB rppd w=0.5u l=32u b=0
XR06 n05 n06 SUB rppd w=0.5u l=32u b=0
XR07 n06 n07 SUB rppd w=0.5u l=32u b=0
XR08 n07 n08 SUB rppd w=0.5u l=32u b=0
XR09 n08 n09 SUB rppd w=0.5u l=32u b=0
XR10 n09 n10 SUB rppd w=0.5u l=32u b=0
XR11 n10 B SUB rppd w=0.5u l=32u b=0
.ends sielu_rseg11
