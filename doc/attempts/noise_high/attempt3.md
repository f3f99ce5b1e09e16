# Noise row, attempt 3: the input pair at the largest Cin

The input pair sets three of the noise terms at once. Its gate tunnelling current gives shot noise that Cin integrates, the same current flows through the pseudo-resistors and sets their noise and their drop, and its flicker noise falls with gate area while the tunnelling current grows with it. This attempt sweeps the pair's unit device, its length and its current at the largest Cin that the MIM budget allows (20 cells of 64.5 um a side, 174,348 um2 of cmim with Cbw), first with the drawn pseudo-resistor and then with the longer pseudo-resistor devices of attempt 2.

## Runs

Every figure comes from the schematic, run on 2026-12-25 with `make attempt-noise GRID=attempt3` (benches/sweep/noise_high.tcl) on the design with the second pair's well on VDD and RD2 of 41 segments. The runs, the corners and the settled gates are those of attempt 2. Every run of this grid settled within 2 % with benches/lib/hold.sp, except the slow, -20 C runs of three points with long pseudo-resistors (marked "not settled" below), and no operating point fell back to a transient one, in the hold's search or after it.

Each point is a copy of sielu_input with the Cin cells, the pair's units, the tail units and their cascodes, RD and the tap ladder rewritten. RD and the ladder scale against the tail current in whole segments, so the drain level, VCMI and the stage gain stay as drawn. Where the unit's W/L changes, the bias pair's 18 units take the pair's unit too ("bias unit" below), so that the signal pair and the bias unit stay at one current density.

## Grid

| point | pair unit (W/L, um) | tail units (pair current a side at tt) | bias unit | pseudo-resistor devices |
|---|---|---|---|---|
| c20 | 110/2 (drawn) | 4 (1 uA) | drawn | 1/20 (drawn) |
| t2 | 110/2 | 2 (0.5 uA) | drawn | 1/20 |
| t8 | 110/2 | 8 (2 uA) | drawn | 1/20 |
| h1 | 55/1 | 4 | drawn | 1/20 |
| h1t2 | 55/1 | 2 | drawn | 1/20 |
| h2b | 55/2 | 4 | pair unit | 1/20 |
| w5l4b | 55/4 | 4 | pair unit | 1/20 |
| w5l4t2b | 55/4 | 2 | pair unit | 1/20 |
| l4b | 110/4 | 4 | pair unit | 1/20 |
| l4t2b | 110/4 | 2 | pair unit | 1/20 |
| s2 | 220/4 | 4 | drawn | 1/20 |
| h1p40 | 55/1 | 4 | drawn | 1/40 |
| h1p2l80 | 55/1 | 4 | drawn | 2/80 |
| h1t2p60 | 55/1 | 2 | drawn | 1/60 |
| h1t2p80 | 55/1 | 2 | drawn | 1/80 |
| h1t2p2l160 | 55/1 | 2 | drawn | 2/160 |

Every point keeps two units a side and two pseudo-resistor branches a gate. The last five points were added once the first eleven had run, to spend the cold headroom that the small unit gives on the pseudo-resistors.

## Results

The worst corner is fast, 85 C at every point. The split is taken there, in uVrms, 1 Hz to 5 kHz, input-referred.

| point | tt -20 C | tt 85 C | slow -20 C | slow 85 C | fast -20 C | fast 85 C | gate shot | pseudo-resistor | flicker | thermal | pair flicker | pseudo-resistor flicker |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| c20 | 9.64 | 12.06 | 6.66 | 8.05 | 17.01 | 23.15 | 13.07 | 16.41 | 11.98 | 2.67 | 7.87 | 8.67 |
| t2 | 9.17 | 11.50 | 6.74 | 8.21 | 15.51 | 21.17 | 11.68 | 15.54 | 10.04 | 3.68 | 7.20 | 6.57 |
| t8 | 10.67 | 13.24 | 7.05 | 8.35 | 19.39 | 26.27 | 14.73 | 17.72 | 15.11 | 1.99 | 9.02 | 11.80 |
| h1 | 10.30 | 13.28 | 9.34 | 11.49 | 13.99 | 20.88 | 8.71 | 14.74 | 13.08 | 2.66 | 12.19 | 4.50 |
| h1t2 | 10.33 | 13.28 | 9.60 | 11.76 | 13.44 | 20.21 | 7.87 | 14.44 | 12.49 | 3.67 | 11.87 | 3.61 |
| h2b | 9.27 | 11.94 | 7.52 | 9.20 | 14.26 | 20.87 | 10.04 | 15.39 | 11.39 | 2.71 | 9.41 | 6.20 |
| w5l4b | 10.93 | 13.49 | 7.60 | 8.83 | 18.49 | 25.59 | 13.14 | 17.74 | 15.02 | 2.82 | 8.99 | 11.84 |
| w5l4t2b | 9.39 | 11.86 | 7.05 | 8.45 | 15.15 | 21.51 | 10.99 | 15.99 | 10.75 | 3.75 | 7.36 | 7.66 |
| l4b | 11.93 | 14.43 | 7.58 | 8.62 | 21.61 | 28.55 | 15.98 | 18.91 | 16.81 | 2.77 | 7.54 | 14.72 |
| l4t2b | 10.27 | 12.62 | 6.94 | 8.15 | 18.06 | 23.98 | 13.78 | 16.95 | 11.97 | 3.75 | 6.11 | 9.95 |
| s2 | 13.76 | 16.19 | 8.03 | 8.97 | 26.46 | 33.03 | 20.25 | 20.19 | 19.74 | 2.77 | 6.63 | 18.00 |
| h1p40 | 10.23 | 12.64 | 9.34 | 11.33 | 13.69 | 18.27 | 9.09 | 11.45 | 11.69 | 2.66 | 11.24 | 2.89 |
| h1p2l80 | 10.23 | 12.56 | not settled (2.8 %) | 11.34 | 13.53 | 17.77 | 9.13 | 10.81 | 11.33 | 2.67 | 11.16 | 1.31 |
| h1t2p60 | 10.26 | 12.43 | 9.60 | 11.56 | 13.13 | 16.62 | 8.47 | 9.48 | 10.87 | 3.67 | 10.66 | 1.68 |
| h1t2p80 | 10.25 | 12.32 | not settled (2.8 %) | 11.54 | 13.08 | 16.15 | 8.62 | 8.61 | 10.68 | 3.67 | 10.51 | 1.33 |
| h1t2p2l160 | 10.30 | 12.34 | not settled (2.4 %) | 11.61 | 13.04 | 15.96 | 8.65 | 8.05 | 10.64 | 3.71 | 10.55 | 0.57 |

The own rows input_tail_headroom (at least 40 mV) and signal_saturation (at least 2.0 UT) bound the points. The ac bench ran at tt 27 C, slow -20 C and fast 85 C only.

| point | gate current fast 85 C (pA) | gate rise slow -20 C, fast 85 C (mV) | input tail headroom slow -20 C (mV) | signal margin fast 85 C (UT) | high-pass corner fast 85 C (Hz) | gain_high tt, slow, fast (dB) | gain_low tt (dB) |
|---|---|---|---|---|---|---|---|
| c20 | 104 | 212, 48 | 52.3 | 3.13 | 14.4 | 40.37, 40.36, 40.43 | 28.33 |
| t2 | 83 | 203, 40 | 79.6 | 2.00 | 13.7 | 40.55, 40.51, 40.53 | 28.50 |
| t8 | 134 | 222, 57 | 22.7 | 4.34 | 15.1 | 40.03, 39.88, 40.09 | 27.99 |
| h1 | 51 | 192, 30 | 66.3 | 2.72 | 7.5 | 40.37, 40.37, 40.35 | 28.32 |
| h1t2 | 42 | 186, 25 | 90.7 | 1.68 | 7.2 | 40.53, 40.52, 40.38 | 28.49 |
| h2b | 68 | 205, 38 | 34.3 | 3.74 | 8.3 | 40.35, 40.34, 40.36 | 28.32 |
| w5l4b | 117 | 229, 58 | -17.1 | 5.28 | 10.6 | 40.22, 40.22, 40.22 | 28.17 |
| w5l4t2b | 81 | 214, 44 | 17.0 | 3.89 | 9.3 | 40.84, 40.81, 40.86 | 28.80 |
| l4b | 160 | 234, 65 | 8.6 | 4.51 | 16.3 | 40.18, 40.19, 40.23 | 28.14 |
| l4t2b | 117 | 222, 52 | 40.0 | 3.20 | 15.2 | 40.54, 40.52, 40.59 | 28.50 |
| s2 | 231 | 238, 71 | 28.4 | 3.82 | 26.1 | 40.12, 40.11, 40.16 | 28.08 |
| h1p40 | 51 | 209, 46 | 49.1 | 3.25 | 7.1 | 40.36, 40.33, 40.39 | 28.32 |
| h1p2l80 | 50 | not settled, 48 | not settled | 3.30 | 6.9 | 40.29, not settled, 40.35 | 28.29 |
| h1t2p60 | 41 | 212, 48 | 65.0 | 2.44 | 6.6 | 40.53, 40.13, 40.51 | 28.49 |
| h1t2p80 | 41 | not settled, 55 | not settled | 2.62 | 6.4 | 40.53, not settled, 40.52 | 28.48 |
| h1t2p2l160 | 41 | not settled, 55 | not settled | 2.66 | 6.3 | 40.45, not settled, 40.44 | 28.41 |

The upper -3 dB frequency at tt read 9.84 kHz with four tail units and 9.72 kHz with two.

## Findings

Smaller units win at this Cin. A quarter of the drawn area at the drawn W/L (h1, 55/1) halves the gate current, and the gate shot noise falls from 13.1 uV to 8.7 uV while the pair's flicker rises from 7.9 uV to 12.2 uV. Four times the area (s2) reads 33.0 uV. The balance lies near h1 because Cin is small, which is the opposite of attempt 1, where Cin was 1.8 nF and the larger units won.

Length does not help here. A longer unit at the same current runs at a higher inversion coefficient, so VSG and with it the overlap tunnelling grow (160 pA at l4b against 104 pA), the high-pass corner rises, and the input tail loses its cold headroom (8.6 mV at l4b, -17 mV at w5l4b).

Half the current (t2, h1t2) lowers VSG by nUT ln 2, which cuts the gate current by a fifth and gives the cold tail 27 mV to 24 mV more headroom. The channel noise rises from 2.7 uV to 3.7 uV, and the source sits lower against the drains at fast, 85 C, so signal_saturation reads 2.00 UT at t2 and 1.68 UT at h1t2. Twice the current (t8) reads 26.3 uV.

Below about 50 pA of gate current the pseudo-resistors' drop is only 1 UT, their noise approaches the thermal noise of their zero-bias conductance, and it stops falling with the gate current (14.7 uV at h1 against 16.4 uV at c20). The small units therefore leave room, in cold headroom, for the lower-conductance pseudo-resistors that attempt 2 could not afford with the drawn pair. With half the current and a third of the drawn conductance (h1t2p60) the gate rises 48 mV at fast, 85 C instead of 25 mV, the pseudo-resistor term falls from 14.4 uV to 9.5 uV, the high-pass corner from 7.2 Hz to 6.6 Hz, and the cold gate rise comes back to the drawn 212 mV, which leaves 65 mV of tail headroom. The higher gate at the hot end also lifts the pair's source, and signal_saturation at fast, 85 C rises from 1.68 UT to 2.44 UT.

With pseudo-resistors longer than 40 um the hold settles the gates at slow, -20 C only to 1.7 % to 2.8 % of their current, so h1p2l80, h1t2p80 and h1t2p2l160 have no settled point there (more than the rows' 2 %). The two gates then sit 0.8 mV to 1.8 mV apart (0.02 mV at c20). The hold stops on the current into each gate, and at cold these pseudo-resistors leave the difference of the two gates so weakly held that a few tens of femtoamperes move it by millivolts. A copy of the hold that ends on the best point of its secant settled h1t2p80 there to 0.9 % and left the gates 1.75 mV apart all the same. The high-range gain at slow, -20 C reads 0.4 dB below tt at h1t2p60 (1.1 mV apart) and 0.2 dB to 0.9 dB below in the unsettled runs, while the low range stays within 0.1 dB. The first stage gives that offset a gain of ten, and the second pair compresses under it in the high range only. A loading of the gates by the larger devices would cost both ranges alike, so the loss is taken as an error of the settled point, which a hold with a tolerance on the gates' difference would remove. No such hold was run, and the gain at slow, -20 C must be checked wherever these devices are used.

## Chosen point

Point h1t2p60 gives 16.62 uVrms at fast, 85 C, the worst corner, against 28.63 uVrms for the drawn design and 23.15 uVrms for the drawn design at 20 cells. It is the best figure whose gates settle within 2 % at every run and which keeps input_tail_headroom and signal_saturation at the three points of the ac bench. The checks below show that it keeps every other binding row (cmrr on 27 of its 30 samples) but misses the own row settle_recovery. h1t2p2l160 (15.96 uVrms, pseudo-resistor devices of 320 um2) and h1t2p80 (16.15 uVrms) read lower but have no settled point at slow, -20 C.

| Element | Drawn | h1t2p60 |
|---|---|---|
| Cin a side | 16 cap_cmim cells, w=l=64.5u | 20 cells |
| pair units XMP1, XMP2, XMN1, XMN2 | w=110u l=2u ng=10 | w=55u l=1u ng=5 |
| tail | four source units with their cascodes (2 uA at tt) | two (1 uA) |
| RD | 22 segments | 44 segments |
| tap ladder | 16 sielu_rseg11 a half, taps 44 segments from the centre | 32 a half, taps 88 segments from the centre |
| pseudo-resistor devices | w=1u l=20u | w=1u l=60u |

The bias pair and the second stage stay as drawn. The pair's unit is a quarter of the bias unit at the same W/L and carries half its current, so the gain follows the ratio principle only as far as n and the inversion coefficient of the two units agree.

The point was then run through `signoff sim` on a copy of the project with this sielu_input, on 2026-12-25, schematic, at every corner, supply and temperature that the rows ask for.

| Row | Limit | h1t2p60 | Worst at |
|---|---|---|---|
| noise_high | at most 5 uVrms | 16.62 uVrms (missed) | fast, 85 C |
| gain_high | 39 dB to 41 dB | 40.13 dB to 40.65 dB | slow, -20 C, 1.1 V and slow, 85 C, 1.3 V |
| gain_low | 27 dB to 29 dB | 28.29 dB to 28.61 dB | fast, 85 C, 1.1 V and slow, 85 C, 1.3 V |
| bandwidth_high | at least 5 kHz | 8.00 kHz | slow, 85 C, 1.3 V |
| thd_low | at most 1 % | 0.66 % | fast, 85 C |
| power | at most 50 uW | 11.76 uW | tt |
| signal_saturation | at least 2.0 UT | 2.43 UT | fast, 85 C, 1.1 V |
| input_tail_headroom | at least 40 mV | 65.0 mV | slow, -20 C, 1.1 V |
| ac_gate_hold, noise_gate_hold | at most 2 % | 1.73 % | slow, -20 C |
| cmrr | at least 70 dB, worst of 30 samples | 78.4 dB worst of 27 samples | tt, sample 8 |
| cmrr_gain_high, cmrr_gain_low | 39 dB to 41 dB, 27 dB to 29 dB | 40.34 dB to 40.80 dB, 28.29 dB to 28.79 dB (27 samples) | |
| settle_recovery | at most 4 s, each of 10 samples | 1.81 s to 5.88 s in 8 samples (missed), 2 samples still moving 5 mV in the record's last 2 s | tt |
| highpass_hot (stretch) | at most 1 Hz | 6.6 Hz (missed) | fast, 85 C |

The cmrr bench gave no figure for samples 6, 25 and 28, because its hold ended at 1.3 %, 1.9 % and 1.0 % of the gate current, above the 0.5 % that the bench asks for. signoff/pending gives 65.95 dB as the worst of 30 samples for the drawn design, so the lower and better matched pseudo-resistor conductance helps CMRR, as the architecture expects.

The point misses settle_recovery, which the drawn design meets (0.50 s to 2.88 s over the same ten samples, doc/failures/settle_recovery_resolution.md). After a settle release each gate climbs from VCMI to its settled level by its own tunnelling current charging Cin, so the climb takes about Cin times the rise over the gate current (1.4 s at tt for h1t2p60 against 0.4 s as drawn), and the last approach has a time constant of Cin nUT over the gate current (0.34 s against 0.11 s). Every change that lowers the noise here, less gate current and more Cin, slows that recovery by the same ratio. The point can only be taken together with a settle that ties the gates to their settled level (a buffered replica gate) instead of VCMI.

## Reachability

For every unit and current the product of the pair's gate shot noise and its flicker noise at fast, 85 C stays between 84 uV2 (t2) and 134 uV2 (s2), 93 uV2 at h1t2. Those two terms alone then add to at least 13 uVrms, before the pseudo-resistor, the channel and the rest, whatever the unit, and 5 uVrms cannot be reached inside the MIM budget on this topology. The gate shot term falls as 1/Cin, so reaching a product of 12.5 uV2 (two equal terms of 3.5 uV) takes about seven times the 20 cells, or six times the MIM.gR total, which agrees with attempt 1 (4.59 uVrms from 1.35 nF a side).

## Open points

- Everything is schematic. The drawn core has the drawn pair, 16 Cin cells and the drawn R array, so the point needs the pair's units, four more Cin cells a side and 36 more sielu_rseg11 elements (RD and ladder) in the layout.
- settle_recovery is missed at the chosen point, and the settle to the settled gate level is not built.
- The gain at slow, -20 C of the points with long pseudo-resistors depends on how closely the hold brings the two gates together, and no hold with a tolerance on their difference was run.
- The cmrr bench gave no figure for three of its 30 samples.
