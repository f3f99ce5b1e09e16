# Crossing corners

`make crossings` runs the ac bench (the input stage, sielu_gain2 and sielu_buffer in the channel) and the startup bench (the bias) once at four corners that lie outside the specification's three, through `benches/crossings/crossings.toml`, which adds the corners to the main configuration. CI does not run it. The passive corners pair the MOS corner with the opposite corner of the rppd and cmim models, so the ratio of R to RD holds while the absolute current and Cin move against the transistors.

| Corner | MOS | Supply, temperature | Resistors, capacitors |
|---|---|---|---|
| slow_cold | ss | 1.1 V, -20 C | wcs |
| fast_low_supply | ff | 1.1 V, 85 C | bcs |
| slow_mos_fast_passives | ss | 1.2 V, 27 C | bcs |
| fast_mos_slow_passives | ff | 1.2 V, 27 C | wcs |

## Results

The drawn core from its extraction (Magic's netlist with each transistor's fingers joined), with the pseudo-resistors' well junctions, and the other blocks from their schematics, from `make crossings` on 2026-12-26 after commit c8a12a2 (run folders build/crossings/CORNER.BENCH). Every row that the two benches judge is met at all four corners. The stretch row highpass_hot (1 Hz) is missed at fast_low_supply and fast_mos_slow_passives, as at the fast corner.

| Corner | Gain, high | Gain, low | Bandwidth | Signal margin | Input tail headroom | Gate hold | High-pass | Start-up | Drop across R |
|---|---|---|---|---|---|---|---|---|---|
| slow_cold | 40.24 dB | 28.20 dB | 8.19 kHz | 15.8 UT | 69.8 mV | 0.68 % | 0.39 Hz | 104.9 us | 2.53 UT |
| fast_low_supply | 40.04 dB | 27.99 dB | 12.06 kHz | 2.16 UT | 199 mV | 0.22 % | 10.3 Hz | 52.2 us | 2.62 UT |
| slow_mos_fast_passives | 40.12 dB | 28.08 dB | 12.10 kHz | 11.8 UT | 157 mV | 0.91 % | 0.60 Hz | 95.0 us | 2.56 UT |
| fast_mos_slow_passives | 40.34 dB | 28.30 dB | 8.16 kHz | 8.36 UT | 295 mV | 0.15 % | 4.93 Hz | 46.8 us | 2.57 UT |

At 27 C and below, the only well current in these runs is ngspice's gmin across the junction diodes on the gates, a current that the circuit does not have. It holds the gates lower, so the high-pass corners of slow_cold and slow_mos_fast_passives read low.

The start-up figure is the worst of the three starts (100 us ramp, 10 ms ramp counted from its end, release from the dead state). No block stopped working and no case was added to the rows. The smallest signal margin is 2.16 UT at fast_low_supply. The ac runs at fast, 1.1 V, 85 C with and without the well junctions read 2.16 UT and 2.95 UT (note on the pseudo-resistor wells in doc/failures), and the same junctions take the row below 2 UT at tt and slow, 85 C in CI. The drawn core's own bench, core_startup, runs in its own configuration at its three corners and is not part of this run. The same target on 2026-12-25, with the core's schematic and no well junctions, gave the same gains within 0.2 dB and a signal margin of 3.24 UT at fast_low_supply.

## Distortion at fast_low_supply

The signal devices have their smallest margin at fast_low_supply, and CI runs the fast corner at 1.3 V only, so `make crossings` also runs the distortion bench there. The bench sizes its input twice, from the gain at 1 mV and then from the fundamental at full swing over the measured window, so the output's fundamental is 300 mVpp here as at the CI corners.

| Corner | Fundamental | THD | Half input | Input times 1.5 | Analysis CPU |
|---|---|---|---|---|---|
| fast_low_supply | 0.3000 Vpp | 0.404 % | 0.094 % at 0.1515 Vpp | 0.975 % at 0.4426 Vpp | 30.4 s |

The specification's 1 % is met. The figures come from `signoff sim benches/crossings/crossings.toml thd --corner fast_low_supply --at vdd=1.1 --at temp=85`, the command that the crossings target runs for this bench (here with an output folder of its own), on 2026-12-26, and `make crossings` after commit c8a12a2 read the same 0.404 %, with the drawn core's extraction (each transistor's fingers merged), the gates' well junctions and the other blocks' schematics. The ac and startup benches were not run again with it. A 200 ms record of the same deck at this point settles to 0.392 % to 0.396 % (failure note on the distortion read through the high-pass transient).
