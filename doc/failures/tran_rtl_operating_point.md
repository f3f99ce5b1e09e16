# The channel transient with the logic as RTL lost 1.6 dB at the fast corner

With the logic as RTL through d_cosim, the logic's outputs are low at the operating point, so the settle switches are open there and the floating gates have no DC solution. The first version of the transient therefore started with `uic` from the nodesets and `.ic` on the inputs. At the fast corner it read 38.4 dB and 27.5 dB (gain error 1.62 dB), against 0.09 dB at tt. A run with the gates, VCMI and the inputs recorded showed the cause: with `uic` the cmim cells' inner nodes start at 0 V, the first step charges Cin through the input node, and the input common mode starts near 1.18 V and decays with the electrodes' 2.4 ms time constant. It was still 80 mV high when the settle was released at 4.99 ms, and its fall coupled through Cin into both gates, which dropped 57 mV and took the input pair to within 4 UT of saturation.

Fix: the transient computes an operating point again, with the gates held at 0.45 V by `.ic` (which ngspice enforces during the operating point and releases at 0 s), and the power-on reset closes the settle switches at 1 us. The gates then sit at VCMI from 1 us to the release, as in the transient with kit-cell drivers, and the fast corner reads a gain error of 0.10 dB (`.ci/run` of 2026-12-26).

That run's sign-off still noted a transient fallback for the operating point of the bench: at slow, gmin and source stepping failed, because both range switches are open at the operating point too and the second pair's gates (X1P, X1N) float. They are now held at 0.37 V, the first stage's drain level, for the operating point alone, and the slow corner's operating point converges by gmin stepping (gain error 0.16 dB at slow and 0.11 dB at fast, `.ci/run` of 2026-12-26 after the change). The range switch closes about 3.1 ms into the run, before any measured period.
