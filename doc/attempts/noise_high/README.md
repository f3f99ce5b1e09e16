# Noise row: input-referred noise, high range

The row noise_high holds the input-referred noise of the high range, 1 Hz to 5 kHz, to the specification's 5 uVrms at the worst corner. On the drawn design the worst corner is fast, 85 C, where the schematic reads 28.6 uVrms. Three recorded attempts and the analysis below show that the row cannot be met inside the kit's MIM budget on this topology. The row stays printed as unmet with the best figure of the attempts.

## Noise terms

The sg13_lv oxide is about 2 nm, and the input gates draw tunnelling current. Three of the terms follow from that current.

- The pair's tunnelling current carries shot noise, which Cin integrates. Referred to the input, its density is sqrt(2q I)/(2 pi f Cin), so from 1 Hz up it gives about sqrt(2q I)/(2 pi Cin) in all, where I is the sum of the magnitudes of the tunnelling components of both gates. At fast, 85 C the drawn pair draws about 133 pA a side in that sense, which gives 13.1 uV at 20 cells (112.6 pF at bcs).
- The pseudo-resistors carry the net gate current (105 pA a side with the drawn pair), and their noise current is integrated the same way. At a drop of 1 UT to 1.5 UT it lies well above 2qI, and below about 1 UT it tends to the thermal noise of their zero-bias conductance, so it stops falling with the gate current.
- The high-pass corner (G/(2 pi Cin), 7 Hz to 18 Hz at fast, 85 C) lifts every voltage noise at the gate below it, the pair's flicker most, when it is referred to the input.

The pair's flicker falls with its gate area while its tunnelling current grows with it. The pair's channel noise and the rest of the chain add 3 uV to 4 uV.

| Term at fast, 85 C (uVrms) | drawn, 16 cells | drawn, 20 cells | h1t2p60, 20 cells |
|---|---|---|---|
| gate shot | 16.34 | 13.07 | 8.47 |
| pseudo-resistor shot | 20.53 | 16.41 | 9.48 |
| pair flicker | 9.15 | 7.87 | 10.66 |
| pseudo-resistor flicker | 10.86 | 8.67 | 1.68 |
| pair channel | 2.69 | 2.67 | 3.67 |
| total | 28.63 | 23.15 | 16.62 |

## Reachability

The kit's rule MIM.gR recommends at most 174,800 um2 of MIM on a whole chip. With the 7,938 um2 of Cbw in sielu_gain2, Cin can take 20 cells of 64.5 um a side (174,348 um2 in all), which is 125 pF typical and 112.6 pF at bcs.

At that Cin the product of the pair's gate shot noise and its flicker noise at fast, 85 C stayed between 84 uV2 and 134 uV2 for every unit and current of attempt 3. Those two terms alone then add to at least 13 uVrms, before the pseudo-resistors and the channel, whatever the unit. The gate shot term falls as 1/Cin, so two terms of 3.5 uV would need about seven times the 20 cells, or about six times the MIM.gR total for the channel's Cin alone. Attempt 1 agrees. There the row was met from 1.35 nF a side (4.59 uVrms), and its best point (4.20 uVrms at 2 nF a side) needs 15.3 times the rule.

## Records

| Attempt | Record | What changes | Best point inside the MIM budget | Worst figure |
|---|---|---|---|---|
| 1 | attempt1.md | pair unit, pair current and Cin up to 2 nF a side, fast 85 C only | base (drawn) | 28.6 uVrms, fast 85 C |
| 2 | attempt2.md | pseudo-resistor, 20 Cin cells | w2l40 | 21.52 uVrms, fast 85 C |
| 3 | attempt3.md | pair unit, length and current, 20 Cin cells, then with longer pseudo-resistors | h1t2p60 | 16.62 uVrms, fast 85 C |

Every figure is from the schematic. Attempts 2 and 3 ran every point at tt, slow and fast, each at -20 C and 85 C, at the settled gates of benches/lib/hold.sp. Fast, 85 C was the worst corner at every point.

The best figure inside the budget is 16.62 uVrms at fast, 85 C (h1t2p60, schematic), with pair units of 55 um by 1 um, half the input tail current and pseudo-resistor devices of 1 um by 60 um. In `signoff sim` it keeps every other binding row (cmrr on 27 of its 30 samples) but misses the own row settle_recovery (up to 5.9 s against 4 s), because less gate current and more Cin slow the gates' return after a settle release in the same ratio as they lower the noise. The best point of attempt 2 (w2l40, 20 Cin cells and pseudo-resistor devices of 2 um by 40 um) reads 21.53 uVrms and keeps every row that was run on it, settle_recovery included. The stretch row (3.5 uVrms) is further out of reach.

## Point taken into the design

The design now has 3 um by 60 um pseudo-resistor devices, the fix of the CMRR row, at the 16 Cin cells a side of the first build. It reads 26.06 uVrms at fast, 85 C and 19.41 uVrms at fast, -20 C (schematic, settled gates, runs of 2026-12-25). The same devices at 20 cells a side (21.14 uVrms, attempt 2's w3l60) were run on the whole design and kept every gain, bandwidth, headroom, THD, power and start-up row, but 2 of the 30 CMRR samples and 2 of the 10 settle samples gave no figure, because their gates could not be held closely enough or their output still moved at the end of the record, so that point was not kept. The best point of attempt 3 (h1t2p60) misses the settle recovery row and needs 36 more rseg11 strips and a new pair unit in the drawn core.

The records above ran with the first build's 1 um by 20 um pseudo-resistors as the drawn point. The script's drawn point now follows the design, so `make attempt-noise` on a grid gives the figures of the present design, not those recorded.

## Sweep script

benches/sweep/noise_high.tcl writes a variant of sielu_input (and of sielu_bias where a point asks for it) for each point of a grid, runs the noise and ac benches as they stand on it, and tabulates the results in results.md. `make attempt-noise GRID=attempt2` runs one grid into build/attempts/noise_high, two ngspice at a time.

| Option | Effect |
|---|---|
| -out folder | writes the grid into folder instead of build/attempts/noise_high |
| -hold deck | includes deck in place of benches/lib/hold.sp |
| -collect | runs nothing and reads every point of the grid again from its run folders |
| point names | runs only those points, and takes the others from their saved results |

A point takes about two minutes. A point with pseudo-resistor units in series takes about ten, because the operating point falls back to a transient one at every step of the hold below 27 C.
