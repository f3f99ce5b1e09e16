# Operating point of the floating input gates

ngspice 45 does not find the DC operating point of the whole channel. Newton iteration, gmin stepping and source stepping all fail, and ngspice falls back to its transient operating point, which runs 10 us from the supplies switched on. The input gates are held only by picoampere currents through 100 pF, so after 10 us they are nowhere near DC. At tt, 1.3 V, -20 C both gates read 0.62 V from the transient operating point, while a 3 s transient of the bias and input stage settles them at 0.471 V, 166 mV above VCMI. The pseudo-resistors then carry about 0.9 nA instead of the gate current of about 10 pA, so the high-pass corner read 55 Hz and the input noise 61 uVrms at that point (run `signoff sim signoff/sielu.toml ac --corner tt` and `... noise --corner tt` of this state).

Runs made on the bias and input stage alone, with the kit's tt models at -20 C:

| case | result |
|---|---|
| one gate held by a source, the other floating | Newton converges |
| both gates held by sources | Newton converges |
| both floating, with nodesets at the settled values | fails |
| both floating, pseudo-resistors replaced by 10 Gohm | Newton converges |
| both floating, shunt to ground from 1 Tohm down to 100 Gohm (rshunt) | fails |
| gates held through a series inductor (open in ac), abstol 1e-15 | fails |
| gates held through 1e12 H to a source at their DC level, abstol 1e-12 | converges at all 15 points of the first noise attempt, but needs that level from a held-gate sweep first, and puts a source in place of the pseudo-resistors' DC path, so it serves that analysis only |
| continuation from SETTLE on, settle switches scaled down in small steps | converges only while the switches are strong |
| gmin stepping traced | stalls near 3.6e-10 S, where the shunt on the gates matches the pseudo-resistors' conductance |

With the gates held by sources the net current into a gate is 9.8 pA at 0.471 V and -3.9 pA at 0.50 V, so the DC point lies near 0.49 V at that corner.

The transient operating point ramps every source from zero, and the gates follow the electrodes' level (VDD/2 at the body) through Cin, which is why they end near 0.62 V rather than near VCMI.

A longer pseudo-transient in place of the operating point (`optran 0 0 0 1m 5 10m`, 5 s in 1 ms steps, default abstol) was tried on the whole channel at three points:

| point | result |
|---|---|
| tt, 1.3 V, -20 C | gates at 0.4946 V, matching the held-gate estimate above, 16 s of CPU |
| slow, 1.1 V, -20 C | finishes, but the gates still differ by 105 uV (12 mV at the output), so the differential mode is not settled |
| fast, 1.3 V, 85 C | fails with timestep too small in the bias core, also with 2 ms steps |

It is not used, because it fails at one corner and costs 16 s for every operating point of every bench.

An abstol of 1e-15, set earlier in the hope of a DC solution, made every transient take steps near 0.1 us with about 50 Newton iterations each (100 us of the channel took 5 minutes of CPU). The default abstol is used again, and the transient benches hold SETTLE from power-up and release it 5 ms in, at a zero crossing of the input, as the control logic does after reset. Their operating point is then a true DC one with the gates on VCMI, and 35 ms of the channel take about 5 s.

Fix so far: `rshunt=1e15` lets every transient operating point finish, the ac bench takes the midband gain at the peak of the response so that an unsettled high-pass corner cannot pull it down, and the gate-dependent figures (high-pass corner, gate rise, pseudo-resistor shot noise) are marked in the results as coming from the transient operating point. A true DC operating point of the floating gates is still open. A pseudo-resistor biased to a set conductance near 0.3 nS (0.5 Hz with 100 pF) would fix the high-pass corner by design and give the node a conductance that Newton iteration can solve; its noise trades against the shot noise it replaces, so it belongs to the noise attempts.

The cmrr bench reaches the DC level in the other way: it holds SETTLE, releases it at 1 ms and runs 1.5 s before its tones start. At tt, 27 C the gates climb from VCMI (0.366 V) to 0.4997 V with a time constant near 0.3 s and are within 1 mV of it after 1 s. The differential mode settles more slowly, and its value depends on the time step: one mismatch sample ended with output offsets of 16.7 mV, 25.8 mV and 31.9 mV at maximum steps of 2 ms, 0.1 ms and 0.2 ms, and its CMRR read 57.3 dB at 2 ms against 69.8 dB to 72.8 dB at 0.2 ms and below. The bench uses 0.2 ms. The output still drifts slowly in the measuring windows: on the records of `signoff sim signoff/sielu.toml cmrr --corner tt` of 2026-12-25, shifting the window by 20 ms moves a sample's CMRR by up to 2.2 dB, and a least-squares fit of offset, trend and both tones moves it by up to 3 dB from the bench's figure, in either direction (sample 12: 65.95 dB by the bench, 65.1 dB to 68.3 dB by the fit). The cmrr row's figure is good to about 3 dB until the bench removes that drift.

## The settled point that the benches use

The ac, noise and cmrr benches now hold each gate through 1e18 H to a source and move the source until the net current into the gate is zero (bracket in 20 mV steps, then secant steps). Five faults of this search were met before it held:

| fault | seen | fix |
|---|---|---|
| bracket steps of 50 mV | Newton failed at slow, 85 C, and the run took the transient fallback (hold at 62 % of the gate current) | 20 mV steps |
| `alter vholdp dc = $&value` | the substitution prints six digits, so the source moved in 1 uV steps and the secant stalled with up to 1.2 % of the gate current left | `alter vholdp dc = value`, which takes the vector at full precision |
| abstol=1e-14 reltol=1e-6 vntol=1e-9 for the secant steps | the held current jumped by 1.5 pA between two points 1 uV apart at fast, -20 C, one op fell back to the transient operating point in a mismatch sample, and `.noise` afterwards read a gain near zero at slow, -20 C (1e14 uVrms) | the bench's own tolerances throughout |
| secant steps after the bracket had closed to below 1 uV | in the cmrr bench's tight tolerances one tt sample fell back to the transient operating point at the fifteenth step and read a false -7.7 pA at the next (run `signoff run signoff/sielu.toml` of 2026-12-25, sample 12) | the search stops once both brackets are narrower than 1 uV |
| a bracket gone stale, and the best readings of the two gates taken from different steps | with the wire loads of the drawn core on the gates, two of 30 tt samples were held only to 0.75 % and 1.64 %: one gate's bracket kept the sign of a reading made before the other gate moved, and the final point paired two levels that were never run together (`.ci/run` of 2026-12-25) | the best point is kept for both gates together, and a bracket that closes with its gate still off opens again by 5 mV, twice at most; all 30 tt and 30 fast samples were then held within 0.5 % with no fallback (worst CMRR 73.54 dB at tt, `signoff sim signoff/sielu.toml cmrr`) |


With these fixes every one of the 27 ac points and 6 noise points settles with no transient fallback, the largest held current being 1.13 % of the gate current (slow, 1.1 V, 27 C), in runs `signoff sim signoff/sielu.toml ac` and `... noise` of 2026-12-25 on the schematic.
