# Gain centred 0.6 dB high

With RD2 at the planned 44 segments the high range read 40.56 dB to 40.68 dB and the low range 28.52 dB to 28.64 dB at tt, and the cmrr bench's sample 22 read 41.007 dB, over the specification's 41 dB (runs `signoff sim signoff/sielu.toml ac --corner tt` and `... cmrr --corner tt`, schematic, 30 samples). Mismatch spreads the gain by 0.16 dB per sigma.

Cause: the plan's budget aimed at 40.0 dB exactly, so every term that came out above its estimate raised the nominal gain. The terms have not been taken apart one by one.

Fix: RD2 is 42 segments a side, which lowers both ranges by 0.4 dB. The high range now reads 40.20 dB to 40.30 dB at tt, 40.03 dB to 40.37 dB over the other corners, and 39.82 dB to 40.62 dB over the 30 samples. The lower drain level of the second pair also cut the distortion at fast, 85 C from 2.15 % to 1.42 %.
