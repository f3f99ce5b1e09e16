# Sielu

Sielu is one low-noise biopotential amplifier channel for the analog front end of a wearable patch, on IHP SG13G2 sg13_lv devices (1.1 V to 1.3 V, -20 C to 85 C). It sits in front of the ADC and gives two gains selected by a pin: 40 dB for EEG and 28 dB for ECG and EMG. The channel is an open-loop chain of resistor-loaded PMOS pairs in weak inversion. A constant-gm beta multiplier sets the bias with an rppd resistor R of the same material, width and segment as every load RD, so each stage's gain is a ratio of fingers and segments and follows neither threshold nor temperature. Cascoded mirrors feed every tail.

```
 INP ─┤Cin├─┬─ input pair ─ RD + tap ladder ─ range switches ─ second pair ─ RD2, Cbw ─ followers ─ OUTP
 INN ─┤Cin├─┤  (sielu_input)                                 (sielu_gain2)             (sielu_buffer) ─ OUTN
            └ pseudo-resistors and settle switches to VCMI
 sielu_bias: beta multiplier, start-up, cascode reference ──► VBP, VBPC to every tail
 RANGE, SETTLE ──► kit cells ──► SEL_HIGH, SEL_LOW, settle switches
```

Every analog block is a schematic of kit devices, and the bias and input stage (sielu_core) is also drawn by one Magic script and signed off from its extraction in a configuration of its own. The control logic and the real-number model do not exist yet. Only `SIGNOFF PASS` from `signoff run` is signed off. `signoff/sielu_core.toml` ends `SIGNOFF PASS`, and `signoff/sielu.toml` ends `SIGNOFF OPEN`, with everything that fails listed in `signoff/pending`.

## Results

The channel's figures come from the schematic of every block, with estimated wire loads and, on the core's inner nets, the gate loads that the drawn core's extraction gives, from `signoff run signoff/sielu.toml` in `.ci/run` on a clean clone on 2026-12-25 (the run of `.ci/run` on a clean clone, which takes about 19 minutes on 8 cores). The corners are tt (1.2 V, 27 C), slow (ss, 1.1 V, -20 C, resistors and capacitors at wcs) and fast (ff, 1.3 V, 85 C, at bcs), and the rows add the supplies and temperatures given in the specification's table. Each cell gives the least and the greatest value over those points. The gain, noise and bandwidth rows are the specification's on the extracted core; signoff can't yet map the channel benches' probes onto the extracted core where it sits inside sielu_channel, so the channel runs on the core's schematic and the drawn core's own rows stand in (see below and `signoff/pending`).

| Row | Limit | tt | slow | fast | Bench | Netlist | State |
|---|---|---|---|---|---|---|---|
| gain_high | 39 to 41 dB | 40.19 to 40.35 | 40.15 to 40.37 | 40.13 to 40.29 | ac | schematic | met |
| gain_low | 27 to 29 dB | 28.15 to 28.30 | 28.19 to 28.34 | 28.08 to 28.24 | ac | schematic | met |
| noise_high | at most 5 uVrms | 11.15 to 13.87 | 7.44 to 8.88 | 19.42 to 26.06 | noise | schematic | missed, out of reach by three attempts, pending |
| bandwidth_high | at least 5 kHz | 9.76 to 9.89 kHz | 8.08 to 8.19 kHz | 12.08 to 12.19 kHz | ac | schematic | met |
| thd_low | at most 1 % | 0.38 to 0.64 | 0.31 to 0.62 | 0.78 to 0.91 | thd | schematic | met |
| cmrr | at least 70 dB, worst of 30 samples | 73.54 to 100.6 | | | cmrr | schematic | met |
| power | at most 50 uW | 12.98 | | | power | schematic | met |
| function_typical | at most 1 dB gain error | 0.16 | | | tran | schematic | met |
| function_corners | at most 1 dB gain error | 0.16 | 0.19 | 0.14 | tran | schematic | met |
| startup | at most 200 us | 0 to 86.7 | 0 to 103.3 | 0 to 71.6 | startup | schematic | met |
| model_gain | at most 0.3 dB | | | | model | | not built, pending |
| logic_bench, logic_reset, flow rows | | | | | logic, flow | | not built, pending |
| highpass_hot (stretch) | at most 1 Hz at 85 C | 4.23 | 1.08 | 17.4 | ac | schematic | missed |
| noise_high_stretch (stretch) | at most 3.5 uVrms | as noise_high | | | noise | schematic | missed |

The project adds rows of its own to the same configuration, from the same run.

| Own row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| cmrr_gain_high | every sample 39 to 41 dB | 39.86 to 40.64 | | 39.97 to 40.60 | cmrr |
| cmrr_gain_low | every sample 27 to 29 dB | 27.81 to 28.61 | | 27.91 to 28.56 | cmrr |
| ac_gate_hold | net gate current at most 2 % of its tunnelling current | 0.02 to 0.09 | 0.07 to 0.48 | 0.02 to 0.08 | ac |
| noise_gate_hold | the same at the noise points | 0.04 to 0.09 | 0.14 to 0.16 | 0.02 to 0.04 | noise |
| signal_saturation | signal devices at least 2 UT above saturation, both ranges | 4.87 to 15.1 | 6.09 to 16.7 | 3.24 to 13.4 | ac |
| input_tail_headroom | at least 40 mV | 110 to 319 | 49.9 to 283 | 165 to 380 | ac |
| settle_recovery | every sample within 5 mV in at most 4 s | 0.62 to 7.98 s over 10 samples | | | settle, missed, pending |
| startup_live_bias | drop across R 1.5 to 4 UT at the live operating point | 2.54 to 2.61 | 2.53 to 2.60 | 2.55 to 2.63 | startup |
| startup_reached | every start within 2 % of the live value | 1.000 | 1.000 | 1.000 | startup |
| thd_swing | 0.29 to 0.31 Vpp in the distortion run | 0.294 to 0.297 | 0.295 to 0.298 | 0.294 to 0.296 | thd |

The drawn core's figures come from its extraction, from `signoff run signoff/sielu_core.toml` on 2026-12-25.

| Row | Limit | tt | slow | fast | Bench | Netlist |
|---|---|---|---|---|---|---|
| core_startup | at most 200 us, both temperature ends | 0 to 87.8 | 0 to 105.1 | 0 to 72.2 | core_startup | extracted |
| core_gain_high (own) | 19.40 to 20.00 dB, against 19.70 dB on the schematic | 19.67 | | | core_ac | extracted |
| core_gain_low (own) | 7.36 to 7.96 dB, against 7.66 dB on the schematic | 7.63 | | | core_ac | extracted |

The drawn core has zero DRC errors in the kit's deck and matches its schematic in LVS. It covers 278,445 um2, holds 32 cmim cells of 64.5 um (133,128 um2, inside the kit's MIM.gR total of 174,800 um2 with Cbw), and its extraction adds 7.06 pF of wiring capacitance. The kit rules LU.b (substrate ties within 20 um of N+ outside a well) and the wide-metal spacing rules are checked by the sign-off DRC, which runs the kit's deck. The project does not measure them again in a script of its own, because it does not duplicate a check that signoff makes.

![sielu_core layout](doc/sielu_core_layout.png)

The crossing corners (slow and cold, fast and hot at low supply, and the passives against the transistors) are run by `make crossings` outside CI and recorded in doc/crossings.md. The noise row's three attempts are recorded in doc/attempts/noise_high, and each design failure met has a note in doc/failures.

## Operating point

The input gates float on Cin and are held only by the pseudo-resistors and by picoampere tunnelling currents, and ngspice's Newton iteration finds no DC point for them. The ac, noise and cmrr benches therefore tie each gate through a 1e18 H inductor to a source and move the source until the net current into the gate is zero. The inductor is a short at DC and more than 6e12 ohm from 1 uHz up, so it is an open circuit in every analysed band. Each bench prints the current that the hold still carries at the point used (`hold_p_pa`, `hold_n_pa`) against the gate current at VCMI (`gate_at_vcmi_p_pa`, `gate_at_vcmi_n_pa`), and the own rows ac_gate_hold and noise_gate_hold hold it. No ac, noise or cmrr point takes ngspice's transient fallback, in the search or after it. Gain is read at 300 Hz.

The startup bench starts the bias three times: from a 100 us supply ramp, from a 10 ms ramp (settling counted from its end), and from the dead state at full supply, where the multiplier's pmos gates are held at the supply for the operating point and released. The multiplier leaves its zero-current state by itself on every ramp, so only the last start shows the start-up circuit at work, and the planted fault with the injector disabled fails the startup row there.

The settle bench releases SETTLE 20 ms after power-up and measures the time until the differential output stays within 5 mV of its final level, over ten mismatch samples at tt. The gates climb from VCMI to their own DC level through the pseudo-resistors, which takes seconds, and the transient leaves about 5 mV of wander on the output, so two samples do not recover within the 8 s record, one more takes 4.37 s, and the row is open.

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
| layout/ | the Magic script of the drawn core and its KLayout steps (Cin unit, EXTBlock, picture) |
| benches/ | ngspice decks, one a figure group, the Tcl measurements that they use, the noise sweep (benches/sweep) and the crossing corners (benches/crossings) |
| signoff/ | the locked limits, the two configurations that include them with the project's own rows, and the pending list |
| tests/ | tcltest cases for the measurements, and the planted faults (tests/faults) |
| doc/ | design review, failure notes, recorded attempts, crossing corners, layout picture |

## Use

    make setup sim
    make test

`make setup` installs the Debian packages that the scripts need and checks that ngspice, Magic, KLayout and signoff are present. `make sim` runs every bench of the channel at the typical corner through `signoff sim`, prints the whole results table, and only then exits with an error if a row was missed or not measured (`make sim BENCH=ac CORNER=slow` for one). `make test` runs the measurement tests, draws the core (`make layout`, GDS under build/) and runs `signoff run` on each configuration in `signoff/`. `make crossings` runs the crossing corners, `make attempt-noise GRID=attempt3` repeats a sweep of the noise row, and `make layout-picture` redraws the picture in doc/.

`signoff` is a tool that the project needs and does not contain. Only `SIGNOFF PASS` is signed off.
