# Crossing corners

`make crossings` runs the ac bench (sielu_input, sielu_gain2 and sielu_buffer in the channel) and the startup bench (sielu_bias) once at four corners that lie outside the specification's three, through `benches/crossings/crossings.toml`, which adds the corners to the main configuration. CI does not run it. The passive corners pair the MOS corner with the opposite corner of the rppd and cmim models, so the ratio of R to RD holds while the absolute current and Cin move against the transistors.

| Corner | MOS | Supply, temperature | Resistors, capacitors |
|---|---|---|---|
| slow_cold | ss | 1.1 V, -20 C | wcs |
| fast_low_supply | ff | 1.1 V, 85 C | bcs |
| slow_mos_fast_passives | ss | 1.2 V, 27 C | bcs |
| fast_mos_slow_passives | ff | 1.2 V, 27 C | wcs |

## Results

Schematic of every block, from `make crossings` on 2026-12-25 (run folders build/crossings/CORNER.BENCH). Every row that the two benches judge is met at all four corners. The stretch row highpass_hot (1 Hz) is missed at fast_low_supply and fast_mos_slow_passives, as at the fast corner.

| Corner | Gain, high | Gain, low | Bandwidth | Signal margin | Input tail headroom | Gate hold | High-pass | Start-up | Drop across R |
|---|---|---|---|---|---|---|---|---|---|
| slow_cold | 40.32 dB | 28.28 dB | 8.19 kHz | 15.6 UT | 51.8 mV | 0.76 % | 0.63 Hz | 48.2 us | 2.53 UT |
| fast_low_supply | 40.23 dB | 28.18 dB | 12.10 kHz | 3.13 UT | 169 mV | 0.08 % | 17.8 Hz | 52.3 us | 2.62 UT |
| slow_mos_fast_passives | 40.23 dB | 28.19 dB | 12.10 kHz | 12.1 UT | 140 mV | 0.10 % | 0.90 Hz | 48.7 us | 2.56 UT |
| fast_mos_slow_passives | 40.44 dB | 28.39 dB | 8.17 kHz | 8.56 UT | 290 mV | 0.03 % | 7.14 Hz | 41.9 us | 2.57 UT |

The start-up figure is the worst of the three starts (100 us ramp, 10 ms ramp counted from its end, release from the dead state). No block stopped working and no case was added to the rows. The drawn core's own bench, core_startup, runs in its own configuration at its three corners and is not part of this run.
