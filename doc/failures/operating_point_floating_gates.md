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
| gates held through a series inductor (open in ac) | fails |
| continuation from SETTLE on, settle switches scaled down in small steps | converges only while the switches are strong |
| gmin stepping traced | stalls near 3.6e-10 S, where the shunt on the gates matches the pseudo-resistors' conductance |

With the gates held by sources the net current into a gate is 9.8 pA at 0.471 V and -3.9 pA at 0.50 V, so the DC point lies near 0.49 V at that corner.

Fix so far: `rshunt=1e15` lets every transient operating point finish, the ac bench takes the midband gain at the peak of the response so that an unsettled high-pass corner cannot pull it down, and the gate-dependent figures (high-pass corner, gate rise, pseudo-resistor shot noise) are marked in the results as coming from the transient operating point. A true DC operating point of the floating gates is still open.
