# CMRR limited by the pseudo-resistors' offset

The cmrr row read 66.59 dB on its worst mismatch sample at tt, with 9 of 30 samples under the specification's 70 dB (run `signoff sim signoff/sielu.toml cmrr --corner tt --samples 30` of 2026-12-25 into /work/runs/cmrr/bench_tt30, schematic, small-signal bench at the held gates). The leak is the same in both ranges to 0.1 dB in most samples, so common mode turns into differential ahead of the range taps.

## Cause

Common mode reaches each gate through Cin, and each gate's pseudo-resistors return part of it to VCMI. The part returned is G/(jωCin), with G the conductance of that gate's pseudo-resistors, so a difference between the two conductances leaves a differential signal in quadrature with the common mode. In weak inversion G is the pseudo-resistors' current over nUT, and that current is the gate's tunnelling current. The conductance mismatch is therefore the mismatch of the two gate currents, and not that of the pseudo-resistors themselves.

The two gate currents differ because the gates and drains do not sit at one level. A pseudo-resistor's threshold mismatch (0.49 mV per sigma for 1 um by 20 um) moves its gate's DC level, the first stage turns the gate offset into a drain offset ten times larger, and the gate-drain tunnelling current of the pair follows the drain. Held-gate operating points of sample 21 show the coupling: a 1 mV step on GP changes the current into GP by 1.03 nA/V and the current into GN by 0.44 nA/V. The pair's own mismatch splits the drains as well. In sample 29 the gates differ by 0.15 mV and the drains by 2.4 mV at DC, and a 50 Hz common mode leaves 4.6e-4 of itself between the gates, 90 degrees from it. The common-mode response at one gate puts the high-pass corner at 1.0 Hz, so the two conductances differ by 2.2%, which gives 66.6 dB.

The runs below have the mismatch of one group alone, every other device at mm_ok=0, on copies of the netlists (decks of the bench's run /work/runs/cmrr/base_tt30 of 2026-12-25, tt, schematic, run under /work/runs/cmrr/direct). With mm_ok=0 the kit draws no random number for a device, so the later devices get other draws than in the full run, and the groups are compared over samples rather than sample by sample.

| Mismatch on | CMRR by sample (dB) |
|---|---|
| pseudo-resistors only | 70.7 (1), 94.2 (3), 73.3 (4), 78.6 (5), 78.8 (6), 86.2 (7) |
| input pair only | 99.5 (1), 78.1 (3) |
| none | 86.0 (1), 81.3 (4), 81.4 (21) |

With no mismatch at all the figure stays between 81 dB and 88 dB. The operating points leave the two gate currents 0.6% apart at equal gates, which is numerical and sets that floor. The tail, loads, second stage, buffer and bias were not run alone.

Scaling the pseudo-resistors at the same W/L scales the same random draws, so these runs compare sample by sample (decks of /work/runs/cmrr/bench_tt30, tt, schematic):

| Pseudo-resistor unit | Sample 4 | Sample 20 | Sample 21 | Sample 29 |
|---|---|---|---|---|
| 1 um by 20 um | 68.02 | 67.41 | 67.68 | 66.59 |
| 2 um by 40 um |  | 74.86 | 69.12 | 69.61 |
| 3 um by 60 um | 75.88 | 80.01 | 71.84 | 73.41 |
| 4 um by 80 um | 83.35 | 84.71 | 80.61 | 78.89 |

## Fix

Every pseudo-resistor device is 3 um by 60 um. The W/L, and so the zero-bias leakage and the high-pass corner, stay as before, and the threshold mismatch falls to 0.16 mV per sigma. The gates rise about 3.5 mV more (137 mV at tt), and the added gate capacitance takes about 0.05 dB from the gain.

| Run (30 samples, schematic, 2026-12-25) | Worst | Under 70 dB | No figure |
|---|---|---|---|
| tt, 1 um by 20 um, /work/runs/cmrr/bench_tt30 | 66.59 dB | 9 | 0 |
| tt, 3 um by 60 um, /work/runs/cmrr/fix3_tt30 | 71.84 dB | 0 | 0 |
| tt, 4 um by 80 um, /work/runs/cmrr/fix_tt30 | 72.39 dB | 0 | 8 |

The 4 um by 80 um unit leaves the gates' search with more noise in the held currents. In 8 samples it held them only to 0.55% to 124% of the gate current, above the bench's 0.5% limit, and the ac bench's hold reached 3.8% at slow, 1.3 V, 27 C against its own row's 2% (/work/runs/cmrr/fix_ac). The 3 um by 60 um unit holds every tt sample within 0.48%.

The other rows on the same netlists (runs `signoff sim signoff/sielu.toml ac`, `noise --corner fast` and `thd --corner fast` on copies of the project, schematic):

| Row | 1 um by 20 um | 3 um by 60 um |
|---|---|---|
| noise_high, fast, 85 C | 28.63 uVrms | 26.06 uVrms |
| noise_high, fast, -20 C | 20.97 uVrms | 19.41 uVrms |
| gain_high, 27 points | 40.22 dB to 40.47 dB | 40.11 dB to 40.41 dB |
| gain_low, 27 points | 28.18 dB to 28.43 dB | 28.11 dB to 28.37 dB |
| bandwidth_high, lowest | 8077 Hz | 8077 Hz |
| ac hold_pct, largest | 0.78 % | 1.05 % |
| input_tail_headroom, lowest | 51.8 mV (slow, 1.1 V, -20 C) | 50.1 mV (slow, 1.1 V, -20 C) |
| thd_low, fast, worst | 0.89 % (85 C) | 0.91 % (85 C) |

The flicker term of the noise at fast, 85 C falls from 14.6 uV to 9.9 uV with the larger pseudo-resistors, which more than pays for their gate capacitance. Power does not move (12.98 uW at tt).

At fast, 85 C the mismatch samples' gains stay within both gain rows (39.99 dB to 40.64 dB and 27.94 dB to 28.59 dB, /work/runs/cmrr/fix3_fast30). The CMRR there reads 63.8 dB on the worst sample, because the gate current is three times that at tt, and 11 of the 30 samples are held only to 0.5% to 2.2%. The specification holds CMRR at typical only.

## Notes on the bench

The small-signal bench needs the held gate currents to about 0.1%, because a holding current of a fraction r of the gate current moves the leak by about r f_hp/(50 Hz). At the default tolerances the held currents carry 0.1 pA to 0.2 pA of noise, and at abstol 1e-14 or below some operating points land in a false state. The bench uses abstol 1e-13, reltol 1e-6 and vntol 1e-9 throughout, and gives no CMRR for a sample held less closely than 0.5%. With the default tolerances for the bracket and abstol 1e-14 for the secant steps (/work/runs/cmrr/base_tt30) the search fell into the transient operating point in 6 of 30 samples (gain 10 dB to 21 dB), and one sample failed. With the bench's tolerances (/work/runs/cmrr/bench_tt30) neither happened.

A transient from the held point, with the gates then free, agrees only roughly (decks under /work/runs/cmrr/tran, schematic). For sample 4 it read 66.1 dB to 67.6 dB with a 2 mV common mode (bench 68.02 dB), but for sample 29 the output drifted from the held point's 25 mV offset to 43 mV and the figure moved with it. With a 20 mV common mode both samples read about 74 dB, because the pseudo-resistors rectify the common mode and move the gates. The earlier transient bench, which starts the gates on VCMI, read 71.30 dB and 70.20 dB for these samples.

With the gate search of the final benches and the drawn core's gate loads in the channel benches, the 30 tt samples read 73.54 dB at worst and every one is held within 0.5 % (`.ci/run` of 2026-12-25).
