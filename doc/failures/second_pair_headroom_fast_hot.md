# Second pair headroom at fast, 85 C

At the fast corner and 85 C the low range gave 2.15 % THD at 300 mVpp, against the specification's 1 %, and the output swing of the distortion run came out at 0.286 V for an input sized from the gain at 1 mV (run `signoff sim signoff/sielu.toml thd --corner fast`, schematic). The other corners and temperatures stay between 0.32 % and 0.70 %.

Cause: the second pair's gate is driven from the first stage's drains and its own drains carry the same current density into the same rppd length, so gate and drain sit at one level (0.449 V there). The source-drain voltage then equals the source-gate voltage, which in weak inversion at fast, 85 C is only 172 mV, 1.6 UT above the saturation voltage (ac bench `sat_signal_min_ut`, operating point of sielu_gain2 XMP and XMN). A 75 mV drain swing takes the device out of saturation, so the gain compresses and the output is asymmetric.

Fix: RD2 is now two segments shorter (see the note on gain centring), which lowers the drains by about 20 mV and brought the distortion to 1.42 % and the swing to 0.292 V. The row is still missed. The drop across each load is set by its stage's gain (I RD = A n UT in weak inversion), so resizing RD2 and its current at the same gain does not move the drains. The rest needs the second pair's drains further below its gate, by a different gain split between the stages (more in the first) or a level shift between them. It is listed for the corners step.

## Fix in the corners step

The second pair's well is now tied to VDD instead of its tail. The body effect raises VSG2, and it does so most where VDD - VS2 is largest, so the source rises above the drains without taking anything from the input tail. At fast, 85 C the pair's margin went from 2.2 UT to 3.1 UT and the low range's THD from 1.42 % to 0.89 %; the worst of the six THD points is 0.89 %. The smaller slope factor of the biased well raised both gains by about 0.35 dB, so RD2 lost one more segment (41 a side), which leaves the high range at 40.22 dB to 40.47 dB and the low range at 28.18 dB to 28.43 dB over the 27 gain points. The input tail's headroom is unchanged (51.8 mV at slow, 1.1 V, -20 C). The ac bench prints the smallest margin of the signal devices (input pair, second pair, followers) and the input tail's headroom at every gain point, both ranges, at settled gates, and own rows hold them. Runs: `signoff sim signoff/sielu.toml thd` and `... ac` of 2026-12-25 on a copy with the change, schematic.
