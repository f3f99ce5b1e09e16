# Noise row, attempt 2: the pseudo-resistor

Each input gate is tied to VCMI by two branches of pseudo-resistor, and each branch is an antiparallel pair of PMOS devices (1 um by 20 um, well on the gate). The branches carry the net tunnelling current of the input pair, so the gate settles above VCMI by their drop, and their noise current is integrated by Cin like the gate's own shot noise. At the fast corner, 85 C, the pseudo-resistors give the largest term of the drawn design. This attempt changes only the pseudo-resistor, at the largest Cin that the MIM budget allows (20 cells of 64.5 um a side), and keeps the input pair, its current and every other block as drawn.

## Runs

Every figure comes from the schematic, run on 2026-12-25 with `make attempt-noise GRID=attempt2` (benches/sweep/noise_high.tcl). Points base and c20 ran on the design with the second pair's well on VDD and RD2 of 41 segments, the others on the design before that change (well on the tail, RD2 of 42 segments). The change moves the gain and the upper corner, not the noise, and c20 read the same noise in both states to 0.01 uV. Each point is a copy of sielu_input with the Cin cells and the pseudo-resistor devices rewritten. The script runs the noise bench as it stands at tt, slow and fast, each at -20 C and 85 C, and the ac bench at tt 27 C, slow -20 C and fast 85 C. The decks use the header that signoff writes for the corner and the kit's .spiceinit. The supply is the corner's (1.2 V, 1.1 V, 1.3 V).

The gates are held at their settled DC level by benches/lib/hold.sp. A run counts only if the hold ends within 2 % of the gate current, the limit of the own rows ac_gate_hold and noise_gate_hold, and no operating point after the hold falls back to a transient one. A cell marked "not settled" gives the hold's figure instead. Fallbacks inside the hold's search are counted, and no figure comes from them. At slow, 85 C the hold of the earlier state ended c20 and l40 on a reading of the solver's noise (106 % and 110 % of the gate current), and those runs are not used. c20 settled there in its later run, and l40 has no figure at slow, 85 C.

## Grid

| point | pseudo-resistor a gate |
|---|---|
| base | drawn, 16 Cin cells (100 pF typical a side) |
| c20 | drawn, 20 Cin cells (125 pF typical, 112.6 pF at bcs) |
| fwd | forward device of each pair alone |
| b1 | one branch |
| l40 | devices 1 um by 40 um |
| w2l40, w3l60, w4l80 | devices 2/40, 3/60 and 4/80 (um), the drawn W/L on 4, 9 and 16 times the area |
| k2, k3 | two and three units in series a branch, each unit's well on its upper node |
| k2g | two units in series, every well on the gate |

Every point except base uses 20 cells a side, which with Cbw gives 174,348 um2 of cmim against the 174,800 um2 of MIM.gR.

## Results

The worst corner is fast, 85 C at every point. The split is taken there, with the bench's own split by kind and a split by device ("pair flicker" and "pseudo-resistor flicker" are parts of "flicker"). Figures are in uVrms, 1 Hz to 5 kHz, input-referred.

| point | tt -20 C | tt 85 C | slow -20 C | slow 85 C | fast -20 C | fast 85 C | gate shot | pseudo-resistor | flicker | pair flicker | pseudo-resistor flicker |
|---|---|---|---|---|---|---|---|---|---|---|---|
| base | 11.49 | 14.40 | 7.47 | 9.00 | 20.97 | 28.63 | 16.34 | 20.53 | 14.55 | 9.15 | 10.86 |
| c20 | 9.64 | 12.06 | 6.66 | 8.05 | 17.01 | 23.15 | 13.07 | 16.41 | 11.98 | 7.87 | 8.67 |
| fwd | 9.65 | 12.03 | 6.66 | 8.04 | 17.05 | 23.24 | 13.26 | 15.41 | 13.29 | | |
| b1 | 9.85 | 11.79 | 6.70 | 7.91 | 17.86 | 22.45 | 13.65 | 13.60 | 13.32 | | |
| l40 | 9.44 | 11.33 | 6.61 | | 16.20 | 20.51 | 13.64 | 13.52 | 9.26 | | |
| w2l40 | 9.29 | 11.72 | 6.62 | 7.97 | not settled (4.8 %) | 21.52 | 13.16 | 15.65 | 9.08 | | |
| w3l60 | 9.40 | 11.65 | 6.65 | 7.98 | 15.83 | 21.14 | 13.19 | 15.29 | 8.48 | 7.66 | 2.63 |
| w4l80 | 9.39 | 11.62 | not settled (2.8 %) | 8.00 | 15.76 | 20.94 | 13.20 | 15.02 | 8.26 | 7.64 | 1.89 |
| k2 | no DC point | 10.53 | no DC point | 7.52 | 14.33 | 18.69 | 13.94 | 10.90 | 7.92 | | |
| k2g | no DC point | 10.47 | no DC point | 7.53 | no DC point | 18.50 | 14.01 | 10.49 | 7.67 | | |
| k3 | no DC point | 10.13 | no DC point | 7.37 | no DC point | 17.48 | 14.42 | 8.62 | 6.66 | 5.76 | 2.89 |

An empty cell in the device split was not computed, because those runs kept no spectra. The drawn design read 28.66 uVrms at fast, 85 C in `signoff sim` on the same day.

| point | gate rise slow -20 C (mV) | gate rise fast 85 C (mV) | input tail headroom slow -20 C (mV) | high-pass corner fast 85 C (Hz) | gain_high tt, slow, fast (dB) | gain_low tt (dB) |
|---|---|---|---|---|---|---|
| base | 212 | 48 | 51.8 | 17.9 | 40.34, 40.32, 40.39 | 28.29 |
| c20 | 212 | 48 | 52.3 | 14.4 | 40.37, 40.36, 40.43 | 28.33 |
| fwd | 212 | 54 | 52.3 | 14.6 | 40.31, 40.35, 40.17 | 28.27 |
| b1 | 229 | 66 | 35.2 | 13.2 | 40.32, 40.37, 40.19 | 28.27 |
| l40 | 228 | 66 | 35.6 | 13.2 | 40.31, 40.36, 40.18 | 28.26 |
| w2l40 | 213 | 50 | 51.3 | 14.2 | 40.29, 40.35, 40.14 | 28.25 |
| w3l60 | 214 | 51 | 50.0 | 14.0 | 40.25, 40.16, 40.11 | 28.22 |
| w4l80 | not settled (2.8 %) | 52 | not settled | 13.9 | 40.18, not settled, 40.06 | 28.18 |
| k2 | no DC point (about 380, estimated) | 76 | no DC point | 11.3 | 40.33, no DC point, 40.20 | 28.29 |
| k3 | no DC point | 97 | no DC point | 8.9 | no DC point, no DC point, 40.22 | no DC point |

The upper -3 dB frequency at tt read 9.84 kHz for base and c20, and 9.62 kHz to 9.63 kHz for the other points with an ac run there (earlier state).

## Findings

Area takes out the pseudo-resistor's own flicker. The drawn 1/20 devices give 10.9 uV of flicker at fast, 85 C, more than the pair's own, and 4/80 devices of the same W/L bring it to 1.9 uV with the same drop and the same cold headroom. The high-range gain at slow, -20 C reads 0.2 dB below c20 at 3/60, where the two gates settle 0.8 mV apart, while the low range loses 0.04 dB, and 2/40 loses nothing measurable. At 4/80 the gates do not settle within 2 % there (1.2 mV apart), and the unsettled run reads 0.5 dB less. Attempt 3 traces this loss to the settled point rather than to the larger devices' capacitance, which would cost both ranges alike.

The shot noise of the pseudo-resistor is the part that remains, 15 uV at fast, 85 C with any single-unit device. The branch carries the net gate current (105 pA a side) at a drop of only 1.5 UT, so the reverse current of each device and the reverse device of each pair add to the forward current. Halving the conductance (b1, l40) raises the drop and lowers that term to 13.5 uV, and it raises the gate 17 mV more at slow, -20 C, which takes a third of the input tail's 52 mV of headroom there.

Units in series divide the noise current by their number and multiply the drop. k2 and k3 read 18.7 and 17.5 uV at fast, 85 C, where the drop grows from 48 mV to 76 mV and 97 mV. The drop grows the same way at the cold end, where the drawn device already drops 211 mV. k2 rises 1.8 times the drawn rise at fast, -20 C (286 mV against 161 mV) and at tt, 27 C (240 mV against 133 mV, where the tail headroom fell from 213 mV to 106 mV), so at slow, -20 C its gate would sit about 380 mV above VCMI and the input tail would lose about 170 mV against its 52 mV of headroom. The bench finds no DC point for the stacked points at -20 C (k2 has one at fast, -20 C only), because the node between two units is held by picoampere currents like the gate, and the hold reaches the gates only. The stacked points cannot keep gain_high at slow, 1.1 V, -20 C, so none of them is a candidate.

Removing the reverse device (fwd) changes nothing, because the forward device then carries its current at a larger drop.

## Chosen point

No point meets the row. The best point that keeps every other figure of the ac bench is w2l40, with 21.52 uVrms at fast, 85 C (c20 reads 23.15 uVrms and the drawn design 28.63 uVrms). It doubles W and L of every pseudo-resistor device and keeps the drop, the cold headroom (51.3 mV) and the gain. w4l80 reads 20.94 uVrms but has no settled point at slow, -20 C. Even with a noiseless pseudo-resistor the figure at this Cin would stay above 15 uV, because the pair's gate shot noise (13.2 uV) and flicker (7.6 uV) remain. Attempt 3 works on those.

| Element | Drawn | w2l40 |
|---|---|---|
| Cin a side | 16 cap_cmim cells, w=l=64.5u | 20 cells |
| pseudo-resistor devices XMRP1A to XMRN2B | w=1u l=20u | w=2u l=40u |

The point was then run through `signoff sim` on a copy of the project with this sielu_input, on 2026-12-25, schematic, on the design with the second pair's well on VDD. Its noise at fast, 85 C read 21.53 uVrms there, the same as in the sweep.

| Row | Limit | w2l40 | Worst at |
|---|---|---|---|
| noise_high | at most 5 uVrms | 21.53 uVrms (missed) | fast, 85 C |
| gain_high | 39 dB to 41 dB | 40.25 dB to 40.49 dB | fast, 27 C, 1.1 V and slow, 85 C, 1.3 V |
| gain_low | 27 dB to 29 dB | 28.20 dB to 28.45 dB | fast, 27 C, 1.1 V and slow, 85 C, 1.3 V |
| bandwidth_high | at least 5 kHz | 8.08 kHz | slow, 85 C, 1.3 V |
| signal_saturation | at least 2.0 UT | 3.22 UT | fast, 85 C, 1.1 V |
| input_tail_headroom | at least 40 mV | 51.2 mV | slow, -20 C, 1.1 V |
| ac_gate_hold, noise_gate_hold | at most 2 % | 1.09 % | slow, 27 C |
| settle_recovery | at most 4 s, each of 10 samples | 0.51 s to 1.45 s | tt |
| highpass_hot (stretch) | at most 1 Hz | 14.2 Hz (missed) | fast, 85 C |

The point changes no current, so power is that of the drawn design, and THD and CMRR were not run for it.

## Open points

- The stacked points have no figure below 27 C, and their cold rise is an estimate from tt and fast, -20 C.
- Only the ac bench's rows were run for the points. THD, CMRR and power were not run for this grid.
- Everything is schematic.
