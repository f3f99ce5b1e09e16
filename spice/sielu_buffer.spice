.subckt sielu_buffer VDD VSS INP INN OUTP OUTN VBP VBPC

* followers
* pair-unit geometry at 2 uA keeps vsg low to leave headroom for the mirrors.
XMFP VSS INP OUTP OUTP sg13_lv_pmos w=110u l=2u ng=10
XMFN VSS INN OUTN OUTN sg13_lv_pmos w=110u l=2u ng=10

* mirrors, 4 source units a side
* a single level is used because a cascode would not fit between vdd and the output.
* VBPC is left unconnected and is kept only for the common port order.
XMSP1 OUTP VBP VDD VDD sg13_lv_pmos w=20u l=5u ng=2
XMSP2 OUTP VBP VDD VDD sg13_lv_pmos w=20u l=5u ng=2
XMSP3 OUTP VBP VDD VDD sg13_lv_pmos w=20u l=5u ng=2
XMSP4 OUTP VBP VDD VDD sg13_lv_pmos w=20u l=5u ng=2

XMSN1 OUTN VBP VDD VDD sg13_lv_pmos w=20u l=5u ng=2
XMSN2 OUTN VBP VDD VDD sg13_lv_pmos w=20u l=5u ng=2
XMSN3 OUTN VBP VDD VDD sg13_lv_pmos w=20u l=5u ng=2
XMSN4 OUTN VBP VDD VDD sg13_lv_pmos w=20u l=5u ng=2

.ends sielu_buffer
