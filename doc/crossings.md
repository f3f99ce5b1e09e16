# Crossing corners

`make crossings` runs the ac bench (sielu_input, sielu_gain2 and sielu_buffer in the channel) and the startup bench (sielu_bias) once at four corners that lie outside the specification's three, through `benches/crossings/crossings.toml`, which adds the corners to the main configuration. CI does not run it. The passive corners pair the MOS corner with the opposite corner of the rppd and cmim models, so the ratio of R to RD holds while the absolute current and Cin move against the transistors.

| Corner | MOS | Supply, temperature | Resistors, capacitors |
|---|---|---|---|
| slow_cold | ss | 1.1 V, -20 C | wcs |
| fast_low_supply | ff | 1.1 V, 85 C | bcs |
| slow_mos_fast_passives | ss | 1.2 V, 27 C | bcs |
| fast_mos_slow_passives | ff | 1.2 V, 27 C | wcs |

## Results

Schematic of every block, with the 3 um by 60 um pseudo-resistors and the drawn core's gate loads, from `make crossings` on 2026-12-25 (run folders build/crossings/CORNER.BENCH). Every row that the two benches judge is met at all four corners. The stretch row highpass_hot (1 Hz) is missed at fast_low_supply and fast_mos_slow_passives, as at the fast corner.

| Corner | Gain, high | Gain, low | Bandwidth | Signal margin | Input tail headroom | Gate hold | High-pass | Start-up | Drop across R |
|---|---|---|---|---|---|---|---|---|---|
| slow_cold | 40.15 dB | 28.20 dB | 8.19 kHz | 14.4 UT | 49.9 mV | 0.16 % | 0.62 Hz | 103.3 us | 2.53 UT |
| fast_low_supply | 40.13 dB | 28.08 dB | 12.09 kHz | 3.24 UT | 165 mV | 0.08 % | 17.3 Hz | 52.2 us | 2.62 UT |
| slow_mos_fast_passives | 40.10 dB | 28.09 dB | 12.10 kHz | 11.3 UT | 138 mV | 0.27 % | 0.89 Hz | 93.9 us | 2.56 UT |
| fast_mos_slow_passives | 40.36 dB | 28.31 dB | 8.17 kHz | 8.77 UT | 284 mV | 0.05 % | 6.78 Hz | 45.9 us | 2.57 UT |

The start-up figure is the worst of the three starts (100 us ramp, 10 ms ramp counted from its end, release from the dead state). No block stopped working and no case was added to the rows. The drawn core's own bench, core_startup, runs in its own configuration at its three corners and is not part of this run.

## Distortion at fast_low_supply

The signal devices have their smallest margin at fast_low_supply, and CI runs the fast corner at 1.3 V only, so `make crossings` also runs the distortion bench there. The bench sizes its input twice, from the gain at 1 mV and then from the fundamental at full swing over the measured window, so the output's fundamental is 300 mVpp here as at the CI corners.

| Corner | Fundamental | THD | Half input | Input times 1.5 | Analysis CPU |
|---|---|---|---|---|---|
| fast_low_supply | 0.3000 Vpp | 0.404 % | 0.094 % at 0.1515 Vpp | 0.975 % at 0.4426 Vpp | 30.4 s |

The specification's 1 % is met. The figures come from `signoff sim benches/crossings/crossings.toml thd --corner fast_low_supply --at vdd=1.1 --at temp=85`, the command that the crossings target runs for this bench (here with an output folder of its own), on 2026-12-26, with the drawn core's extraction (each transistor's fingers merged), the gates' well junctions and the other blocks' schematics. The ac and startup benches were not run again with it. A 200 ms record of the same deck at this point settles to 0.392 % to 0.396 % (failure note on the distortion read through the high-pass transient).
