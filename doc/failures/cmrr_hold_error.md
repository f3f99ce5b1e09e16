# CMRR inside the error of the gates' hold

The cmrr bench holds each input gate through 1e18 H to a source and measures at the level where the net current into the gate is zero. It used to take the last reading of the held current and give no CMRR for a sample held to more than 0.5 % of its gate current. A hold error moves the common-mode leak, so the figure of a sample held to just under 0.5 % could be a few dB off, while the row read 73.27 dB against its 70 dB limit on the schematic.

Every run below was made on 2026-12-26 with the drawn core from its extraction under KLU (Magic's netlist, with each transistor's fingers joined in the runs after 04:20) and the other blocks as schematics (netlist: extracted core), at tt (1.2 V, 27 C) unless it names the fast corner.

## Cause

On the extraction a single reading of the held current is not a measurement of the hold. On sample 1 of the run below, with one gate stepped by 10 uV at a time about the searched level (throwaway deck build/work/cmrr/exp/s1_sweep, without the well junctions), the readings jumped between -1.03 % and +4.07 % of the gate current, while the true current moves by 0.04 % for each step. The common-mode leak moved smoothly with the level over the same steps, from -141 ppm at -200 uV to +12 ppm at +200 uV (quadrature part, referred to the input). No operating point of that sweep fell back to a transient one. In a copy with the Cin cells replaced by plain capacitors of the same value (build/work/cmrr/exp/s1_nor), the readings scattered by about 0.3 %, so most of the scatter is rounding in the 55 mohm series resistors of the 16 Cin cells on each gate node. An operating point that does fall back to a transient one leaves the gates off their sources, and its reading means nothing. With the well junctions in the fixture, about one operating point in six fell back in an early version of the fit on sample 1.

A search that stops at the first reading under its tolerance therefore stops on noise, and the 0.5 % gate judged the noise. The unchanged bench on the extraction, without the well junctions, gave a CMRR for 12 of 30 samples only (69.28 dB to 91.92 dB). The other 18 were held to 0.56 % to 12.6 % by their last reading, and sample 8 ended on a transient operating point with a high-range gain of 18.06 dB (run `signoff sim signoff/sielu.toml cmrr --corner tt --samples 30 -j 2`, folder build/work/cmrr/base_tt30).

How a hold error moves the CMRR was measured on the two lowest samples of the fixed bench. The fitted zero was kept, and one gate's source was moved by the level that gives a known share of its gate current, with the low range's CMRR read at each point (throwaway decks build/work/cmrr/exp/hs5 and hs12 from the run below, with the well junctions):

| Hold error on one gate | Sample 5, p moved | Sample 5, n moved | Sample 12, p moved | Sample 12, n moved |
|---|---|---|---|---|
| -2 % | 70.03 dB | 94.08 dB | 88.67 dB | 70.09 dB |
| -1 % | 72.33 dB | 80.38 dB | 87.91 dB | 73.05 dB |
| -0.5 % | 73.44 dB | 77.49 dB | 81.09 dB | 75.10 dB |
| 0 | 75.08 dB | 75.08 dB | 77.28 dB | 77.28 dB |
| +0.5 % | 78.12 dB | 72.93 dB | 74.70 dB | 81.02 dB |
| +1 % | 80.23 dB | 71.62 dB | 73.55 dB | 86.28 dB |
| +2 % | 89.51 dB | 69.44 dB | 70.87 dB | 88.47 dB |

The leak's quadrature part moves in proportion to the hold error, by 70 ppm to 85 ppm for each percent on one gate, and the two gates move it in opposite senses. Near 70 dB, where the leak is 316 ppm, 0.5 % on one gate is therefore about 1 dB, and 0.5 % on both gates in opposite senses about 2 dB. The old gate allowed that, and the scatter of the readings allowed several times more.

## Fix

The bench no longer trusts a single reading. The search runs at a 5 % tolerance and only brackets the zero. The bench then holds the gates at 24 points about the search's result, up to 2.1 mV off on each gate, plus the result itself, and fits a plane to each gate's readings against both levels. Points whose gates are more than 1 uV off their sources (transient operating points) are dropped, and so are readings more than 3 sigma off the plane, in three passes. The zero of both planes is the point used, and a zero more than 1.5 mV from the centre is fitted again about itself, three times at most. The fit gives each gate's level at the zero with its standard error, 0.02 mV to 0.14 mV over 29 of the 30 samples.

At the zero the bench measures both ranges as before, and the low range again with each gate moved by 0.5 mV. The post scales those two moves of the leak by the gates' standard errors, adds them in quadrature, doubles the result and grows the leak by it. The sample's cmrr_db is the CMRR with that grown leak, its cmrr_high_db and cmrr_low_db are the CMRR at the zero, and cmrr_error_db is the difference. Each sample also prints cmrr_hold_pct, twice the standard error of the held current at the zero in percent of the gate current. An operating point that falls back to a transient one at the zero is tried again up to three times, each 2 uV higher than the last, and a sample still off its sources gives no figure. A sample whose search read a gate current at VCMI that is not positive started from a VCMI read in a transient operating point and gives no CMRR either.

| Run (30 samples, tt, extracted core, well junctions) | Result |
|---|---|
| CMRR at the zero, 29 samples | 75.08 dB to 97.76 dB |
| cmrr_error_db | 1.83 dB to 17.84 dB, 1.83 dB and 2.04 dB on the two lowest samples |
| cmrr_db | 73.04 dB (sample 5) to 84.02 dB |
| cmrr_hold_pct | 0.17 % to 0.73 % |
| fits needing more than one round | 5 of 29 |
| cmrr_gain_high, cmrr_gain_low | 39.74 dB to 40.57 dB, 27.78 dB to 28.52 dB |
| sample 14 | search started from a transient operating point (gate current at VCMI -2.56 pA), no CMRR |
| CPU | 34 min 45 s for 30 samples (69.5 s a sample), 17 min 37 s on two cores |

The run is `signoff sim signoff/sielu.toml cmrr --corner tt --samples 30 -j 2` (folder build/work/cmrr/fit_tt30). The check on the gate current at VCMI was added to the post after it, and the post run again on the run's files. The unchanged bench took 24 min 43 s for its 30 samples (49.4 s a sample), and sample 1 of it 51.2 s of CPU outside signoff (41.6 s with the well junctions). The fixed bench took 56.6 s on sample 1, which needs one round, and 173 s on sample 5, which needs four, and gave the same figures as in the run. The bound is widest on the best samples, whose leak is smallest, and about 2 dB at 75 dB.

Sample 1 fitted from two different search results (tolerances of 2 % and 5 %, throwaway deck build/work/cmrr/exp/w1_new and the run above) placed the zero 0.055 mV and 0.067 mV apart and read 91.53 dB and 88.59 dB, each within the other's bound (7.58 dB and 6.69 dB).

## Sample 14

Sample 14 gave no figure in that run. The shared search reads VCMI from its first operating point, and there that point fell back to a transient one, so the search and the fit started from a wrong level. The fit settled about 155 mV above the true VCMI, against about 124 mV in the other samples, and the held current still read about -21 pA there (build/work/cmrr/exp/hs14). The search (benches/lib/hold_search.sp, shared by the ac, noise, cmrr and model benches) now checks that both gates sit on their sources at each of its first two operating points, takes such a point again with the sources 2 mV higher, three times at most, and prints the remaining slip (hold_vcmi_slip_v, hold_gate_slip_v). In the rerun of the first 14 samples after that change (`signoff sim signoff/sielu.toml cmrr --corner tt --samples 14 -j 6`, folder build/work/lead/cmrr14) both points of every sample were DC points on the first try, and sample 14 read 79.86 dB (91.91 dB at the zero, cmrr_error_db 12.05 dB). Why its first point fell back in the earlier run and not in this one was not found. The ac bench at tt, 1.2 V, 27 C gave the same figures to every printed digit before and after the change.

At the fast corner, where the gain rows also run the cmrr bench, every sample gave both gains within their rows (39.18 dB to 40.43 dB and 27.78 dB to 28.40 dB), in 24 min 35 s of CPU for 30 samples (run `signoff sim signoff/sielu.toml cmrr --corner fast --samples 30 -j 2`, folder build/work/cmrr/fit_fast30, with the well junctions).
