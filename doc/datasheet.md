# Sielu biopotential amplifier channel

Sielu is one amplifier channel for the analog front end of a wearable patch, on IHP SG13G2 with sg13_lv devices. It takes two electrodes, amplifies their difference by 40 dB (EEG) or 28 dB (ECG and EMG), selected by a pin, and drives the 2 pF differential sampling load of the ADC. The channel is an open-loop chain of resistor-loaded PMOS pairs in weak inversion. A constant-gm beta multiplier sets every tail current through cascoded mirrors, and its resistor R is the same rppd material, width and segment as every load RD, so each stage's gain is (m/2)(RD/R)ln K and follows ratios of fingers and segments rather than threshold or temperature. A small control block, clocked by the SoC's 32.768 kHz clock, sequences the range switches and the input settle.

## Block diagram

```
 INP ─┤Cin├─┬─ input pair ─ RD + tap ladder ─ range switches ─ second pair ─ RD2, Cbw ─ followers ─ OUTP
 INN ─┤Cin├─┤  (sielu_input)                                 (sielu_gain2)             (sielu_buffer) ─ OUTN
            └ pseudo-resistors and settle switches to VCMI
 sielu_bias: beta multiplier, start-up, cascode reference ──► VBP, VBPC to every tail
 CLK, RST_N, RANGE, SETTLE ──► sielu_ctrl ──► SEL_HIGH, SEL_LOW, settle switches
```

| Block | Contents |
|---|---|
| sielu_bias | beta multiplier with a K = 8 PMOS pair, NMOS mirror, rppd R, start-up injector switched off by a copy of IB, cascode reference |
| sielu_input | 16 cmim cells of 64.5 um a side on each input (Cin), 3 um by 60 um MOS pseudo-resistors to VCMI, settle switches, input pair of two 110 um by 2 um units a side, RD with the tap ladder, NMOS range switches |
| sielu_gain2 | second PMOS pair, RD2 of 41 segments, Cbw (two cmim cells of 63 um across the drains) |
| sielu_buffer | PMOS source followers into the ADC load |
| sielu_core | sielu_bias and sielu_input, the drawn part |
| sielu_amplifier | the analog chain: core, second stage, followers |
| sielu_ctrl | control logic, synthesised and routed with the kit's standard cells |
| sielu_channel | sielu_amplifier and sielu_ctrl, the deliverable |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.1 V to 1.3 V |
| INP, INN | analog input | electrodes, AC-coupled through Cin |
| OUTP, OUTN | analog output | to the ADC's 2 pF differential sampling load. OUTP - OUTN has the sign of INP - INN |
| CLK | input | SoC clock, 32.768 kHz |
| RST_N | input | active-low reset, asynchronous assertion |
| RANGE | input | 1 selects 40 dB, 0 selects 28 dB, synchronised inside |
| SETTLE | input | 1 closes the settle switches, which tie both input gates to VCMI, at once and for as long as it is high |

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.1 V to 1.3 V |
| Temperature | -20 C to 85 C |
| Source | each input through an electrode of 51 kohm parallel 47 nF, body held at mid-supply |
| Load | 2 pF on each output |
| Clock | 32.768 kHz |

The sign-off corners are tt (1.2 V, 27 C), slow (ss, 1.1 V, -20 C, resistors and capacitors at wcs) and fast (ff, 1.3 V, 85 C, at bcs). The gain and bandwidth rows also run every supply and temperature in the table above at each corner, and noise, distortion and start-up both temperature ends.

## Electrical characteristics

The figures below come from `signoff run signoff/sielu.toml` in `.ci/run` on a clean clone of commit 8911c84 on 2026-12-26. The analog rows simulate the drawn core (bias and input stage) from its extraction, with the pseudo-resistors' well junctions added, and the second stage, the followers and the kit's logic cells from their schematics with estimated wire loads (netlist: extracted core). signoff's own table names such a run "schematic" because some of its blocks are. Each cell gives the least and the greatest value over the supplies, temperatures and mismatch samples of the row at that corner. doc/results_by_corner.md, generated from the same run, lists every row of the configuration.

| Parameter | Limit | tt | slow | fast | Netlist | State |
|---|---|---|---|---|---|---|
| Gain, high range, 300 Hz | 39 to 41 dB | 40.04 to 40.28 | 39.86 to 40.31 | 40.04 to 40.23 | extracted core | met |
| Gain, low range, 300 Hz | 27 to 29 dB | 28.00 to 28.25 | 27.98 to 28.29 | 27.99 to 28.18 | extracted core | met |
| Input noise, 1 Hz to 5 kHz, high range | at most 5 uVrms | 9.71 to 15.07 | 6.76 to 13.57 | 16.33 to 22.66 | extracted core | missed, out of reach |
| Upper -3 dB frequency, high range | at least 5 kHz | 9757 to 9889 Hz | 8076 to 8193 Hz | 12050 to 12183 Hz | extracted core | met |
| High-pass corner, high range, -20 C | | 1.31 to 1.32 Hz | 0.39 to 0.40 Hz | 4.31 to 4.33 Hz | extracted core | |
| High-pass corner, high range, 27 C | | 1.61 to 1.62 Hz | 0.44 to 0.45 Hz | 6.14 to 6.15 Hz | extracted core | |
| High-pass corner, high range, 85 C (stretch: at most 1 Hz) | | 2.88 Hz | 1.77 Hz | 10.3 to 10.4 Hz | extracted core | stretch missed |
| Gain at 1 Hz against 300 Hz, 27 C | | -5.57 to -5.55 dB | -0.79 to -0.76 dB | -15.85 to -15.84 dB | extracted core | |
| THD, 300 mVpp output, 100 Hz, low range | at most 1 % | 0.34 to 0.65 | 0.32 to 0.67 | 0.38 to 0.63 | extracted core | met |
| CMRR at 50 Hz, worst of 30 mismatch samples, less the hold's error | at least 70 dB | 73.04 | | | extracted core | met |
| Power, 1.2 V, 27 C | at most 50 uW | 12.98 uW | | | extracted core | met |
| Gain error of the whole channel in transient, both ranges | at most 1 dB | 0.15 | 0.16 | 0.09 | extracted core, logic as RTL | met |
| Bias start-up, to 2 % of final current | at most 200 us | 0 to 87.9 | 0 to 104.9 | 0 to 72.7 | extracted core | met |
| Model gain against the transistors | at most 0.3 dB | 0.0002 | 0.0004 | 0.0002 | model against extracted core | met |
| Output recovery after a settle, within 5 mV, 10 samples | at most 4 s (own row) | 0.63 to 3.50 s | | | extracted core | met |
| Input pair above saturation, both ranges | at least 2 UT (own row) | 1.92 at 85 C | 1.76 at 85 C | 2.16 at 85 C | extracted core | missed at 85 C |

The high-pass corner and the gain at 0.5 Hz, 1 Hz and 10 Hz at every supply, corner and temperature are in doc/band_by_corner.md, generated from the same run. The corner is set by the net current into each input gate through the pseudo-resistors, so it rises with temperature and from slow to fast, and a 1 Hz component of an ECG is up to 20 dB down at fast, 85 C. At 27 C and below, the only well current in these runs is ngspice's gmin across the junction diodes on the gates, a current that the circuit does not have. It holds the gates lower, so the high-pass corners at slow read low and the losses at 0.5 Hz and 1 Hz there are understated. The ac bench at slow on a copy of the project that differs only in `.options gmin=1e-15` after the junctions (`signoff sim signoff/sielu.toml ac --corner slow -j 1`, 2026-12-26, after commit 0bd4538, extracted core) holds each gate 11 mV to 15 mV higher at -20 C and 27 C and reads a high-pass corner of 0.49 Hz at -20 C and 0.52 to 0.53 Hz at 27 C, with -1.05 to -1.02 dB at 1 Hz, 27 C. At 85 C it reads 1.71 to 1.72 Hz against the table's 1.77 Hz.

The noise row is out of reach inside the MIM budget: three recorded attempts (doc/attempts/noise_high) reach at best 16.6 uVrms at fast, 85 C, because the input gates' tunnelling current and the pair's flicker noise alone add to at least 13 uVrms with the largest Cin that MIM.gR admits. ngspice's integrated figure is also 2.4 % (tt) to 5.0 % (fast) below a power-law integral of its own spectrum, so the noise figures in this table are that much low. The input pair's margin above saturation at 85 C is open too (see Limitations).

## Control logic

sielu_ctrl runs from CLK. RST_N is asserted asynchronously and released through a two-flop synchroniser. While it is low, the settle switches are closed and both range switches are open. The SoC must hold RST_N low from power-up until the supply and CLK are stable, because the flops have no defined state before the first reset.

| Event | Response |
|---|---|
| RST_N rises | the settle switches stay closed and open on the 64th rising edge of CLK after the rise (1.95 ms), the synchroniser's two edges included. The high range closes on the third edge, and if RANGE is low the low range takes over through a range change, inside the settle |
| RANGE changes | after a two-flop synchroniser, the closed range switch opens on one edge and the new one closes on the next, so both are open for exactly one cycle. A range change never closes the settle switches |
| SETTLE high | the settle switches close through one gate, without waiting for the clock, and open when SETTLE falls (unless the reset's settle is still running) |
| RANGE pulse shorter than a cycle | ignored if no edge samples it. If one edge samples it, both switches stay open for two cycles and the old range closes again |

Both range switches are never closed together, in any sequence of RANGE, SETTLE and RST_N. A range change does not settle the inputs, because they are untouched by it and a settle would store the signal's instantaneous value on Cin.

The logic is synthesised and routed through the kit's stock OpenROAD flow (flow/run.sh), with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty of the standard cells, whose supplies and temperatures enclose the channel's. It takes 46 cells with devices (14 dfrbpq_1 flops, a two-level clock tree of buf_4, one hold buffer), 640 transistors and 109 fF of routed wire, on a 140 um by 140 um die that the stock power ring needs. Constraints: a 30.518 us clock, inputs driven by a sg13g2_buf_2 and outputs loaded with 50 fF, RANGE and SETTLE within 20 % of the period, RST_N within 1000 ns, and a 5 % derate (0.95 early, 1.05 late). The clock is assumed to arrive with the edge of that driver, and the routed clock buffer sharpens a slower edge. From the same run:

| Figure | Value | Netlist |
|---|---|---|
| routing and antenna violations | 0 | routed layout |
| setup slack, slow corner | 999.63 ns (the RST_N bound; the worst clocked path has about 18 us) | routed layout |
| hold slack, slow corner | 0.242 ns | routed layout |
| setup slack, fast corner | 999.85 ns | routed layout |
| hold slack, fast corner | 0.073 ns | routed layout |

The routed netlist is written to spice/sielu_ctrl.spice as kit cells with their OpenRCX wire loads, and each sign-off run compares it with a fresh build. It is simulated at transistor level at every corner on a clock compressed to 10 ns (the bench ctrl): 64 edges of settle after reset, one edge with both selects open at a range change, no time with both high, and SETTLE reaching the settle switches in 0.19 ns to 0.37 ns. In the channel transient the logic runs as its RTL through ngspice's d_cosim, because 35 ms of the routed netlist at the real clock took 2180 s of CPU at tt (a run outside CI on 2026-12-25, noted in doc/failures) and ngspice moves the kit's flops wrongly with the long steps between 32.768 kHz edges. The logic testbench (3000 seeded random cycles and directed cases around the model) and a reset test that fails on any unknown output run in Icarus on the RTL and on the routed netlist, with no failure and no unknown output.

## Real-number model

model/sielu_channel.sv is a real-number SystemVerilog model of the whole channel for SoC simulation, with the same pins as the circuit except the supplies (`inp`, `inn`, `outp`, `outn` as `real`, `clk`, `rst_n`, `range`, `settle` as `logic`). It contains the RTL of sielu_ctrl and updates the analog path at a fixed step (1 us by default), which puts about 80 steps in a period of the dominant pole. Every figure that the model produces comes from the model, never from transistors, and is named so.

The analog path, step by step:

1. The differential input is vd = inp - inn plus the input noise.
2. Coupling: the gate signal is g = vd - u, where du/dt = (vd - u)/tau and tau = 1/(2 pi FHP_HZ). While the settle switches are closed, u = vd and g = 0. At a release, u steps by RELEASE_STEP (0 V unless set) and g decays from it with tau.
3. First stage: x1 = (GAIN_range / GAIN_SECOND) g. While neither range switch is closed, x1 holds its last value.
4. Second stage: x2 = GAIN_SECOND VSAT_SECOND tanh(x1/VSAT_SECOND), the compression of a pair in weak inversion.
5. Output: two real poles of the selected range, then outp and outn = VCM_OUT +/- y/2.

The input noise is white plus 1/f from a seeded generator, and a 1/f^2 part (the gates' shot current on Cin) is driven into the coupling state, where the high-pass corner bounds it as it does in the circuit. The 1/f part is a sum of one-pole sources, three a decade from 0.01 Hz to 100 kHz.

| Parameter | Extracted from | tt default |
|---|---|---|
| GAIN_HIGH, GAIN_LOW | ac response of each range, signed, projected on the fitted shape between ten times the high-pass corner and a tenth of the first pole | 102.89, 25.728 V/V |
| FHP_HZ | -3 dB crossing of the high range. A corner below the sweep's start fails the extraction | 2.266 Hz |
| FPOLE1_HIGH_HZ, FPOLE2_HIGH_HZ, FPOLE1_LOW_HZ, FPOLE2_LOW_HZ | least-squares fit of 1/H from 0.1 to 2 times the -3 dB frequency | 9857 Hz, 459 kHz, 9804 Hz, 211 kHz |
| GAIN_SECOND | midband of the output over the second pair's input, upper poles divided out | 10.684 V/V |
| VSAT_SECOND | 2 ID/gm of the second pair at the settled operating point | 63.0 mV |
| VCM_OUT | operating point, high range | 0.6555 V |
| NOISE_WHITE, NOISE_FLICKER, NOISE_SHOT | weighted fit of the .noise input-referred density to Sw + Sf/f + Sr/f^2 | 1.436e-15 V2/Hz, 2.587e-12 V2, 1.283e-10 V2 Hz |
| NOISE_SEED, RELEASE_STEP, STEP_S | set by the user | 1, 0 V, 1 us |

The defaults are the figures of the model bench at tt on the schematic of every block (`signoff run` of 2026-12-26 before the core moved to its extraction). On the extracted core the same bench gives at tt GAIN_HIGH 102.83 and GAIN_LOW 25.710 V/V, FHP_HZ 1.616 Hz, FPOLE2_HIGH_HZ 367 kHz, FPOLE2_LOW_HZ 167 kHz and NOISE_SHOT 8.98e-11 V2 Hz, with the other parameters within 1 % of the defaults (model_parameters.txt of the run above). The model bench (benches/model/model.tcl, the bench `model` of signoff/sielu.toml) runs at each corner in the same sign-off run: it simulates the amplifier, with the drawn core from its extraction, at the settled gates (ac of both ranges and .noise of the high range, one deck), extracts the parameters with Tcl, runs the model in Icarus with a 10 uV, 300 Hz tone in each range and a stepped sweep of the high range, and compares the model's gain with the transistors'. Its figures in that run:

| Figure | tt | slow | fast |
|---|---|---|---|
| model gain, high range, dB (model) | 40.238 | 40.241 | 40.190 |
| transistors' gain, high range, dB (extracted core) | 40.238 | 40.241 | 40.190 |
| model gain, low range, dB (model) | 28.198 | 28.199 | 28.139 |
| model gain error, worse range, dB | 0.0002 | 0.0004 | 0.0002 |
| model upper -3 dB frequency, Hz (model) | 9846 | 8200 | 12070 |
| high-pass corner FHP_HZ, Hz (from the extracted core) | 1.616 | 0.389 | 10.33 |
| noise fit, 1 Hz to 5 kHz, uVrms (model parameters) | 10.92 | 6.83 | 23.53 |
| transistors' .noise, 1 Hz to 5 kHz, uVrms (extracted core) | 10.71 | 6.76 | 22.66 |

The model bench compares only the gain and the upper corner with rows. A wrong high-pass corner or noise fit in the model would fail none, so both are printed beside the transistors' figures. The planted circuit fault (the range switches wired to each other's taps) takes the model's high-range gain to 28.20 dB at tt, which the own row on the model's gain catches.

The model does not carry the circuit's recovery after a settle, which is set by the gates' climb from VCMI to their own DC level through the pseudo-resistors and takes seconds (see Limitations), nor CMRR, offset, the low range's own noise (it uses the high range's input-referred density in both ranges) or the second pair's distortion near saturation at the fast corner. Records too long for CI run on the model by `make model-noise` and `make model-linearity`, and their results, misses included, are in doc/model_records.md. At 300 mVpp in the low range the model reads 0.41 % THD at tt, 0.61 % at slow and 0.27 % at fast (records on the schematic's parameters), against 0.34 % to 0.65 %, 0.32 % to 0.67 % and 0.38 % to 0.63 % from the transistors with the distortion bench's window clear of the high-pass transient. The model has no term for the second pair's approach to saturation, so it reads low at fast.

## Layout

Only sielu_core (the bias and the input stage) is drawn, by one Magic script from the kit's device generators (layout/sielu_core.tcl): a common-centroid input pair with dummies, the bias pair's unit devices centred among the K-ratioed ones, one interdigitated rppd array for R, RD, the tap ladder and the VCMI resistor with dummies at both ends, and the Cin cells on both sides. The drawn core has no DRC error in the kit's deck and matches its schematic in LVS. From `signoff run signoff/sielu_core.toml` in the same `.ci/run`, on Magic's extraction:

| Figure | Value | Netlist |
|---|---|---|
| DRC errors, kit deck | 0 | layout |
| LVS | match | layout |
| area | 278,445 um2 | layout |
| wiring capacitance added by extraction (sum of the extracted netlist's capacitors) | 7.06 pF | extracted |
| first-stage gain, high range (own row, 19.40 to 20.00 dB) | 19.67 dB, against 19.70 dB on the schematic | extracted |
| first-stage gain, low range (own row, 7.36 to 7.96 dB) | 7.63 dB, against 7.66 dB on the schematic | extracted |
| bias start-up, both temperature ends (at most 200 us) | 0 to 87.9 us (tt), 0 to 105.1 us (slow), 0 to 72.2 us (fast) | extracted |

Every channel bench simulates the core from its extraction: Magic's netlist with the fingers of each transistor joined into one device (layout/merge_fingers.tcl), which keeps all of Magic's capacitance and halves the CPU time of the transients. The extraction's gate current is about 30 % below the schematic's, because the kit lengthens a schematic device's gate overlap (pre_layout=1) and with it the overlap's tunnelling current, so the high-pass corner and the gates' shot noise are lower on the extraction.

Each pseudo-resistor's n-well sits on its input gate. Its junction to the substrate (1271 um2 and 539 um of edge a gate) is added to the channel benches from the kit's diode ddnwpsub, because neither the MOS model nor the extraction holds it. At 85 C it draws about 43 pA a gate, more than the tunnelling current at tt and slow, and pulls the gates below VCMI.

The channel holds 32 cmim cells of 64.5 um for Cin (133,128 um2) and two of 63 um for Cbw (7,938 um2), 141,066 um2 of MIM in all. The kit's rule MIM.gR allows 174,800 um2 of MIM on a whole chip, so one channel uses 81 % of it and a die can hold one channel. More channels on a die need their own allocation of MIM.

![sielu_core layout](sielu_core_layout.png)

## Limitations

- Input noise: 6.8 uVrms to 22.7 uVrms against the 5 uVrms limit, out of reach inside the MIM budget by three recorded attempts (doc/attempts/noise_high).
- Recovery after a settle: the settle ties the gates to VCMI, not to their own DC level, and after a release they climb back through the pseudo-resistors for seconds. On the extracted core all ten mismatch samples at tt come within 5 mV of their final output in 0.63 s to 3.50 s, against the own row's 4 s. A settle to the gates' own level (a buffered replica) is not built. The model's recovery (a step of RELEASE_STEP decaying with the high-pass time constant) is much faster than the circuit's.
- High-pass corner: 10.4 Hz at fast, 85 C, against the stretch goal of 1 Hz, because the net current into the gates sets it.
- Input pair at 85 C: the pseudo-resistors' well junctions pull the gates below VCMI at tt and slow, 85 C, and the input pair then stands 1.92 UT (tt) and 1.76 UT (slow) above saturation, under the own row's 2 UT. Their mismatch sets the output offset at 85 C (hundreds of millivolts at tt, 85 C with the junction's assumed sigma of 0.135), and at fast, 85 C the cmrr bench's 30 samples read 50.2 dB to 79.2 dB, where no row judges CMRR. The wells must move off the gates.
- The model's distortion at the fast corner is about two thirds of the circuit's, and the model uses the high range's input noise in the low range too.
- The kit's recommended MIM total admits one channel a die (see Layout).

Gate-current mismatch is not in the kit's mismatch model. The input gates' tunnelling currents set the gates' DC level, the high-pass corner and the settle recovery, so the mismatch samples (CMRR, the gain of each sample, the settle recovery) understate the spread that silicon will show.

## Plots

The plots are made by `make plots` (benches/plots.tcl) from the sign-off run and the model's linearity record.

![Gain against frequency, both ranges, at the three corners](plots/gain.png)

![Input-referred noise density, high range](plots/noise.png)

![THD against output swing, low range: the extracted core at three amplitudes and the model's record](plots/thd.png)
