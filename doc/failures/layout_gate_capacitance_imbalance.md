# Unequal wiring capacitance on the two input gates

The first clean extraction of the core put 538 fF of wiring capacitance on GP and 454 fF on GN (`signoff extract signoff/sielu_core.toml sielu_core`, 2026-12-25). With about 100 pF of Cin a side, a common-mode input then reaches the two gates in ratios that differ by 8e-4, which alone limits CMRR to about 62 dB.

Cause: GP had VCMI and TAIL as neighbouring tracks in three channels where GN had none, its spine ran beside the TAIL spine, and its TopMetal1 bus ran about 440 um to the spine bundle where the GN bus ran about 210 um.

Fix: in every channel the gate tracks lie on either side of one quiet net (VCMI or TAIL) with VSS next, and the two gate spines and buses are mirrored about the gap between the Cin blocks. The extraction now gives 376.6 fF on GP and 370.1 fF on GN, a ratio difference of 7e-5 (about 84 dB).
