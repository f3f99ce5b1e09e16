# Sielu

Sielu is one low-noise biopotential amplifier channel for the analog front end of a wearable patch, on IHP SG13G2 sg13_lv devices (1.1 V to 1.3 V, -20 C to 85 C). It sits in front of the ADC and gives two gains selected by a pin: 40 dB for EEG and 28 dB for ECG and EMG. The channel is an open-loop chain of resistor-loaded PMOS pairs in weak inversion. A constant-gm beta multiplier sets the bias with an rppd resistor R of the same material, width and segment as every load RD, so each stage's gain is a ratio of fingers and segments and follows neither threshold nor temperature. Cascoded mirrors feed every tail.

```
 INP ─┤Cin├─┬─ input pair ─ RD + tap ladder ─ range switches ─ second pair ─ RD2, Cbw ─ followers ─ OUTP
 INN ─┤Cin├─┤  (sielu_input)                                 (sielu_gain2)             (sielu_buffer) ─ OUTN
            └ pseudo-resistors and settle switches to VCMI
 sielu_bias: beta multiplier, start-up, cascode reference ──► VBP, VBPC to every tail
 CLK, RST_N, RANGE, SETTLE ──► sielu_ctrl ──► SEL_HIGH, SEL_LOW, settle switches
```

Every analog block is a schematic of kit devices. The bias and input stage (sielu_core) is also drawn by one Magic script, signed off from Magic's extraction in a configuration of its own, and simulated from its extraction in every bench of the channel. The control logic (sielu_ctrl) is synthesisable SystemVerilog, taken through the kit's stock OpenROAD flow. A real-number SystemVerilog model of the whole channel takes its parameters from the transistors at each corner. doc/datasheet.md is the reference manual. Only `SIGNOFF PASS` from `signoff run` is signed off. `signoff/sielu_core.toml` ends `SIGNOFF PASS`, and `signoff/sielu.toml` ends `SIGNOFF OPEN`, with everything that fails listed in `signoff/pending`.

## Results

The channel's figures come from every analog block with the drawn core (bias and input stage) simulated from its extraction and the second stage, the followers and the kit's logic cells from their schematics with estimated wire loads (netlist "extracted core" below), from `signoff run signoff/sielu.toml` in `.ci/run` on a clean clone of commit 8911c84 on 2026-12-26. That `.ci/run` took 1310 s on 8 cores and 126 minutes of CPU. The clean-clone run of commit 82b6f0f, after a change of the measurements' file reader and of the core build's temporary folder, gave every figure of signoff's values.csv the same except tran_cpu (169.9 s to 181.6 s), in 1286 s and 126 minutes of CPU. The model's figures come from the real-number model with parameters taken from the same transistors at the same corner in the same run, the logic's from Icarus on the RTL and the routed netlist, and the flow's from the routed layout. The corners are tt (1.2 V, 27 C), slow (ss, 1.1 V, -20 C, resistors and capacitors at wcs) and fast (ff, 1.3 V, 85 C, at bcs), and the rows add the supplies and temperatures given in the specification's table. Each cell gives the least and the greatest value over those points. doc/results_by_corner.md lists every row by corner, and doc/band_by_corner.md the high-pass corner and the gain at 0.5 Hz, 1 Hz and 10 Hz at every corner and temperature.

| Row | Limit | tt | slow | fast | Bench | Netlist | State |
|---|---|---|---|---|---|---|---|
| gain_high | 39 to 41 dB | 40.04 to 40.28 | 39.86 to 40.31 | 40.04 to 40.23 | ac | extracted core | met |
| gain_low | 27 to 29 dB | 28.00 to 28.25 | 27.98 to 28.29 | 27.99 to 28.18 | ac | extracted core | met |
| noise_high | at most 5 uVrms | 9.71 to 15.07 | 6.76 to 13.57 | 16.33 to 22.66 | noise | extracted core | missed, out of reach by three attempts, pending |
| bandwidth_high | at least 5 kHz | 9.76 to 9.89 kHz | 8.08 to 8.19 kHz | 12.05 to 12.18 kHz | ac | extracted core | met |
| thd_low | at most 1 % | 0.34 to 0.65 | 0.32 to 0.67 | 0.38 to 0.63 | thd | extracted core | met |
| cmrr | at least 70 dB, worst of 30 samples | 73.04 to 84.02 | | | cmrr | extracted core | met |
| power | at most 50 uW | 12.98 | | | power | extracted core | met |
| model_gain | at most 0.3 dB | 0.0002 | 0.0004 | 0.0002 | model | model against extracted core | met |
| function_typical | at most 1 dB gain error | 0.15 | | | tran | extracted core, logic as RTL | met |
| function_corners | at most 1 dB gain error | 0.15 | 0.16 | 0.09 | tran | extracted core, logic as RTL | met |
| startup | at most 200 us | 0 to 87.9 | 0 to 104.9 | 0 to 72.7 | startup | extracted core | met |
| logic_bench | no failure | 0 | | | logic | RTL and model, routed netlist | met |
| logic_reset | no unknown output | 0 | | | logic | RTL and routed netlist | met |
| flow_violations | none | 0 | | | flow | routed layout | met |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 999.6, 0.242 | | | flow | routed layout, slow Liberty | met |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 999.8, 0.073 | | | flow | routed layout, fast Liberty | met |
| highpass_hot (stretch) | at most 1 Hz at 85 C | 2.88 | 1.77 | 10.4 | ac | extracted core | missed |
| noise_high_stretch (stretch) | at most 3.5 uVrms | as noise_high | | | noise | extracted core | missed |

The cmrr figure of each sample is the CMRR with the common-mode leak grown by twice the move that the hold's standard errors give, so it holds within the bench's error (cmrr_error_db, 1.8 dB to 17.8 dB a sample at tt and 2.0 dB on the lowest one), and its hold to twice the standard error stays within 0.17 % to 0.73 % of the gate current (cmrr_hold_pct). The setup figures are the 1000 ns bound that the constraints put on RST_N; the worst clocked path has about 18 us of setup slack at the 30.5 us period.

The project adds rows of its own to the same configuration, from the same run.

| Own row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| cmrr_gain_high | every sample 39 to 41 dB | 39.82 to 40.56 | | 39.18 to 40.43 | cmrr |
| cmrr_gain_low | every sample 27 to 29 dB | 27.77 to 28.52 | | 27.78 to 28.40 | cmrr |
| ac_gate_hold | net gate current at most 2 % of its tunnelling current | 0.20 to 0.65 | 0.08 to 0.78 | 0.10 to 0.43 | ac |
| noise_gate_hold | the same at the noise points | 0.20 to 0.31 | 0.43 to 0.68 | 0.24 to 0.43 | noise |
| model_gate_hold | the same at the model bench's point | 0.30 | 0.68 | 0.43 | model |
| signal_saturation | signal devices at least 2 UT above saturation, both ranges | 1.92 to 15.2 | 1.76 to 16.4 | 2.16 to 13.4 | ac, missed at 85 C, pending |
| input_tail_headroom | at least 40 mV | 123 to 409 | 69.8 to 418 | 182 to 397 | ac |
| settle_recovery | every sample within 5 mV in at most 4 s | 0.63 to 3.50 s over 10 samples | | | settle |
| startup_live_bias | drop across R 1.5 to 4 UT at the live operating point | 2.54 to 2.61 | 2.53 to 2.60 | 2.55 to 2.63 | startup |
| startup_reached | every start within 2 % of the live value | 1.000 | 1.000 | 1.000 | startup |
| thd_swing | 0.29 to 0.31 Vpp in the distortion run | 0.2999 to 0.3000 | 0.2998 to 0.3001 | 0.2999 to 0.3000 | thd |
| model_gain_high, model_gain_low | the model's gain, 39 to 41 dB and 27 to 29 dB | 40.24, 28.20 | 40.24, 28.20 | 40.19, 28.14 | model |
| model_bandwidth_high | the model's upper -3 dB frequency, at least 5 kHz | 9846 Hz | 8200 Hz | 12070 Hz | model |
| logic_settle_after_reset | 64 clock edges from the release of RST_N to the end of the settle | 64 | 64 | 64 | tran |
| logic_no_settle_on_range | no settle pulse after it | 0 | 0 | 0 | tran |
| logic_break_before_make | one edge with both range switches open | 1 | 1 | 1 | tran |
| logic_select_overlap | no time with both closed | 0 ns | 0 ns | 0 ns | tran |
| tran_cpu | the transient's CPU time, at most 300 s | 163.2 s | 164.9 s | 167.7 s | tran |
| ctrl_settle_after_reset, ctrl_break_before_make | the same on the routed netlist at transistor level | 64, 1 | 64, 1 | 64, 1 | ctrl |
| ctrl_select_overlap | no time with both selects high | 0 ns | 0 ns | 0 ns | ctrl |
| ctrl_settle_forced, ctrl_settle_forced_delay | one settle pulse from settle_i, within 5 ns | 1, 0.26 ns | 1, 0.37 ns | 1, 0.19 ns | ctrl |
| logic_netlist_checked, logic_netlist_failures | the routed netlist through the logic bench and the reset test | 1, 0 | | | logic |

The drawn core's own figures come from Magic's extraction, from `signoff run signoff/sielu_core.toml` in the same `.ci/run`.

| Row | Limit | tt | slow | fast | Bench | Netlist |
|---|---|---|---|---|---|---|
| core_startup | at most 200 us, both temperature ends | 0 to 87.9 | 0 to 105.1 | 0 to 72.2 | core_startup | extracted (Magic) |
| core_gain_high (own) | 19.40 to 20.00 dB, against 19.70 dB on the schematic | 19.67 | | | core_ac | extracted (Magic) |
| core_gain_low (own) | 7.36 to 7.96 dB, against 7.66 dB on the schematic | 7.63 | | | core_ac | extracted (Magic) |

The drawn core has zero DRC errors in the kit's deck and matches its schematic in LVS. It covers 278,445 um2, holds 32 cmim cells of 64.5 um (133,128 um2, inside the kit's MIM.gR total of 174,800 um2 with Cbw), and its extraction adds 7.06 pF of wiring capacitance. The kit rules LU.b (substrate ties within 20 um of N+ outside a well) and the wide-metal spacing rules are checked by the sign-off DRC, which runs the kit's deck. The project does not measure them again in a script of its own, because it does not duplicate a check that signoff makes.

![sielu_core layout](doc/sielu_core_layout.png)

The crossing corners (slow and cold, fast and hot at low supply, and the passives against the transistors) are run by `make crossings` outside CI and recorded in doc/crossings.md. The noise row's three attempts are recorded in doc/attempts/noise_high, and each design failure met has a note in doc/failures.

## The drawn core in the channel

Every channel bench instantiates sielu_core, sielu_gain2 and sielu_buffer at the top of its deck (benches/lib/amplifier.sp, and benches/lib/channel.sp with the logic) with the connections and wire loads of sielu_amplifier and sielu_channel, so that signoff maps each probe of the core's inner nets, such as v(xcore.xinput.gp), onto the extraction. tests/fixtures.test compares both fixtures with those subcircuits and fails where one of their instances, connections or wire loads is missing or differs, or where a fixture adds an instance of a block of its own.

The channel simulates the project's own extraction of the core rather than Magic's netlist as `signoff extract` writes it. layout/merge_fingers.tcl joins the fingers of each multi-finger transistor back into one device of ng fingers and keeps every capacitor, resistor and net, so the wiring capacitance is Magic's (7.064 pF in 4,307 capacitors in both, printed by the script at each build). With one instance a finger the channel transient took 491 s of CPU at tt, past its own row of 300 s, and with the fingers joined 163 s to 168 s a corner in the run above. The benches run under KLU (benches/lib/solver.sp), because SPARSE took 35 s for one operating point of the extraction where KLU takes 0.84 s, and switch back to SPARSE for the noise analysis, which KLU refuses. signoff/sielu_core.toml keeps Magic's netlist. The note on the extraction's CPU time in doc/failures gives these runs and a check against SPARSE throughout.

signoff's table marks every channel row "on the schematic", and its values.csv names the netlist "schematic", because it calls a bench's netlist a schematic wherever any block in it is one, and sielu_gain2, sielu_buffer and the kit's logic cells are. Each run's cells.spice holds sielu_core "extracted by the project". The tables here name that netlist "extracted core".

The extraction's gate current is about 30 % below the schematic's. A schematic device takes the kit's pre_layout=1, which lengthens its gate overlap to stand for layout capacitance and raises the overlap's tunnelling current with it, while the extraction sets pre_layout=0. The high-pass corner and the gates' shot noise follow that current.

Each pseudo-resistor's n-well sits on its input gate, and the well's junction to the substrate is in neither the MOS model nor the extraction. benches/lib/wells.sp adds the kit's diode ddnwpsub at the drawn wells' 1271 um2 and 539 um a gate to every channel bench, with a lognormal mismatch of sigma 0.135 a gate. At 85 C it draws about 43 pA a gate, more than the tunnelling current brings in at tt and slow, so the gates settle below VCMI and the input pair falls under the signal_saturation row, which stays open. The note on the pseudo-resistor wells in doc/failures gives the runs with and without the junction, which call for moving the wells off the gates.

## Operating point

The input gates float on Cin and are held only by the pseudo-resistors and by picoampere tunnelling currents, and ngspice's Newton iteration finds no DC point for them. The ac, noise and cmrr benches therefore tie each gate through a 1e18 H inductor to a source and move the source until the net current into the gate is zero. The inductor is a short at DC and more than 6e12 ohm from 1 uHz up, so it is an open circuit in every analysed band. Each bench prints the current that the hold still carries at the point used (`hold_p_pa`, `hold_n_pa`) against the gate current at VCMI (`gate_at_vcmi_p_pa`, `gate_at_vcmi_n_pa`), and the own rows ac_gate_hold and noise_gate_hold hold it. The search takes each of its first two operating points again, with the sources 2 mV higher, where it falls back to ngspice's transient operating point and leaves the gates off their sources, and prints what slip remains (`hold_vcmi_slip_v`, `hold_gate_slip_v`). The cmrr bench fits a plane to each gate's held current at 24 points about the search's result and takes the zero of both planes, because single readings on the extraction scatter by up to 4 % of the gate current, and it grows each sample's common-mode leak by twice the move that the fit's standard errors give (`cmrr_db`, with `cmrr_error_db` and `cmrr_hold_pct` beside it). signoff notes that operating points of the cmrr bench converged only by ngspice's transient fallback. Those are steps of the search or points of the fit, which drops every point whose gates are off their sources; the post fails a sample whose measured point has either gate more than 1 uV off its source (`cmrr_slip_high_uv`, `cmrr_slip_low_uv`), and none did. Gain is read at 300 Hz, and the ac bench prints the gain at 0.5 Hz, 1 Hz and 10 Hz against it (doc/band_by_corner.md).

The startup bench starts the bias three times: from a 100 us supply ramp, from a 10 ms ramp (settling counted from its end), and from the dead state at full supply, where the multiplier's pmos gates are held at the supply for the operating point and released. The multiplier leaves its zero-current state by itself on every ramp, so only the last start shows the start-up circuit at work, and the planted fault with the injector disabled fails the startup row there.

The settle bench releases SETTLE 20 ms after power-up and measures the time until the differential output stays within 5 mV of its final level, over ten mismatch samples at tt. The gates climb from VCMI to their own DC level through the pseudo-resistors, which takes seconds. On the extracted core with the well junctions every one of the ten samples recovers within 3.50 s (0.63 s to 3.50 s), where the schematic left two samples still moving after 8 s. Which of the changes brought that about (the lower gate current, the junctions, other mismatch draws) was not isolated.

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
| layout/ | the Magic script of the drawn core, its KLayout steps (Cin unit, EXTBlock, picture), and merge_fingers.tcl, which writes the channel's own extraction of the core |
| benches/ | ngspice decks, one a figure group, the Tcl measurements that they use, the model bench (benches/model), the logic testbench (benches/logic), the noise sweep (benches/sweep), the crossing corners (benches/crossings), and the scripts for the datasheet's plots and tables |
| signoff/ | the locked limits, the two configurations that include them with the project's own rows, and the pending list |
| tests/ | tcltest cases for the measurements, the model's extraction and the benches' fixtures against sielu_amplifier and sielu_channel, and the planted faults (tests/faults) |
| doc/ | datasheet, design review, failure notes, recorded attempts, model records, crossing corners, plots |

## Use

    make setup sim
    make test

`make setup` installs the Debian packages that the scripts need and checks that ngspice, Magic, KLayout, Icarus, Yosys, OpenROAD and signoff are present. `make sim` first builds what its benches need and is missing (the drawn core and its extraction, the routed logic, the RTL for d_cosim), then runs every bench of the channel at the typical corner through `signoff sim`, prints the whole results table, and only then exits with an error if a row was missed or not measured (`make sim BENCH=ac CORNER=slow` for one). `make test` runs the tcltest cases, takes sielu_ctrl through the flow (`make flow`, into build/flow), compiles its RTL for d_cosim (`make cosim`), draws and extracts the core (`make layout` and `make extracted`, under build/) and runs `signoff run` on each configuration in `signoff/`. `make crossings` runs the crossing corners, `make attempt-noise GRID=attempt3` repeats a sweep of the noise row, `make model-noise` and `make model-linearity` run the model's long records, `make plots` redraws the datasheet's plots and its tables by corner from the last sign-off run and `make layout-picture` redraws the layout picture.

`signoff` is a tool that the project needs and does not contain. Only `SIGNOFF PASS` is signed off.
