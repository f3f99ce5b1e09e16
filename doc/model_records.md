# Records on the channel model

The real-number model (model/sielu_channel.sv) runs in Icarus for records that are too long for CI. Every figure on this page comes from the model, not from transistors, unless a column says otherwise. The model's parameters are the ones that the model bench extracts from the transistor ac and noise responses of the schematic at the given corner (`signoff sim` of the bench model at tt, slow and fast, 2026-12-25). `make model-noise` and `make model-linearity` run the records through benches/model/records.tcl, with the model's tt defaults or, with `PARAMS=`, a model bench run's model_parameters.txt.

## Noise

The noise record holds the inputs at rest in the high range and records the differential output for 32 s, at a model step of 10 us, each sample the mean of two steps (50 kHz). The spectrum is a Welch estimate over 24 Hann segments of 65,536 samples (0.763 Hz bins). It is referred to the input through the model's own high-range response and summed over the bins from 1 Hz to 5 kHz. The fitted density summed over the same bins is the figure that the record must reproduce, because bins of 0.763 Hz cannot integrate the steep 1/f^2 part near 1 Hz exactly. The fit's exact integral and the transistors' .noise figure are given beside it.

| Parameters | Seed | Record, uVrms | Fit on the same bins, uVrms | Ratio | Fit, exact integral, uVrms | Transistors, .noise, uVrms |
|---|---|---|---|---|---|---|
| tt | 1 | 11.516 | 11.716 | 0.983 | 12.551 | 12.264 |
| tt | 2 | 12.395 | 11.716 | 1.058 | 12.551 | 12.264 |

Input-referred density of the record with seed 1 against the fit, each averaged over the bins within a factor of 1.4 of the band's frequency:

| Band, Hz | 2 | 5 | 10 | 30 | 100 | 300 | 1000 | 3000 |
|---|---|---|---|---|---|---|---|---|
| record, nV/rtHz | 6162 | 2248 | 1232 | 446 | 198.1 | 106.4 | 63.7 | 47.6 |
| fit, nV/rtHz | 6420 | 2373 | 1227 | 474 | 199.2 | 106.5 | 64.1 | 47.9 |

The record agrees with its target within the scatter of the estimate. Most of the band's power lies in the few bins below 5 Hz, where 24 segments leave about 6 % (one sigma, estimated from the weights of those bins) on the sum, and the two seeds fall on either side of the target. From 100 Hz up the bands of both seeds agree within 1.4 %. The two-sample mean and the finite 1/f tap bank (computed at -0.5 % of the 1/f part at 1 kHz and -1.4 % at 3 kHz) take about 0.2 % and 0.5 % from the density at 1 kHz and 3 kHz, and the rest is scatter.

The fit's integral is 2.3 % above the .noise figure at tt. Integrating the same .noise spectrum as piecewise power laws gives 12.56 uVrms, so the difference lies in how ngspice integrates its own spectrum, not in the fit.

A first record took the 1/f taps from 0.1 Hz to 46 kHz only, and compared each band with the fit at its centre frequency, which biased the comparison by about -1 % where 1/f dominates. Both were changed before the runs above.

## Linearity

The linearity record drives a 100 Hz tone in the low range at twelve amplitudes, set for 50 mVpp to 600 mVpp of differential output before compression. Each amplitude step falls where the steady-state voltage on Cin is zero and is recorded after five coupling time constants. THD counts harmonics 2 to 9 over eight whole periods. The only nonlinearity in the model is the second pair's tanh, whose scale VSAT_SECOND is 2 ID/gm of that pair at the settled operating point of the model bench's deck.

| Output swing, Vpp (tt) | THD, % (tt) | Output swing, Vpp (slow) | THD, % (slow) | Output swing, Vpp (fast) | THD, % (fast) |
|---|---|---|---|---|---|
| 0.0500 | 0.0115 | 0.0500 | 0.0174 | 0.0493 | 0.0075 |
| 0.0998 | 0.0459 | 0.0998 | 0.0694 | 0.0985 | 0.0298 |
| 0.1495 | 0.1030 | 0.1493 | 0.1557 | 0.1476 | 0.0669 |
| 0.1989 | 0.1828 | 0.1983 | 0.2758 | 0.1965 | 0.1188 |
| 0.2478 | 0.2847 | 0.2468 | 0.4289 | 0.2451 | 0.1853 |
| 0.2963 | 0.4084 | 0.2945 | 0.6142 | 0.2934 | 0.2662 |
| 0.3441 | 0.5534 | 0.3413 | 0.8305 | 0.3413 | 0.3613 |
| 0.3913 | 0.7192 | 0.3872 | 1.0765 | 0.3888 | 0.4703 |
| 0.4378 | 0.9051 | 0.4320 | 1.3510 | 0.4357 | 0.5930 |
| 0.4834 | 1.1104 | 0.4756 | 1.6524 | 0.4822 | 0.7291 |
| 0.5281 | 1.3344 | 0.5179 | 1.9791 | 0.5280 | 0.8782 |
| 0.5719 | 1.5761 | 0.5590 | 2.3295 | 0.5732 | 1.0399 |

VSAT_SECOND is 63.0 mV at tt, 52.6 mV at slow and 75.9 mV at fast. At 300 mVpp the model reads 0.41 % at tt and 0.61 % at slow, against 0.38 % to 0.64 % and 0.31 % to 0.62 % from the transistors (thd bench, schematic, signoff run in .ci/run of 2026-12-25, both temperature ends of each corner). At fast the model reads 0.27 % against 0.78 % to 0.91 % from that run's transistors. Those transistor figures were taken in a window that the high-pass transient of the tone's start still reached, and with the window clear of it the extracted core reads 0.38 % to 0.63 % at fast (signoff run in .ci/run of 2026-12-26, commit 8911c84; doc/failures, note on the distortion read through the high-pass transient). The model has no term for the second pair's approach to saturation at ff, 85 C, so it still reads low there, by about a third, and it must not be used for the THD limit at the fast corner.

The fast figures at 50 mVpp read 0.0326 % in a first record, where a 0.0075 % tanh term was expected. The high-pass transient of each amplitude step (17 Hz corner at fast) and a window that lost its last sample to rounding both leaked into the harmonics. The amplitude steps were moved to the phase where the voltage on Cin is zero, and THD is now taken from the DFT of exactly eight periods of samples.
