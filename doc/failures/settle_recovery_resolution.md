# Settle recovery is limited by the transient's resolution of the gates

The settle bench releases SETTLE at 20 ms and records the output for 8 s. The first version took the final level from the held-gate DC point and asked for 1 mV. At tt, sample 1 the output ended 5 mV from that level although the gates had stopped moving after 1.5 s (runs `signoff sim signoff/sielu.toml settle --corner tt --samples 2` of 2026-12-25, schematic).

Cause: at reltol=1e-4 the transient resolves each gate to about 50 uV, and the gain of 100 ahead of the output turns that into about 5 mV. The output also wanders by up to 2 mV in the last seconds. A transient at reltol=1e-5 stops with timestep too small at the release edge, and trtol=1 leaves the wander unchanged. With the trapezoidal method one of ten samples also stopped at the release edge, so the bench uses gear.

Fix: the final level is the mean of the record's last two seconds, which must stay within the band, and the band is 5 mV (50 uV at the input in the high range). Over the ten tt samples the output recovers in 0.50 s to 2.88 s (run `signoff sim signoff/sielu.toml settle` of 2026-12-25, schematic). The slowest samples are those with the largest final offset, and in them the output also wanders by about 3 mV after the main recovery, so the figure of such a sample is good to about a second. A 0.1 s moving average, tried on the same records, did not remove the wander. At slow, -20 C the output of one sample still wandered between -12 mV and -45 mV over the 8 s, so the recovery is stated only at tt, where the mismatch samples run.

## With the 3u by 60u pseudo-resistors

Once every pseudo-resistor became 3 um by 60 um for the CMRR row, the settle steps shrank to 2 mV to 13 mV, because the gates' DC levels match better, and the output's wander after the main recovery stayed near 5 mV. Three of the ten tt samples then still moved by 5 mV to 9 mV in the last two seconds and read as the record's 7.98 s, one recovered in 4.97 s, and the other six in 0.34 s to 1.84 s (runs `signoff sim signoff/sielu.toml settle` and `signoff run signoff/sielu.toml` of 2026-12-25, schematic). With the drawn core's gate loads added in the channel benches, two samples read 7.98 s (7.4 mV and 8.6 mV still moving), one 4.37 s, and seven 0.62 s to 2.83 s (`.ci/run` of 2026-12-25). After the switch drivers moved from the channel into the benches, which changes the order of the mismatch draws, two samples read 7.98 s (14.0 mV and 12.8 mV still moving over the last 2 s) and eight 0.41 s to 2.86 s (`.ci/run` of 2026-12-26). On the earlier sample 2, gear with reltol 1e-5, with abstol 3e-14, and with both, left the output moving by 6.3 mV, 5.2 mV and 5.7 mV. With 20 Cin cells a side two of ten samples gave no figure. The row stays open with these figures. A settle that drives the gates to their settled level, from a buffered replica of one pair unit with its own pseudo-resistor, would remove the recovery itself and is the next step.
