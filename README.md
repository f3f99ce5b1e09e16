# Sielu

Sielu is one low-noise biopotential amplifier channel for the analog front end of a wearable patch, on IHP SG13G2 sg13_lv devices (1.1 V to 1.3 V, -20 C to 85 C). It sits in front of the ADC and gives two gains selected by a pin: 40 dB for EEG and 28 dB for ECG and EMG. The channel is an open-loop chain of resistor-loaded PMOS pairs in weak inversion. A constant-gm beta multiplier sets the bias with an rppd resistor R of the same material, width and segment as every load RD, so each stage's gain is a ratio of fingers and segments and follows neither threshold nor temperature. Cascoded mirrors feed every tail.

```
 INP ─┤Cin├─┬─ input pair ─ RD + tap ladder ─ range switches ─ second pair ─ RD2, Cbw ─ followers ─ OUTP
 INN ─┤Cin├─┤  (sielu_input)                                 (sielu_gain2)             (sielu_buffer) ─ OUTN
            └ pseudo-resistors and settle switches to VCMI
 sielu_bias: beta multiplier, start-up, cascode reference ──► VBP, VBPC to every tail
 CLK, RST_N, RANGE, SETTLE ──► sielu_ctrl ──► SEL_HIGH, SEL_LOW, settle switches
```

Every analog block is a schematic of kit devices, and the bias and input stage (sielu_core) is also drawn by one Magic script and signed off from its extraction in a configuration of its own. The control logic (sielu_ctrl) is synthesisable SystemVerilog, taken through the kit's stock OpenROAD flow. A real-number SystemVerilog model of the whole channel takes its parameters from the transistors at each corner. doc/datasheet.md is the reference manual. Only `SIGNOFF PASS` from `signoff run` is signed off. `signoff/sielu_core.toml` ends `SIGNOFF PASS`, and `signoff/sielu.toml` ends `SIGNOFF OPEN`, with everything that fails listed in `signoff/pending`.

## Results

The channel's figures come from the schematic of every analog block, with estimated wire loads and, on the core's inner nets, the gate loads that the drawn core's extraction gives, from `signoff run signoff/sielu.toml` in `.ci/run` on a clean clone on 2026-12-26 (1668 s, about 28 minutes, on 8 cores). The model's figures come from the real-number model with parameters taken from the schematic at the same corner in the same run, the logic's from Icarus on the RTL and the routed netlist, and the flow's from the routed layout. The corners are tt (1.2 V, 27 C), slow (ss, 1.1 V, -20 C, resistors and capacitors at wcs) and fast (ff, 1.3 V, 85 C, at bcs), and the rows add the supplies and temperatures given in the specification's table. Each cell gives the least and the greatest value over those points. The gain, noise and bandwidth rows are the specification's on the extracted core; signoff can't yet map the channel benches' probes onto the extracted core where it sits inside sielu_channel, so the channel runs on the core's schematic and the drawn core's own rows stand in (see below and `signoff/pending`). doc/results_by_corner.md lists every row by corner.

| Row | Limit | tt | slow | fast | Bench | Netlist | State |
|---|---|---|---|---|---|---|---|
| gain_high | 39 to 41 dB | 40.18 to 40.35 | 40.07 to 40.38 | 40.12 to 40.29 | ac | schematic | met |
| gain_low | 27 to 29 dB | 28.15 to 28.30 | 28.19 to 28.34 | 28.08 to 28.24 | ac | schematic | met |
| noise_high | at most 5 uVrms | 11.15 to 13.87 | 7.43 to 8.88 | 19.43 to 26.06 | noise | schematic | missed, out of reach by three attempts, pending |
| bandwidth_high | at least 5 kHz | 9.76 to 9.89 kHz | 8.08 to 8.20 kHz | 12.08 to 12.19 kHz | ac | schematic | met |
| thd_low | at most 1 % | 0.38 to 0.64 | 0.31 to 0.62 | 0.78 to 0.91 | thd | schematic | met |
| cmrr | at least 70 dB, worst of 30 samples | 73.27 to 103.9 | | | cmrr | schematic | met |
| power | at most 50 uW | 12.98 | | | power | schematic | met |
| model_gain | at most 0.3 dB | 0.0001 | 0.0003 | 0.0005 | model | model against schematic | met |
| function_typical | at most 1 dB gain error | 0.17 | | | tran | schematic, logic as RTL | met |
| function_corners | at most 1 dB gain error | 0.17 | 0.16 | 0.11 | tran | schematic, logic as RTL | met |
| startup | at most 200 us | 0 to 86.7 | 0 to 103.3 | 0 to 71.6 | startup | schematic | met |
| logic_bench | no failure | 0 | | | logic | RTL and model, routed netlist | met |
| logic_reset | no unknown output | 0 | | | logic | RTL and routed netlist | met |
| flow_violations | none | 0 | | | flow | routed layout | met |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 999.6, 0.242 | | | flow | routed layout, slow Liberty | met |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 999.8, 0.073 | | | flow | routed layout, fast Liberty | met |
| highpass_hot (stretch) | at most 1 Hz at 85 C | 4.23 | 1.08 | 17.4 | ac | schematic | missed |
| noise_high_stretch (stretch) | at most 3.5 uVrms | as noise_high | | | noise | schematic | missed |

The setup figures are the 1000 ns bound that the constraints put on RST_N; the worst clocked path has about 18 us of setup slack at the 30.5 us period.

The project adds rows of its own to the same configuration, from the same run.

| Own row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| cmrr_gain_high | every sample 39 to 41 dB | 39.86 to 40.64 | | 39.97 to 40.60 | cmrr |
| cmrr_gain_low | every sample 27 to 29 dB | 27.81 to 28.61 | | 27.91 to 28.56 | cmrr |
| ac_gate_hold | net gate current at most 2 % of its tunnelling current | 0.03 to 0.19 | 0.06 to 0.40 | 0.02 to 0.10 | ac |
| noise_gate_hold | the same at the noise points | 0.07 to 0.08 | 0.08 to 0.26 | 0.05 to 0.07 | noise |
| model_gate_hold | the same at the model bench's point | 0.03 | 0.08 | 0.05 | model |
| signal_saturation | signal devices at least 2 UT above saturation, both ranges | 4.87 to 15.1 | 6.11 to 16.8 | 3.24 to 13.4 | ac |
| input_tail_headroom | at least 40 mV | 110 to 319 | 50.1 to 284 | 165 to 380 | ac |
| settle_recovery | every sample within 5 mV in at most 4 s | 0.41 to 7.98 s over 10 samples | | | settle, missed, pending |
| startup_live_bias | drop across R 1.5 to 4 UT at the live operating point | 2.54 to 2.61 | 2.53 to 2.60 | 2.55 to 2.63 | startup |
| startup_reached | every start within 2 % of the live value | 1.000 | 1.000 | 1.000 | startup |
| thd_swing | 0.29 to 0.31 Vpp in the distortion run | 0.294 to 0.297 | 0.295 to 0.298 | 0.294 to 0.296 | thd |
| model_gain_high, model_gain_low | the model's gain, 39 to 41 dB and 27 to 29 dB | 40.24, 28.20 | 40.07, 28.19 | 40.29, 28.24 | model |
| model_bandwidth_high | the model's upper -3 dB frequency, at least 5 kHz | 9850 Hz | 8204 Hz | 12102 Hz | model |
| logic_settle_after_reset | 64 clock edges from the release of RST_N to the end of the settle | 64 | 64 | 64 | tran |
| logic_no_settle_on_range | no settle pulse after it | 0 | 0 | 0 | tran |
| logic_break_before_make | one edge with both range switches open | 1 | 1 | 1 | tran |
| logic_select_overlap | no time with both closed | 0 ns | 0 ns | 0 ns | tran |
| tran_cpu | the transient's CPU time, at most 300 s | 142.9 s | 143.0 s | 149.3 s | tran |
| ctrl_settle_after_reset, ctrl_break_before_make | the same on the routed netlist at transistor level | 64, 1 | 64, 1 | 64, 1 | ctrl |
| ctrl_select_overlap | no time with both selects high | 0 ns | 0 ns | 0 ns | ctrl |
| ctrl_settle_forced, ctrl_settle_forced_delay | one settle pulse from settle_i, within 5 ns | 1, 0.26 ns | 1, 0.37 ns | 1, 0.19 ns | ctrl |
| logic_netlist_checked, logic_netlist_failures | the routed netlist through the logic bench and the reset test | 1, 0 | | | logic |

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

The settle bench releases SETTLE 20 ms after power-up and measures the time until the differential output stays within 5 mV of its final level, over ten mismatch samples at tt. The gates climb from VCMI to their own DC level through the pseudo-resistors, which takes seconds, and the transient leaves several millivolts of wander on the output, so two samples do not recover within the 8 s record and the row is open.

## Control logic and model

sielu_ctrl (rtl/sielu_ctrl.sv) runs from the SoC's 32.768 kHz clock. It holds the settle switches closed during reset and for 64 clock edges after RST_N rises, closes them at once while SETTLE is high, and on a change of RANGE opens the closed range switch one cycle before it closes the other, without a settle. Reset opens both range switches. flow/run.sh takes it through the kit's stock OpenROAD flow into build/flow and writes spice/sielu_ctrl.spice, the routed netlist as kit cells with their wire loads, which sign-off compares with a fresh build.

In the whole-channel transient (benches/tran.sp, every corner) the logic runs as its RTL in Icarus through ngspice's d_cosim (benches/lib/ctrl_rtl.sp), and kit buffers at transistor level drive the range and settle switches. The routed netlist is not simulated as transistors there, for two reasons measured on this machine in runs outside CI on 2026-12-25: 35 ms of the routed netlist alone took 2180 s of CPU at tt, past the 5 minutes that the transient may take a corner, and with microsecond steps between the 32.768 kHz edges ngspice 45 with the kit's PSP models stops the kit's flops with timestep too small or moves them without a clock edge (doc/failures, note on the routed logic at transistor level). The routed netlist runs as transistors in its own bench (benches/ctrl.sp) at every corner instead, on a clock compressed to 10 ns with 0.2 ns edges and 50 ps steps, and at gate level in Icarus in the logic testbench and the reset test. Static timing covers the slow and fast Liberty corners with a 5 % derate. The transient's own rows and the ctrl bench's count the logic's sequence on the switches: 64 edges of settle after reset, one edge with both range switches open at a range change, no settle from it, and no time with both closed.

The real-number model (model/sielu_channel.sv) contains the RTL of sielu_ctrl and the channel's gain, poles, high-pass corner, input noise, compression and settle. The bench `model` extracts its parameters from the transistors at each corner in the same sign-off run and compares the model's gain with the transistors'. The datasheet gives its equations and parameters, and doc/model_records.md the records that are too long for CI.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.1 V to 1.3 V |
| INP, INN | input | electrodes, AC-coupled through Cin |
| OUTP, OUTN | output | to the ADC's 2 pF differential sampling load; OUTP - OUTN has the sign of INP - INN |
| CLK | input | SoC clock, 32.768 kHz |
| RST_N | input | active-low reset; the settle switches stay closed for 64 clock edges after its release |
| RANGE | input | 1 selects 40 dB, 0 selects 28 dB; a change opens both range switches for one cycle |
| SETTLE | input | 1 closes the settle switches, which tie both input gates to VCMI, at once |

## Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block: sielu_bias, sielu_input, sielu_core, sielu_gain2, sielu_buffer, sielu_rseg11, sielu_amplifier, sielu_channel, and sielu_ctrl (generated by flow/netlist.tcl from the routed layout) |
| rtl/ | sielu_ctrl, the control logic |
| model/ | sielu_channel, the real-number model |
| flow/ | the OpenROAD flow script for sielu_ctrl, its constraints, timing report and netlist writer |
| layout/ | the Magic script of the drawn core and its KLayout steps (Cin unit, EXTBlock, picture) |
| benches/ | ngspice decks, one a figure group, the Tcl measurements that they use, the model bench (benches/model), the logic testbench (benches/logic), the noise sweep (benches/sweep), the crossing corners (benches/crossings), and the scripts for the datasheet's plots and tables |
| signoff/ | the locked limits, the two configurations that include them with the project's own rows, and the pending list |
| tests/ | tcltest cases for the measurements and the model's extraction, and the planted faults (tests/faults) |
| doc/ | datasheet, design review, failure notes, recorded attempts, model records, crossing corners, plots |

## Use

    make setup sim
    make test

`make setup` installs the Debian packages that the scripts need and checks that ngspice, Magic, KLayout, Icarus, Yosys, OpenROAD and signoff are present. `make sim` runs every bench of the channel at the typical corner through `signoff sim`, prints the whole results table, and only then exits with an error if a row was missed or not measured (`make sim BENCH=ac CORNER=slow` for one; the flow bench needs `make flow` first). `make test` runs the measurement tests, takes sielu_ctrl through the flow (`make flow`, into build/flow), compiles its RTL for d_cosim (`make cosim`), draws the core (`make layout`, GDS under build/) and runs `signoff run` on each configuration in `signoff/`. `make crossings` runs the crossing corners, `make attempt-noise GRID=attempt3` repeats a sweep of the noise row, `make model-noise` and `make model-linearity` run the model's long records, `make plots` redraws the datasheet's plots from the last sign-off run and `make layout-picture` redraws the layout picture.

`signoff` is a tool that the project needs and does not contain. Only `SIGNOFF PASS` is signed off.
