# Sielu

Sielu is one low-noise biopotential amplifier channel for the analog front end of a wearable patch, on IHP SG13G2 sg13_lv devices (1.1 V to 1.3 V, -20 C to 85 C). It sits in front of the ADC and gives two gains selected by a pin: 40 dB for EEG and 28 dB for ECG and EMG. The channel is an open-loop chain of resistor-loaded PMOS pairs in weak inversion. A constant-gm beta multiplier sets the bias with an rppd resistor R of the same material, width and segment as every load RD, so each stage's gain is a ratio of fingers and segments and follows neither threshold nor temperature. Cascoded mirrors feed every tail.

```
 INP ─┤Cin├─┬─ input pair ─ RD + tap ladder ─ range switches ─ second pair ─ RD2, Cbw ─ followers ─ OUTP
 INN ─┤Cin├─┤  (sielu_input)                                 (sielu_gain2)             (sielu_buffer) ─ OUTN
            └ pseudo-resistors and settle switches to VCMI
 sielu_bias: beta multiplier, start-up, cascode reference ──► VBP, VBPC to every tail
 RANGE, SETTLE ──► kit cells ──► SEL_HIGH, SEL_LOW, settle switches
```

This is the first transistor-level build. Every analog block is a schematic of kit devices, nothing is drawn yet, and the control logic and the real-number model do not exist yet. Only `SIGNOFF PASS` from `signoff run` is signed off; the build now ends `SIGNOFF OPEN`, with everything that fails listed in `signoff/pending`.

## Results

Figures from the schematic (every block as transistors, estimated wire loads), made by `signoff run signoff/sielu.toml` from `.ci/run` on a clean clone on 2026-12-25 (SIGNOFF OPEN, 3 min 2 s). The corners are tt (1.2 V, 27 C), slow (ss, 1.1 V, -20 C, resistors and capacitors at wcs) and fast (ff, 1.3 V, 85 C, at bcs), and the rows add the supplies and temperatures given in the specification's table. Each cell gives the least and the greatest value over those points.

| Row | Limit | tt | slow | fast | Bench | Netlist | State |
|---|---|---|---|---|---|---|---|
| gain_high | 39 to 41 dB | 40.20 to 40.30 | 40.26 to 40.37 | 40.03 to 40.25 | ac | schematic, spice/sielu_channel.spice | met |
| gain_low | 27 to 29 dB | 28.16 to 28.25 | 28.23 to 28.32 | 27.98 to 28.20 | ac | schematic, spice/sielu_channel.spice | met |
| noise_high | at most 5 uVrms | 59.05 to 59.28 | 7.47 to 8.25 | 20.96 to 28.63 | noise | schematic, spice/sielu_channel.spice | missed, pending |
| bandwidth_high | at least 5 kHz | 9.58 to 9.83 kHz | 7.90 to 8.04 kHz | 11.89 to 11.96 kHz | ac | schematic, spice/sielu_channel.spice | met |
| thd_low | at most 1 % | 0.48 to 0.62 | 0.32 to 0.62 | 0.74 to 1.42 | thd | schematic, spice/sielu_channel.spice | missed at fast, 85 C, pending |
| cmrr | at least 70 dB, worst of 30 samples | 65.95 to 74.19 | | | cmrr | schematic, spice/sielu_channel.spice | missed, pending |
| power | at most 50 uW | 12.98 | | | power | schematic, spice/sielu_channel.spice | met |
| function_typical | at most 1 dB gain error | 0.16 | | | tran | schematic, spice/sielu_channel.spice | met |
| function_corners | at most 1 dB gain error | 0.16 | 0.25 | 0.25 | tran | schematic, spice/sielu_channel.spice | met |
| startup | at most 200 us | 42.3 to 49.3 | 48.3 to 55.4 | 37.6 to 44.4 | startup | schematic, spice/sielu_channel.spice | met |
| model_gain | at most 0.3 dB | | | | model |  | not built, pending |
| logic_bench, logic_reset, flow rows | | | | | logic, flow |  | not built, pending |
| highpass_hot (stretch) | at most 1 Hz at 85 C | 14.1 | 0.89 | 17.9 | ac | schematic, spice/sielu_channel.spice | missed at tt and fast |
| noise_high_stretch (stretch) | at most 3.5 uVrms | as noise_high | | | noise | schematic, spice/sielu_channel.spice | missed |

The project adds rows of its own to the same configuration, from the same run.

| Own row | Limit | Figures | Bench | Netlist |
|---|---|---|---|---|
| cmrr_gain_high | every sample 39 to 41 dB | 39.82 to 40.62 dB at tt | cmrr | schematic, spice/sielu_channel.spice |
| cmrr_gain_low | every sample 27 to 29 dB | 27.82 to 28.63 dB at tt | cmrr | schematic, spice/sielu_channel.spice |
| startup_live_bias | drop across R 1.5 to 4 UT at the live operating point | 2.53 to 2.63 UT | startup | schematic, spice/sielu_channel.spice |
| startup_reached | end of the ramp within 2 % of the live value | 1.000 at every corner | startup | schematic, spice/sielu_channel.spice |
| thd_swing | 0.29 to 0.31 Vpp in the distortion run | 0.292 to 0.297 V | thd | schematic, spice/sielu_channel.spice |

The first of the three recorded attempts on noise_high (doc/attempts/noise_high) sweeps the input pair's unit and Cin up to 2 nF a side at fast, 85 C, and reaches 4.20 uVrms from the schematic by `.noise` at a DC operating point with 220/4 pair units and 2.0 nF a side; that point is not yet taken into the design. The noise bench also splits the input noise by kind and by block at each frequency of its spectra.

A limit of the simulator shapes these figures. ngspice finds no DC operating point with both input gates floating at most points, and then falls back to a transient operating point of 1 ms, where the gates are far from their DC level. The midband gain is therefore taken at the peak of the response, and the transient benches hold SETTLE from power-up and release it at 5 ms, as the control logic will after reset, which gives them a DC operating point. The cmrr bench measures each mismatch sample in a transient of 1.7 s whose gates settle to their DC level before the signal starts. The high-pass corner and the gate-related noise terms still come from the fallback operating point except at fast, 85 C, and noise_high is listed with that reason. The design notes in doc/failures give the runs.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.1 V to 1.3 V |
| INP, INN | input | electrodes, AC-coupled through Cin |
| OUTP, OUTN | output | to the ADC's 2 pF differential sampling load; OUTP - OUTN has the sign of INP - INN |
| RANGE | input | 1 selects 40 dB, 0 selects 28 dB |
| SETTLE | input | 1 closes the settle switches, which tie both input gates to VCMI |

## Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block: sielu_bias, sielu_input, sielu_core, sielu_gain2, sielu_buffer, sielu_rseg11, sielu_channel |
| benches/ | ngspice decks, one a figure group, and the Tcl measurements that they use |
| signoff/ | the locked limits, the configuration that includes them with the project's own rows, and the pending list |
| tests/ | tcltest cases for the measurements |
| doc/ | design review, failure notes, recorded attempts |

## Use

    make setup sim
    make test

`make setup` installs the Debian packages that the scripts need and checks that ngspice and signoff are present. `make sim` runs every bench at the typical corner through `signoff sim` and prints the results table (`make sim BENCH=ac CORNER=slow` for one). `make test` runs the measurement tests and `signoff run` on each configuration in `signoff/`. `make attempt-noise` repeats the recorded sweep of the noise row.

`signoff` is a tool that the project needs and does not contain. Only `SIGNOFF PASS` is signed off.
