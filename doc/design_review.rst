Design review
=============

The table holds the findings of the review of the plan, the cases of a second review of the plan, and the faults that the first transistor-level build met. Every entry names the bench or run that covers it. Figures are from the schematic, at the typical corner unless a corner is named, from ``signoff run signoff/sielu.toml`` on a clean clone on 2026-12-25 unless the entry or its note in doc/failures names another run.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - 1
     - Gate tunnelling current of the ac-coupled input gates lifts the gates above VCMI, sets the high-pass corner and adds shot noise that exceeds the noise row.
     - blocks noise_high, its stretch and highpass_hot
     - Gate current is a term of the noise, headroom and high-pass budgets. VCMI moved to the drains' level (see below), which removes the gate-drain part. The noise row stays pending with its attempts.
     - ac and noise benches: ``gate_at_vcmi_p_pa``, ``gate_at_vcmi_n_pa``, ``gate_rise_p_mv``, ``gate_rise_n_mv``; noise bench: ``noise_gate_shot_uv``, ``noise_pseudo_shot_uv``
   * - 2
     - Flicker noise of a small input pair was under-budgeted.
     - blocks noise_high
     - Two unit fingers of 110 um by 2 um a side; the second pair's flicker referred to the input is printed with its block.
     - noise bench: ``noise_flicker_uv``, ``noise_gain2_uv``
   * - 3
     - Headroom was tabulated at the wrong inversion factor, leaving the input pair in triode at the fast corner.
     - blocks the gain rows at 1.1 V
     - Unit finger at low inversion; the smallest saturation margin is printed at every gain point.
     - ac bench: ``sat_signal_min_ut``, ``sat_source_min_ut``
   * - 4
     - A fixed or PTAT VCMI cannot serve both process extremes.
     - blocks the gain rows at slow or fast
     - VCMI tracks the drains, so the input tail keeps its headroom at every corner.
     - ac bench: ``tail_headroom_mv``
   * - 5
     - The pairs' output conductance was missing from the gain budget.
     - blocks the gain rows at fast, 85 C
     - Each pair keeps its drain-source voltage well above saturation.
     - ac bench: ``sat_signal_min_ut`` and the gain rows at every point
   * - 6
     - A settle at every range change stores the signal on Cin.
     - breaks function for large signals
     - A range change moves only the range switches; SETTLE is a pin of its own.
     - tran bench: RANGE falls at a positive input peak, and ``gain_error_db`` covers both ranges
   * - 7
     - The pseudo-resistor noise term counted one side for both.
     - erodes margin
     - The term is taken from the simulator by device, not from a formula.
     - noise bench: ``noise_pseudo_shot_uv``
   * - 8
     - A high-pass corner below a 1 mHz sweep start would be missed.
     - blocks model_gain at some corners
     - The ac sweep starts at 1 uHz. The model extraction is not built yet.
     - ac bench; model_gain is pending
   * - 9
     - The CPU time of the function transient was never estimated.
     - CI time
     - The tran bench records its CPU time.
     - tran bench: ``tran_cpu_s``

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R1
     - The plan capped Cin at 100 pF a side, although gate shot noise falls as 1/Cin and no requirement limits area, so the noise row could be declared out of reach while still reachable.
     - could give up a reachable binding row
     - The first recorded attempt swept Cin to 2 nF a side together with the pair's unit device and current. At fast, 85 C the row is met from about 1.5 nF with 220 um by 4 um units (4.20 uVrms at 2 nF), and missed at 1 nF (5.53 uVrms). That point needs about 2.7 mm2 of MIM, fifteen times the kit's rule MIM.gR for a whole chip (finding 10), so it can't be built and was not taken into the design. Attempts 2 and 3 stay inside the rule.
     - ``make attempt-noise``, recorded under doc/attempts/noise_high
   * - R2
     - A threshold difference between the two pseudo-resistors appears between the gates, after Cin, and is amplified about 105 times; the second pair can compress while CMRR, a ratio, still passes.
     - can move both gain rows with every row met
     - The cmrr bench prints each mismatch sample's gain in both ranges and its output offset, and the project's own rows hold every sample's gain to 40 dB and 28 dB within 1 dB. The bench takes each sample small-signal at its own held gates (B2). At tt the 30 samples give high-range output offsets of 14.5 mV per sigma (largest 44.4 mV), so the second pair stays linear, and every sample's gain lies within 39.86 dB to 40.64 dB and 27.81 dB to 28.61 dB, and within 39.97 dB to 40.60 dB and 27.91 dB to 28.56 dB at fast (`.ci/run` of 2026-12-25, schematic). The case does not occur with the present pseudo-resistors, and the rows will catch it if they change.
     - own rows ``cmrr_gain_high`` and ``cmrr_gain_low`` (30 samples)
   * - R3
     - The start-up row times the current against the last value of the run, so a bias that never starts passes.
     - a dead part passes the start-up row
     - The final value is taken from the live operating point at the same corner, checked against F n UT over R, and the bench fails when the ramp does not reach it. The drop across R reads 2.53 UT to 2.63 UT at all six start-up points, and every start ends at the live value. The multiplier leaves its zero-current state by itself on every supply ramp, from 10 ns to 1 s, even with the injector's gate tied to VSS, so the bench adds a release from the dead state at full supply, where only the start-up circuit moves it (14.6 us at tt, 85 C). The planted fault with the injector disabled fails the startup row at -20 C.
     - startup bench: ``bias_vr_ut``, ``startup_final_ratio``, own rows ``startup_live_bias`` and ``startup_reached``; planted fault ``tests/faults/startup_injector_off.patch``; note in doc/failures

Faults met in the first build
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - B1
     - VCMI from a replica hung from VDD put the gates far above the drains, so gate-drain tunnelling gave a 17 Hz high-pass corner and 43 uVrms at fast, 85 C, and the slow operating point did not converge.
     - blocks the noise and high-pass rows
     - VCMI from a tail source unit into four RD segments, at the drains' level.
     - ac bench: ``gate_rise_p_mv``; note in doc/failures
   * - B2
     - ngspice finds no DC operating point with both input gates floating and falls back to a 10 us transient, which leaves the gates unsettled. The high-pass corner and the pseudo-resistor shot noise read high, most at -20 C.
     - figures that depend on the gates' DC are unreliable
     - The ac, noise and cmrr benches hold each gate through 1e18 H to a source that a search moves until the net current into the gate is zero, and print that current against the gate current at VCMI. No ac or noise point takes the transient fallback, and gain is read at 300 Hz. The transient benches hold SETTLE from power-up and release it, so their operating point is a DC one.
     - own rows ``ac_gate_hold`` and ``noise_gate_hold`` (at most 2 %); note in doc/failures
   * - B3
     - The fallback operating point ramps the supplies for 10 us, and the bias needs about 50 us to start at slow, -20 C, so the ac bench read -92 dB there.
     - voids the gain rows at slow, -20 C
     - At first the benches let the fallback run 1 ms. Since the gates are held at their settled level (B2), no ac or noise bench takes the fallback, and the nodesets start Newton from the live bias.
     - ac bench at slow, gain rows; note in doc/failures
   * - B4
     - The second pair's gate and drains sit at one level, so at fast, 85 C it has 1.6 UT of margin and compresses at 300 mVpp.
     - blocked thd_low at fast, 85 C (2.15 %, then 1.42 % after B5)
     - The second pair's well is tied to VDD (finding 12), which gives 0.89 % at fast, 85 C, and RD2 is 41 segments to keep both gains centred.
     - thd bench, own row ``thd_swing``; note in doc/failures
   * - B5
     - Both ranges came out 0.6 dB above their targets, so one of 30 mismatch samples read 41.007 dB.
     - blocks gain_high under mismatch
     - RD2 shortened from 44 to 42 segments, which centres both ranges (40.20 dB to 40.30 dB and 28.16 dB to 28.25 dB at tt).
     - ac bench, own rows ``cmrr_gain_high`` and ``cmrr_gain_low``; note in doc/failures

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - 10
     - The kit's rule MIM.gR (174,800 um2 of MIM on a whole chip) bounds Cin, and the first noise attempt's 2 nF point breaks it fifteen times.
     - the noise row's only in-reach point is not buildable
     - Cin and Cbw stay inside the rule (141,066 um2 with 16 cells a side, 133,128 um2 of it Cin in the drawn core). Noise attempts 2 and 3 stay inside it at up to 20 cells a side, and the first attempt's record says that its chosen point does not.
     - the drawn core's DRC in ``signoff run signoff/sielu_core.toml``; doc/attempts/noise_high
   * - 11
     - The gate sits above VCMI by the pseudo-resistor's drop, about 0.2 V at slow, -20 C, so the input tail's margin at 1.1 V can vanish once the gates settle.
     - gain rows and function at slow, 1.1 V
     - Headroom is taken at the settled gate level. It reads 51.8 mV above the saturation of the tail's source and cascode units at slow, 1.1 V, -20 C, with the gates 212 mV above VCMI, so no replica VCMI was needed.
     - ac bench ``tail_headroom_mv``, own row ``input_tail_headroom`` (at least 40 mV) at every gain point
   * - 12
     - A lower inversion coefficient for every unit lowers VSG2 at ff, 85 C and takes the second pair from 6.1 UT to 5.3 UT at rest.
     - thd_low and gain at ff, 85 C
     - The candidate was not taken. The second pair's well moved to VDD, which raises VSG2 and leaves the input tail alone. THD at fast, 85 C went from 1.42 % to 0.89 %, and the signal devices keep at least 3.1 UT at every gain point.
     - ac bench ``sat_signal_min_ut``, own row ``signal_saturation`` (at least 2 UT); thd bench at every corner; note in doc/failures
   * - 13
     - A settle ties the gates to VCMI, not to their DC level, so the gates climb back for about a second after a release and the output carries their mismatch meanwhile.
     - the settle function; output offset after reset and after every settle
     - The recovery is measured and stated. With the first build's pseudo-resistors the output stayed within 5 mV of its final level from 0.50 s to 2.88 s on over ten tt samples. With the 3 um by 60 um pseudo-resistors that the CMRR row needs, seven samples recover in 0.62 s to 2.83 s, one in 4.37 s, and two still move by 7 mV to 9 mV at the end of the 8 s record (`.ci/run` of 2026-12-25). After the switch drivers moved into the benches, which changes the order of the mismatch draws, two samples still move and eight recover in 0.41 s to 2.86 s (`.ci/run` of 2026-12-26), so the own row is open. The settle to the settled gate level (a buffered replica) is not built yet.
     - settle bench ``settle_recovery_s``, own row ``settle_recovery`` (10 samples, at most 4 s); note in doc/failures
   * - 14
     - A pseudo-resistor's VT mismatch moves the gate's DC level and, through the gain ahead of the second pair, the output offset, while mismatch runs only at typical. Gate-current mismatch is not in the kit's model.
     - gain at ff, 85 C in silicon; CMRR and offset figures understate
     - Each sample's gain is taken small-signal at its own settled gates and held in both ranges at the fast corner as well as at typical (39.99 dB to 40.56 dB and 27.94 dB to 28.58 dB over 30 samples at fast). Gate-current mismatch is not in the kit's model, which the datasheet says under its limitations.
     - cmrr bench, own rows ``cmrr_gain_high`` and ``cmrr_gain_low``

Review of the logic, its place in the channel, and the model
-------------------------------------------------------------

The control logic, its flow, the model and the whole-channel transient were reviewed once built, by a reviewer who had no part in them and read the specification, the plan and the files. Figures in these rows are from `.ci/run` on a clean clone on 2026-12-26 unless a row names another run. Findings 15 to 17 are faults met while building, and 18 to 24 the review's. The review ran throwaway ngspice and Icarus runs for findings 18, 20 and 22 and worked the others by hand.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - 15
     - The routed logic as transistors in the 35 ms channel transient: 2180 s of CPU at tt for the netlist alone, and ngspice stops the kit's flops with timestep too small or moves them without a clock edge.
     - blocks the function rows' CPU budget
     - The channel transient runs the logic as its RTL in Icarus through d_cosim, with kit buffers driving the switches (143 s to 149 s of CPU a corner). The plan's routed netlist in the channel is replaced by its own transistor bench (finding 18).
     - tran bench, own rows ``logic_*`` and ``tran_cpu``; note in doc/failures
   * - 16
     - A rising clock through the input bridge's unknown band is two posedges in the RTL, so the settle counted 34 edges.
     - function
     - The bridge's two thresholds are equal at half the supply, so no unknown state exists.
     - own row ``logic_settle_after_reset`` (64 edges)
   * - 17
     - The RTL's outputs are low at the operating point, so the gates float there. Started with ``uic`` instead, the input common mode was still settling at the release and cost 1.6 dB at fast.
     - function_corners at fast
     - The gates are held at 0.45 V and the second pair's gates, which float while both range switches are open, at 0.37 V, for the operating point only. The reset closes the settle switches at 1 us. Without the second hold the slow corner's operating point fell back to ngspice's transient one.
     - function_corners (0.11 dB at fast); note in doc/failures
   * - 18
     - Nothing simulated the routed netlist as transistors once the transient took the RTL.
     - medium
     - benches/ctrl.sp runs the routed netlist at every corner on a clock compressed to 10 ns with 0.2 ns edges and 50 ps steps, where the flops behave, and counts the same sequence.
     - own rows ``ctrl_*``
   * - 19
     - The logic bench passed a netlist that swapped the selects at reset, because swaps under reset were only counted on the RTL.
     - low to medium
     - Reset opens both selects, so the bench fails any swap, reset included. The netlist routed before that change now reads 2 failures.
     - logic bench, own row ``logic_netlist_failures``
   * - 20
     - The model recovers from a settle with the coupling time constant (70 ms at tt) and a release step of 0 V by default, while the circuit takes 0.4 s to over 8 s to come within 5 mV.
     - medium for model use, no row
     - Not modelled. The datasheet says that the model's recovery after a settle is not the circuit's and gives the measured figures.
     - settle bench, own row ``settle_recovery``
   * - 21
     - The model bench compares only the 300 Hz gain and the upper corner, so a wrong high-pass corner or noise in the model fails no row.
     - low
     - Not built. The high-pass corner and the noise fit are printed beside the transistors' and stated in the datasheet.
     - model bench figures ``model_fhp_hz``, ``model_noise_uvrms``, ``transistor_noise_uvrms``
   * - 22
     - ngspice's integrated noise is 2.4 % (tt) to 5.0 % (fast) below a power-law integral of its own spectrum, so the noise figure is a few percent low.
     - low, the row is unmet
     - Not changed. The open list and the datasheet say so.
     - noise bench
   * - 23
     - Static timing drives CLK from a kit buffer, while the benches use 20 ns edges.
     - low
     - The routed clock buffer sharpens the edge. The datasheet states the clock edge that timing assumes.
     - flow report
   * - 24
     - No row held the transient's CPU time to the 5 minutes a corner of the plan.
     - low
     - Own row ``tran_cpu`` (at most 300 s).
     - tran bench

Review of the landed design
---------------------------

After the control logic, the model and the drawn core had landed, the design was reviewed as built by a reviewer who had no part in it, who read the specification, the plan, every block's netlist, the benches, the configurations, the pending list, the records and the layout script and worked the sizes by hand (findings 27 to 31). Findings 25, 26, 32 and 33 come from the clean-clone CI run of 2026-12-26, its logs, one throwaway operating point of the extraction and a throwaway run of the distortion bench with a longer record. Figures in the last column are from the runs that the rows and their failure notes name.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - 25
     - The specification judges gain, noise and bandwidth on the extracted core, but every channel bench reached the core through sielu_amplifier, where signoff does not map a probe onto an extraction, so every channel row ran on the core's schematic.
     - the extracted rows were not judged
     - The fixtures (benches/lib/amplifier.sp, channel.sp) instantiate sielu_core, sielu_gain2 and sielu_buffer at the top of the deck with sielu_amplifier's and sielu_channel's connections and wire loads, and sielu_core has its layout key in signoff/sielu.toml. The core's inner wire loads left the fixtures, because the extraction carries them. signoff's table marks the rows "on the schematic", because it calls a bench's netlist a schematic wherever one block is one (sielu_gain2, sielu_buffer, the kit's logic cells); each run's cells.spice holds the core "extracted by the project".
     - every channel row at every corner on the extraction; tests/fixtures.test (the fixtures against sielu_amplifier and sielu_channel, with slips that must be caught)
   * - 26
     - Every operating point of the extraction took about 50 s under SPARSE, and one core_ac point 14.5 minutes, so the channel could not run on it inside CI.
     - blocks finding 25 within the CI time
     - KLU for operating points, searches, ac and transients (benches/lib/solver.sp) and SPARSE for the noise analyses: 0.84 s against 35.3 s for one operating point. The transient also missed its CPU row on Magic's netlist (491 s), so the channel simulates the project's own extraction, Magic's netlist with each transistor's fingers joined (layout/merge_fingers.tcl), with all of Magic's capacitance: 163 s to 168 s a corner in the clean-clone run.
     - doc/failures, note on the extraction's CPU time (KLU against SPARSE throughout at one point of the ac and noise benches); own row tran_cpu; CI time
   * - 27
     - The high-pass corner, set by the gates' tunnelling current through the pseudo-resistors, takes the gain at 1 Hz 5.6 dB down at tt, 27 C and 20 dB down at fast, 85 C (extracted core), while the gain rows are read at 300 Hz.
     - in-band gain for EEG and ECG; stretch row highpass_hot
     - The ac bench prints the gain at 0.5 Hz, 1 Hz and 10 Hz against 300 Hz at every point, and the datasheet gives the corner and those gains at every corner and temperature (doc/band_by_corner.md). The attempt that splits the gate's conductance and acts on its largest term is not made yet.
     - ac bench: ``fhp_high_hz``, ``gain_high_1hz_rel_db`` and the others
   * - 28
     - CMRR read 73.27 dB against 70 dB, but the bench accepted gates held to 0.5 % of their current, which moves the common-mode leak by up to 3 dB.
     - cmrr may fail in silicon
     - On the extraction a single reading of the held current scattered by up to 4 % of the gate current, so the 0.5 % gate judged noise. The search now only brackets the zero, and the bench fits a plane to each gate's held current at 24 points about it, without transient operating points and outliers. cmrr_db is the CMRR with the leak grown by twice the move that the fit's standard errors give (about 2 dB near 75 dB), and every sample prints cmrr_error_db and cmrr_hold_pct beside it. The shared search also takes its first two operating points again where they fall back to transient ones, because one sample had read VCMI from such a point and given no figure.
     - cmrr bench, 30 samples, each with its hold error
   * - 29
     - The pseudo-resistors' n-wells sit on the input gates, and their junction to the substrate was in no simulation. The kit's diode ddnwpsub at the drawn area and perimeter carries 43 pA a gate at 85 C, more than the tunnelling current at tt and slow, so the gates settle 34 mV and 83 mV below VCMI and the input pair falls to 1.92 UT and 1.76 UT above saturation.
     - signal_saturation at 85 C; offset and CMRR at 85 C
     - The junction is in every channel bench (benches/lib/wells.sp) with a lognormal mismatch of sigma 0.135 a gate. The runs call for moving the wells off the gates, a change of the input stage's schematic and layout, so signal_saturation stays open until then.
     - ac, noise and cmrr benches at 85 C with and without the junction; doc/failures, note on the pseudo-resistor wells; signoff/pending
   * - 30
     - The distortion bench ran fast at 1.3 V only, while the smallest signal margin is at fast, 1.1 V, 85 C.
     - thd_low at fast, 1.1 V, 85 C
     - ``make crossings`` runs the distortion bench there at 300 mVpp within 0.1 %: 0.404 %.
     - make crossings, doc/crossings.md
   * - 31
     - The pseudo-resistors stand P P N N P P N N in one row, and the two sides' Cin are two blocks about 280 um apart, so a gradient offsets one gate against the other.
     - cmrr and offset in silicon
     - Not changed yet. The pseudo-resistors and Cin are redrawn with the input stage's next change.
     - none yet
   * - 32
     - The quietest point of the noise attempts was left out because a settle to VCMI recovers slowly on it.
     - noise and high-pass corner worse than reachable
     - Not changed yet. The settle to each gate's own level comes with the input stage's next change. On the extracted core with the well junctions the present settle recovers within 3.5 s on all ten samples.
     - settle bench, own row settle_recovery
   * - 33
     - The distortion bench opened its window 5 ms after the settle release, inside the decay of the tone's start, and read 0.82 % at fast, 85 C where the circuit settles to about 0.37 %.
     - thd_low's figure at fast overstated about twofold
     - The tone rises over half a period from the release as a raised cosine, which leaves a sixth of the step, and the harmonics are taken over two periods from 20 ms of a 40 ms record, checked against 200 ms records at fast, 85 C.
     - distortion bench at every corner; doc/failures, note on the distortion read through the high-pass transient
   * - 34
     - ngspice's gmin across the well diodes holds the gates low at 27 C and below, so the high-pass corners at slow read low.
     - stated figures at slow
     - Stated beside those figures.
     - ac bench at slow with gmin at 1e-15 on a copy (datasheet)
