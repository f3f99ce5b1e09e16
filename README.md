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

Figures from the schematic (every block as transistors, estimated wire loads), made by `signoff run signoff/sielu.toml` and by `signoff sim signoff/sielu.toml BENCH --corner CORNER` on 2026-12-25. The corners are tt (1.2 V, 27 C), slow (ss, 1.1 V, -20 C, resistors and capacitors at wcs) and fast (ff, 1.3 V, 85 C, at bcs), and the rows add the supplies and temperatures given in the specification's table.

| Row | Limit | tt | slow | fast | Bench | State |
|---|---|---|---|---|---|---|
| gain_high | 39 to 41 dB | 40.56 to 40.68 | 40.66 to 40.76 | 40.30 to 40.64 | ac | met |
| gain_low | 27 to 29 dB | 28.52 to 28.64 | 28.60 to 28.72 | 28.25 to 28.60 | ac | met |
| noise_high | at most 5 uVrms | 14.4 to 87.3 | 8.5 to 9.0 | 21.0 to 28.6 | noise | missed, pending |
| bandwidth_high | at least 5 kHz | 9.18 to 9.41 kHz | 7.56 to 7.68 kHz | 11.37 to 11.58 kHz | ac | met |
| thd_low | at most 1 % | 0.57 to 0.60 | 0.32 to 0.56 | 0.69 to 2.15 | thd | missed at fast, 85 C, pending |
| cmrr | at least 70 dB, worst of 30 samples | 25.4 | | | cmrr | missed, pending |
| power | at most 50 uW | 12.98 | | | power | met |
| function_typical | at most 1 dB gain error | 0.55 | | | tran | met |
| function_corners | at most 1 dB gain error | 0.55 | 0.64 | 0.05 | tran | met |
| startup | at most 200 us | 42 to 49 | 48 to 55 | 38 to 44 | startup | met |
| model_gain | at most 0.3 dB | | | | model | not built, pending |
| logic_bench, logic_reset, flow rows | | | | | logic, flow | not built, pending |
| highpass_hot (stretch) | at most 1 Hz at 85 C | 4.32 | 1.08 | 17.9 | ac | missed |
| noise_high_stretch (stretch) | at most 3.5 uVrms | as noise_high | | | noise | missed |

The project adds rows of its own to the same configuration.

| Own row | Limit | Figures | Bench |
|---|---|---|---|
| cmrr_gain_high | every sample 39 to 41 dB | 21.6 to 41.1 dB at tt | cmrr |
| cmrr_gain_low | every sample 27 to 29 dB | 25.4 to 29.0 dB at tt | cmrr |
| startup_live_bias | drop across R 1.5 to 4 UT at the live operating point | 2.53 to 2.63 UT | startup |
| startup_reached | end of the ramp within 2 % of the live value | 1.000 | startup |
| thd_swing | 0.29 to 0.31 Vpp in the distortion run | 0.286 to 0.297 V | thd |

Two limits of the simulator shape these figures. ngspice finds no DC operating point with both input gates floating at most points, and then falls back to a transient operating point of 1 ms, where the gates are far from their DC level. The midband gain is therefore taken at the peak of the response, and the transient benches hold SETTLE from power-up and release it at 5 ms, as the control logic will after reset, which gives them a DC operating point. The high-pass corner, the gate-related noise terms and the mismatch rows still come from the fallback operating point except at fast, 85 C, and are listed with that reason. The design notes in doc/failures give the runs.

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
