# Noise row, attempt 1: input pair and Cin at the fast corner

The input-referred noise of the high range (noise_high, at most 5 uVrms from 1 Hz to 5 kHz) is set at the fast corner by three things. The input pair's gate tunnelling current flows through the pseudo-resistors, and the shot noise of both is integrated by Cin. The pair's own flicker noise falls with gate area, while its tunnelling current grows with it. The pair's channel noise falls with its current. This attempt sweeps the pair's unit device, the pair's current and Cin to find whether the row can be met on this topology, and at what cost.

## Runs

Every noise figure comes from the schematic at the fast corner (ff MOS, resistors and capacitors at bcs, 1.3 V, 85 C), simulated with plain ngspice 45 outside signoff. The decks use the header that signoff writes (model libraries, corner sections, the configuration's options) and the kit's .spiceinit. The diode section is dio_ff, which has no effect because the channel contains no diode. The gain and power figures come from the same kind of run at tt (1.2 V, 27 C, typical libraries). The table was made by the sweep script of that time on the netlists and benches of commit f9af592 (RD2 of 42 segments). That script took the benches' own integration and file reading (benches/lib/measure.tcl) in place of its copies, and point s2c2 run again with it on 2026-12-25 gave the same row and the same tt checks to every printed digit. It has since moved to benches/sweep/noise_high.tcl, which runs every point at the settled operating point of benches/lib/hold.sp at all six noise corners. `make attempt-noise GRID=attempt1` runs this grid there. That run was not made for this record, and its figures would differ from the table below, because the gate hold and the wire load estimates have changed since.

Each point is a copy of sielu_input in which only the swept groups are rewritten: the Cin cells, the pair's units, the tail units with their cascodes, RD and the tap ladder. RD and the ladder scale against the tail current in whole segments, so the drain level, VCMI and the stage gain stay as drawn.

| Tail units | Pair current a side (tt) | RD | Ladder half | Tap from the centre |
|---|---|---|---|---|
| 4 | 1 uA | 22 segments | 176 segments | 44 segments |
| 8 | 2 uA | 11 segments | 88 segments | 22 segments |
| 16 | 4 uA | two 11-segment chains in parallel | 8 such pairs | 2 such pairs |

Three figures are given for every point.

- (a) is the noise bench as it stands. Its op line and the operating point that `.noise` repeats each either converge by Newton iteration or fall back to the 1 ms transient operating point, and the column "(a) fallbacks" counts the fallbacks. A fallback op line left the gates 210 mV to 265 mV above VCMI, where the pseudo-resistors carry several times the gate current and every term below the resulting high-pass corner is inflated. Where `.noise` fell back as well, (a) reads 8 to 22 times (c). Where `.noise` converged, (a) reads within 3 % of (c), except at s2l6c2, which reads 10 % low for a reason that was not found.
- (b) is the estimate that the architecture's section "Gate current and noise" describes. The gate term is sqrt(2q(Ig + Ipseudo), both sides)/(2 pi Cin), integrated from 1 Hz to 5 kHz at the true DC point. Ig is the sum of the magnitudes of the pair's tunnelling components (igs, igd, igb), because igs and igd flow in opposite directions and each carries its own shot noise. Ipseudo is the current in the four pseudo-resistor devices of one gate. The flicker, channel and remaining terms are taken from (c), because a fallback inflates them through its high-pass corner (the pair's flicker at cin1000 is 4.8 uV in (c) and 19.1 uV in (a)).
- (c) is `.noise` at the true DC point. Both gates are held by 1e12 H to a source at the DC level, which is a short at DC and an open circuit against Cin at 1 Hz (6 Tohm against 0.18 Gohm at 900 pF). This is the figure the choice is made on.

The DC level of the gates is found with both gates held by one source and swept from 0.3 V to 0.9 V in 10 mV steps, and the zero of the net gate current (tunnelling plus pseudo-resistors plus settle switches) is interpolated. Finer steps were tried and make ngspice fall back to its transient operating point at more sweep points. The held operating point of (c) must then carry less than 5 % of the gate current, and at every point it carried 0.3 pA to 4.5 pA against 120 pA to 430 pA. Two numerical measures were needed for this and are used only in the probe and held decks. The kit's cmim cell puts a 55 mohm series resistor at its top plate, and 160 or more of them on the gate node left up to 8 pA of rounding error in the DC gate current, so these decks connect the cells the other way round, which is the same series branch in every analysis (a check at cin1000 read 6.2100 uV and 6.2099 uV of held noise in the two orientations). Newton did not converge at some points with abstol at 1e-15, so these decks run at 1e-12.

The terms are split per frequency: every output contribution is divided by the gain at its own frequency before the band is summed. "gate" is the pair's tunnelling shot noise (igs, igd). "pseudo-resistor" is every term of the pseudo-resistor devices and the settle switches. "flicker" and "channel" belong to the pair, and the pair's igig term, which is its induced gate noise and reads flat when referred to the input, is counted with the channel. "rest" is everything else (loads, ladder, second stage, followers, bias, electrodes).

## Grid

| Variable | Values |
|---|---|
| unit device (W/L, fingers of 11 um) | 110/2 (as drawn), 110/4, 220/4, 220/6, 330/6 |
| units a side | 2 |
| tail units (pair current) | 4 (as drawn), 8, 16 |
| Cin a side | 16, 48, 160, 240 and 320 cells of 64.5 um (0.1, 0.3, 1.0, 1.5 and 2.0 nF typical) |

The 220/4 and 330/6 units keep the drawn unit's W/L of 55, so the inversion coefficient stays as drawn (gm UT/ID 0.78 at fast, 85 C). Fifteen points were run, each with two `.noise` analyses (30 in all). The first points were run more than once while the script was being debugged, and the table holds the final run of each.

## Results

Cin is given at bcs, the supply current is that of the whole channel at the fast corner, and every noise figure is in uVrms.

| point | unit W/L (um) | units a side | tail units | Cin (pF) | Vg - VCMI (mV) | Ig, Ipseudo a side (pA) | (a) | (a) fallbacks | (b) | (c) | gate | pseudo-resistor | flicker | channel | rest | supply (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| base | 110/2 | 2 | 4 | 90 | 47 | 120, 73 | 28.6 | 0 | 21.85 | 28.60 | 15.50 | 22.07 | 8.68 | 2.39 | 3.13 | 14.6 |
| cin300 | 110/2 | 2 | 4 | 270 | 47 | 120, 73 | 10.9 | 1 | 8.86 | 10.91 | 5.25 | 7.47 | 5.26 | 2.39 | 1.50 | 14.6 |
| cin1000 | 110/2 | 2 | 4 | 900 | 47 | 120, 73 | 66.1 | 2 | 5.87 | 6.20 | 1.62 | 2.31 | 4.81 | 2.45 | 1.19 | 14.6 |
| cin2000 | 110/2 | 2 | 4 | 1801 | 47 | 120, 73 | 5.7 | 1 | 5.60 | 5.69 | 0.82 | 1.16 | 4.79 | 2.46 | 1.17 | 14.6 |
| l4 | 110/4 | 2 | 4 | 900 | 64 | 145, 116 | 5.6 | 1 | 4.99 | 5.67 | 1.97 | 2.94 | 3.45 | 2.50 | 1.23 | 14.6 |
| s2 | 220/4 | 2 | 4 | 900 | 71 | 268, 141 | 5.5 | 0 | 4.66 | 5.53 | 2.47 | 3.31 | 2.47 | 2.42 | 1.26 | 14.6 |
| s3 | 330/6 | 2 | 4 | 900 | 88 | 429, 219 | 6.4 | 0 | 4.87 | 6.48 | 3.19 | 4.59 | 1.75 | 2.41 | 1.36 | 14.6 |
| s2u8 | 220/4 | 2 | 8 | 900 | 86 | 316, 207 | 49.5 | 2 | 4.63 | 6.19 | 2.82 | 4.40 | 2.55 | 1.74 | 1.21 | 17.3 |
| s2u16 | 220/4 | 2 | 16 | 900 | 104 | 369, 328 | 172.1 | 2 | 4.99 | 7.95 | 3.27 | 6.44 | 2.78 | 1.28 | 1.26 | 22.8 |
| l4u16c2 | 110/4 | 2 | 16 | 1801 | 98 | 289, 283 | 5.1 | 1 | 4.31 | 5.12 | 1.41 | 2.91 | 3.51 | 1.41 | 1.19 | 22.8 |
| s2u16c2 | 220/4 | 2 | 16 | 1801 | 104 | 369, 328 | 4.7 | 0 | 3.55 | 4.76 | 1.67 | 3.28 | 2.48 | 1.30 | 1.11 | 22.8 |
| s2c15 | 220/4 | 2 | 4 | 1351 | 71 | 268, 141 | 4.5 | 1 | 4.11 | 4.59 | 1.67 | 2.23 | 2.42 | 2.44 | 1.20 | 14.6 |
| s2c2 | 220/4 | 2 | 4 | 1801 | 71 | 268, 141 | 4.2 | 0 | 3.91 | 4.20 | 1.26 | 1.68 | 2.41 | 2.45 | 1.18 | 14.6 |
| s2u8c2 | 220/4 | 2 | 8 | 1801 | 86 | 316, 207 | 4.1 | 0 | 3.59 | 4.17 | 1.44 | 2.24 | 2.43 | 1.77 | 1.11 | 17.3 |
| s2l6c2 | 220/6 | 2 | 4 | 1801 | 86 | 301, 205 | 3.9 | 1 | 3.76 | 4.31 | 1.44 | 2.23 | 1.99 | 2.48 | 1.20 | 14.6 |

The gain and power were run on the drawn design and on the chosen point only (ac and power bench decks with the variant included, tt, schematic, plain ngspice).

| point | gain_high (dB) | gain_low (dB) | f3db_high (kHz) | power (uW) |
|---|---|---|---|---|
| base | 40.27 | 28.22 | 9.62 | 12.98 |
| s2c2 | 40.47 | 28.43 | 9.61 | 12.98 |

## Chosen point

Point s2c2 gives 4.20 uVrms by (c), 3.91 uVrms by (b) and 4.2 uVrms by (a), where both operating points of the noise bench converged by Newton iteration. It keeps the drawn current and changes only the unit device and Cin.

| Element | Drawn | s2c2 |
|---|---|---|
| pair units XMP1, XMP2, XMN1, XMN2 | w=110u l=2u ng=10 | w=220u l=4u ng=20 |
| tail units, RD, ladder | 4 units, 22 segments | unchanged |
| Cin a side | 16 cap_cmim cells, w=l=64.5u (100 pF) | 320 cells, w=l=64.5u (2.0 nF typical, 1.80 nF at bcs) |
| CWIP, CWIN (bottom plate and routing estimate) | 1 pF | 20 pF |

The high-range gain at tt reads 40.47 dB against 40.27 dB as drawn, and power is unchanged.

## Reachability and cost

On the schematic at the fast corner, 5 uVrms is reached with the 220/4 unit from about 1.5 nF a side (4.59 uV) and is missed at 1 nF (5.53 uV). At 2 nF the terms are nearly balanced (flicker 2.41 uV, channel 2.45 uV, pseudo-resistor 1.68 uV, gate 1.26 uV, rest 1.18 uV), so no single change moves the total much. The cost is in three places.

- Cin takes 320 cmim cells, 1.33 mm2 a side against 0.067 mm2 as drawn.
- The gates settle through the pseudo-resistors once the settle switches open. From the slope of the probe sweep, their common-mode conductance is 4.6 nS a side at fast, 85 C, which gives a time constant of 0.39 s with 1.8 nF against 32 ms as drawn. The gate current and that conductance fall at lower temperature, so the time constant is longer there (not run).
- The pair's unit no longer matches the bias pair's unit in W and L, only in W/L, so the gain follows the ratio principle only as closely as n and the inversion coefficient of the two units agree. The tt gain above is the only check that was run.

More tail current does not help. It raises VSG, and with it the overlap tunnelling current and the gate's rise above VCMI, and the pseudo-resistor term grows faster than the channel term falls (s2, s2u8 and s2u16 read 5.53, 6.19 and 7.95 uV at 1 nF). Larger units trade the same way (s3 reads 6.48 uV). The pseudo-resistor term is about twice its 2qI value in amplitude, from the pseudo-resistors' own flicker and gate terms and their bias of 1.5 UT to 3.4 UT, which is why (b) reads below (c) at every point. The stretch row (3.5 uV) is not reached by any point here, and the pseudo-resistor is the next thing to change.

## MIM budget

The kit's rule MIM.gR allows 174,800 um2 of MIM on a whole chip, and the channel's cmim (Cin on both sides and the 7,938 um2 of Cbw in sielu_gain2) must stay inside it. Cin can then grow to about 83,400 um2 a side, which is 20 cells of 64.5 um (174,348 um2 in all). Only the base point of this attempt lies inside the rule. The chosen point s2c2 needs 2,670,498 um2, 15.3 times the rule, and even cin300 (48 cells, 407,322 um2) breaks it, so none of the points that meet the row can be built.

## Open points

- Only the fast corner at 85 C was run. The slow corner and -20 C were not run, and nothing is extracted.
- The noise bench reports (a), which is met at s2c2 because Newton iteration found the DC point there. It read 66 uV at cin1000, 50 uV at s2u8 and 172 uV at s2u16, where it fell back twice. The row's figure is not trustworthy until the floating gates have a DC operating point in the bench.
- When this sweep was run, the noise bench's split by kind scaled every term by one ratio for the whole band and counted the pair's igig as gate shot noise. At the base point it gave 6.4 uV of pair channel noise and 12.6 uV of pair flicker, where the per-frequency split gives 2.4 uV and 8.7 uV. The bench has since taken up the per-frequency split with igig counted as channel noise.
- The pair's saturation margin (VSD - VDSsat) at the true DC point at fast, 85 C is 3.8 UT for the 220/4 unit and 3.1 UT as drawn. The ac bench at tt printed a smallest margin of 0.23 UT, among the source units, for both.
