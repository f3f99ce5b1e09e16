# Distortion read through the high-pass transient

The distortion bench started the 100 Hz tone at full swing at power-up, released the settle switches at 5 ms at a zero crossing of the input, and took THD over two periods from 10 ms. At fast, 85 C it read 0.82 % at 1.3 V, while the same circuit settles to about 0.36 %. The floor did not fall with the swing, and at half the swing the bench still read 0.58 %.

Cause: at the release both gates stand on VCMI, but the steady signal that Cin and the pseudo-resistors pass to each gate leads the input and is not zero at the input's zero crossing. The difference decays with the coupling time constant. In a 200 ms record of the earlier deck at fast, 85 C, 1.3 V, the output carried an offset of 7.4 mV over 10 ms to 20 ms, about 5 % of the fundamental's amplitude, which halved about every 11 ms (a time constant near 16 ms). A decaying offset has a component at every harmonic of a two-period window. It also moves the second pair's operating point, so the third harmonic stays high until the offset has gone. Over 40 ms to 50 ms, with 1.2 mV of offset left, the third harmonic was still 20 % above its value after 130 ms. At -20 C on the tt and slow corners the step was too small to matter (table below).

Fix: the distortion bench now starts the tone at the settle release and lets it rise over half a period as a raised cosine. For a coupling corner well below 100 Hz, the offset that a rising tone leaves on the gate follows the integral of the envelope's slope against the cosine of the tone, which is zero for this rise. At the 16 ms time constant of fast, 85 C about a sixth of the step is left (1.2 mV of output offset over 10 ms to 20 ms against 7.4 mV). The record is 40 ms, and THD and the swing are taken over two periods from 20 ms. A second sizing step at full swing over the same window sets the fundamental to 300 mVpp within 0.1 %, where the gain at 1 mV left it 0.8 % to 1.8 % short because of the stage's compression and the earlier leak.

## Check against a long record

Copies of the decks that signoff generated at fast, 85 C, with the 300 mVpp and half-swing records extended to 200 ms, were run by ngspice outside signoff on 2026-12-26. The netlist is the one that signoff/sielu.toml simulates: the drawn core's extraction with each transistor's fingers merged, the gates' well junctions, and the other blocks' schematics. The late figure is the range over four two-period windows from 100 ms to 200 ms. The fundamental still grows by 0.9 % from the bench's window to 200 ms, which alone raises a third-order THD by about 2 %.

| Supply | Swing | Bench window (20 ms to 40 ms) | 100 ms to 200 ms | Earlier deck, 10 ms to 30 ms | Earlier deck, 130 ms to 200 ms |
|---|---|---|---|---|---|
| 1.3 V | 300 mVpp | 0.379 % | 0.371 % to 0.375 % | 0.816 % | 0.356 % to 0.357 % (at 297 mVpp) |
| 1.3 V | 151 mVpp | 0.099 % | 0.097 % to 0.100 % | | |
| 1.1 V | 300 mVpp | 0.403 % | 0.392 % to 0.396 % | 0.827 % | 0.377 % to 0.379 % (at 297 mVpp) |
| 1.1 V | 151 mVpp | 0.100 % | 0.100 % to 0.106 % | | |

The bench's window reads 1 % to 3 % above the late record at 300 mVpp, about the spread between neighbouring windows of the late record. The earlier window read 2.2 to 2.3 times the late value.

## Earlier and new figures at every corner

Earlier figures: the earlier deck and post script run as a bench of a throwaway configuration that includes signoff/sielu.toml (`signoff sim CONFIG thd_old --corner CORNER --at temp=T`). New figures: `signoff sim signoff/sielu.toml thd --corner CORNER`. Both on 2026-12-26, on the same netlist as the long records, at the corner's supply.

| Corner | Temperature | Earlier THD | Earlier swing | New THD | New swing | Earlier against new |
|---|---|---|---|---|---|---|
| tt | -20 C | 0.635 % | 0.2953 V | 0.647 % | 0.2999 V | 0.98 |
| tt | 85 C | 0.365 % | 0.2971 V | 0.336 % | 0.3000 V | 1.09 |
| slow | -20 C | 0.640 % | 0.2945 V | 0.666 % | 0.2998 V | 0.96 |
| slow | 85 C | 0.317 % | 0.2977 V | 0.320 % | 0.3001 V | 0.99 |
| fast | -20 C | 0.698 % | 0.2948 V | 0.632 % | 0.2999 V | 1.10 |
| fast | 85 C | 0.816 % | 0.2965 V | 0.380 % | 0.3000 V | 2.15 |

Where the coupling corner is low (tt and slow at -20 C, slow at 85 C) the earlier figures were low by up to 4 %, because their swing fell 0.8 % to 1.8 % short of 300 mVpp. At tt, 85 C and fast, -20 C they were about 10 % high, and at fast, 85 C more than twice the circuit's distortion. The whole `signoff sim` of one point at fast, 85 C took 32 s of CPU, against 23 s for the earlier deck, run one after the other. The bench prints its five transients' analysis time as `thd_cpu_s`, 26 s in that run and 45 s to 62 s a point when six points shared the machine with other work.

## What the window does not wait for

The settle leaves both gates on VCMI, and their common mode then drifts toward its own level far more slowly than the coupling transient decays. Records of the new deck extended to 200 ms in the same way at tt, 85 C, 1.2 V and at fast, -20 C, 1.3 V show no decaying offset, but their THD rose steadily from 0.337 % and 0.632 % in the bench's window to 0.354 % and 0.656 % over 180 ms to 200 ms and was still rising. At tt, 85 C the gates' mean stood 3 mV to 6 mV below VCMI during the window and 24 mV below at 200 ms, still falling by about 1.4 mV every 20 ms. The bench's figure is therefore the distortion with the gates near VCMI, a few percent below the settled circuit's at those corners, and a bench long enough to settle the gates would take seconds of transient a point. A settle that drives each gate to its own level would remove this drift as well.
