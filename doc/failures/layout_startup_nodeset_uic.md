# Start-up transient started from the nodesets

The first core start-up bench gave a settling time of 42 us at tt, -20 C, less than half of the 100 us supply ramp (`signoff sim signoff/sielu_core.toml core_startup --corner tt`, extracted). Its record started with the multiplier resistor's lower end at 0.5 V while the supply was at 0 V.

Cause: ngspice takes the `.nodeset` values as the starting voltages of a `tran ... uic` run, so the multiplier began near its live state instead of from 0 V. The nodesets are needed by the operating point, which finds the dead state without them.

Fix: the bench gives the same nodes `.ic` values of 0 V. A transient with uic then starts every node at 0 V, and the operating point ignores `.ic`. The settling time at tt, -20 C is now 87.8 us on the extracted core.
