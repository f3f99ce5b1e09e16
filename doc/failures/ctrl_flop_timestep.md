# The routed logic does not run reliably as transistors in ngspice

The plan ran sielu_ctrl's routed netlist of kit cells as transistors inside the whole-channel transient. Three things stopped it.

- CPU time. The channel transient is 35 ms long, 1147 cycles of the 32.768 kHz clock. The routed netlist alone (640 transistors, wire loads from OpenRCX) took 2180 s of CPU for 35 ms at tt (a deck of its own outside CI, 2026-12-25, inputs through kit buffers), and a synthesised netlist inside the channel reached only 3.1 ms in 139 s, against the 5 minutes a corner that the transient may take.
- Timestep too small. Runs of the netlist stop at a clock or input edge shortly after the release of reset, at a node of the flops. A single sg13g2_dfrbpq_1 toggled through an inverter stops the same way with the configuration's `reltol=1e-4`, with trapezoidal and with gear steps, with and without `rshunt`, and with 1.5 fF on every net.
- Wrong states. With `reltol=1e-4` and 20 ns source edges, one dfrbpq_1 wired as a divider gave 58 toggles where 29 are right, with no clock edge at the extra ones. Default reltol with 1 ns edges gave none. The only setting that ran the routed netlist to 35 ms with the right sequence (`reltol=1e-4`, 1 ns edges, inputs through kit buffers) stopped on an earlier build's netlist at 1.84 ms, and a bench of the final routed netlist alone (2.45 ms, reset, a range change and a settle pulse) stopped with timestep too small in all five settings tried: `reltol=1e-3` with 20 ns edges through 1 kohm, and `reltol` of 1e-4 and 1e-3 with 1 ns and 20 ns edges through kit buffers.

Fix: the whole-channel transient runs sielu_ctrl as its RTL in Icarus through ngspice's d_cosim (benches/lib/ctrl_rtl.sp), with kit buffers driving the switches, and takes 143 s to 149 s of CPU a corner (`.ci/run` of 2026-12-26). The routed netlist runs as transistors in its own bench (benches/ctrl.sp) at every corner, on a clock compressed to a 10 ns period with 0.2 ns edges and steps held to 50 ps, where a single flop toggles once an edge and the whole netlist gives the right sequence in about 4 minutes of CPU. The logic testbench and the reset test also run the routed netlist at gate level in Icarus, and static timing covers the slow and fast Liberty corners.
