.subckt sielu_bias VDD VSS VBP VBPC

* 1x side
XMP1A vg vg VDD VDD sg13_lv_pmos w=110u l=2u ng=10 $ pair unit, 0.5 uA each
XMP1B vg vg VDD VDD sg13_lv_pmos w=110u l=2u ng=10

* 8x side
XMP8A vnc vg vs8 vs8 sg13_lv_pmos w=110u l=2u ng=10 $ 16 units, one eighth of the 1x density
XMP8B vnc vg vs8 vs8 sg13_lv_pmos w=110u l=2u ng=10
XMP8C vnc vg vs8 vs8 sg13_lv_pmos w=110u l=2u ng=10
XMP8D vnc vg vs8 vs8 sg13_lv_pmos w=110u l=2u ng=10
XMP8E vnc vg vs8 vs8 sg13_lv_pmos w=110u l=2u ng=10
XMP8F vnc vg vs8 vs8 sg13_lv_pmos w=110u l=2u ng=10
XMP8G vnc vg vs8 vs8 sg13_lv_pmos w=110u l=2u ng=10
XMP8H vnc vg vs8 vs8 sg13_lv_pmos w=110u l=2u ng=10
XMP8I vnc vg vs8 vs8 sg13_lv_pmos w=110u l=2u ng=10
XMP8J vnc vg vs8 vs8 sg13_lv_pmos w=110u l=2u ng=10
XMP8K vnc vg vs8 vs8 sg13_lv_pmos w=110u l=2u ng=10
XMP8L vnc vg vs8 vs8 sg13_lv_pmos w=110u l=2u ng=10
XMP8M vnc vg vs8 vs8 sg13_lv_pmos w=110u l=2u ng=10
XMP8N vnc vg vs8 vs8 sg13_lv_pmos w=110u l=2u ng=10
XMP8O vnc vg vs8 vs8 sg13_lv_pmos w=110u l=2u ng=10
XMP8P vnc vg vs8 vs8 sg13_lv_pmos w=110u l=2u ng=10

* multiplier resistor R
XR1 VDD r1 VSS rppd w=0.5u l=32u b=0 $ 4 segments, IB = 1.0 uA at F = 2.05
XR2 r1 r2 VSS rppd w=0.5u l=32u b=0
XR3 r2 r3 VSS rppd w=0.5u l=32u b=0
XR4 r3 vs8 VSS rppd w=0.5u l=32u b=0

* nmos cascode bias
* The nmos VGS leaves little room for a high-swing cascode, so this drop is kept small. Three
* segments give the mirror devices about 9 UT of VDS and the input cascode 2 UT (ff, 85 C) to 9 UT.
XRC1 vnc c1 VSS rppd w=0.5u l=32u b=0
XRC2 c1 c2 VSS rppd w=0.5u l=32u b=0
XRC3 c2 vn VSS rppd w=0.5u l=32u b=0

* nmos mirror, 8x branch
XMC1A vn vnc x1 VSS sg13_lv_nmos w=20u l=5u ng=2 $ weak inversion, long for low DIBL
XMC1B vn vnc x1 VSS sg13_lv_nmos w=20u l=5u ng=2
XMN1A x1 vn VSS VSS sg13_lv_nmos w=2u l=20u ng=1 $ 0.5 uA unit, VGS near 0.36 V to carry the cascode
XMN1B x1 vn VSS VSS sg13_lv_nmos w=2u l=20u ng=1

* nmos mirror, 1x branch
XMC2A vg vnc x2 VSS sg13_lv_nmos w=20u l=5u ng=2
XMC2B vg vnc x2 VSS sg13_lv_nmos w=20u l=5u ng=2
XMN2A x2 vn VSS VSS sg13_lv_nmos w=2u l=20u ng=1
XMN2B x2 vn VSS VSS sg13_lv_nmos w=2u l=20u ng=1

* start-up
* XMSI passes current from the pmos gates into the nmos diode while the multiplier is off. Once IB
* flows, XMSS pulls its gate to VSS with its source at vnc, so it leaks only femtoamperes.
XMSL start VSS VDD VDD sg13_lv_pmos w=0.15u l=100u ng=1 $ always on, about 60 nA
XMSS start vn VSS VSS sg13_lv_nmos w=2u l=20u ng=1 $ IB copy, 0.5 uA against the leaker
XMSI vg start vnc VSS sg13_lv_nmos w=1u l=1u ng=1

* IB into the cascode reference
XMC3A VBPC vnc x3 VSS sg13_lv_nmos w=20u l=5u ng=2
XMC3B VBPC vnc x3 VSS sg13_lv_nmos w=20u l=5u ng=2
XMN3A x3 vn VSS VSS sg13_lv_nmos w=2u l=20u ng=1
XMN3B x3 vn VSS VSS sg13_lv_nmos w=2u l=20u ng=1

* high-swing cascode reference
XMRA ya VBP VDD VDD sg13_lv_pmos w=20u l=5u ng=2 $ current-source unit
XMRB yb VBP VDD VDD sg13_lv_pmos w=20u l=5u ng=2
XMKA VBP VBPC ya ya sg13_lv_pmos w=20u l=1u ng=2 $ cascode unit, VSG 0.06 V below the source unit
XMKB VBP VBPC yb yb sg13_lv_pmos w=20u l=1u ng=2
XRP1 VBP p1 VSS rppd w=0.5u l=32u b=0 $ 4 segments, source units at about 4.7 UT
XRP2 p1 p2 VSS rppd w=0.5u l=32u b=0
XRP3 p2 p3 VSS rppd w=0.5u l=32u b=0
XRP4 p3 VBPC VSS rppd w=0.5u l=32u b=0

.ends sielu_bias
