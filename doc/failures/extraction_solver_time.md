# CPU time of the drawn core's extraction

With the channel benches moved onto the drawn core's extraction, every operating point of the core went through ngspice's dynamic gmin stepping and one core_ac point at tt, with its gate search, took 14.5 minutes in the clean-clone CI run of 2026-12-26 (build/signoff/sielu_core/spec/core_ac/tt/run.log). The channel's 27 gain points, 60 mismatch samples and the transients could not have run inside CI that way.

## Cause

Magic's netlist of the core has 4,307 wiring capacitors, many of them between inner nets, and they fill in the matrix that SPARSE factors at every Newton iteration. One operating point of the ac bench (tt, 1.2 V, 27 C, gates held at 0.4 V, deck cut down from `signoff sim signoff/sielu.toml ac`, runs in /tmp outside CI on 2026-12-26) gave:

| Netlist | Solver | Iterations | Analysis time |
|---|---|---|---|
| Magic's extraction | SPARSE | 402 | 35.3 s |
| Magic's extraction | KLU | 405 | 0.84 s |
| schematic | SPARSE | 332 | 0.40 s |
| schematic | KLU | 334 | 0.32 s |

The iteration count is the same under both solvers (gmin stepping is taken on the schematic too, because of the held gates), so the whole difference lies in the factorisation.

A second cost showed in the transients. Magic gives every finger of a multi-finger transistor its own instance (295 MOS instances, dummies included, where the schematic has 65 devices and the joined netlist 39), and the channel transient spent most of its time evaluating them: 491 s of CPU at tt on Magic's netlist under KLU (`signoff sim signoff/sielu.toml tran --corner tt`, 2026-12-26), against the own row tran_cpu of at most 300 s. A 5 ms slice of that deck, run twice side by side under the same load, took 53.3 s (36.9 s of it in device evaluation) on Magic's netlist and 24.6 s (12.6 s) with the fingers joined.

## Fix

- benches/lib/solver.sp sets `.options klu` and is included by every fixture and by the core's own benches. The noise bench and the model bench switch back with `option sparse` in their control blocks just before the noise analysis, because ngspice 45 refuses a noise analysis under KLU.
- The channel simulates the project's own extraction (`extracted` in signoff/sielu.toml): Magic's netlist, written by `signoff extract`, with the fingers of each transistor joined into one device of ng fingers by layout/merge_fingers.tcl. Every capacitor, resistor and net is kept (7.064 pF in 4,307 capacitors in both), and the fingers' junction areas and perimeters are summed on the nets they touch. The kit's mismatch model draws threshold and mobility once for each device with a sigma that falls with the square root of its area, so one device of 20 fingers has the spread of 20 separate fingers averaged. Only the width's own random term, which is absolute, is drawn once for the whole device instead of once for each finger, and it is negligible at these widths. The tran bench then took 230 s at tt in that run, and 163 s to 168 s a corner in the clean-clone CI run of commit 8911c84.
- signoff/sielu_core.toml keeps Magic's netlist, which its two benches simulate fast enough under KLU (core_ac: 32 s at tt instead of 14.5 minutes).

## Check against SPARSE

The same decks were run once with SPARSE throughout (runs in /tmp outside CI on 2026-12-26, Magic's netlist, before the fingers were joined):

| Bench, point | Figure | KLU, SPARSE for noise | SPARSE throughout |
|---|---|---|---|
| noise, tt, 85 C | vn_in_uvrms | 12.5425 uVrms (98 s) | 12.5492 uVrms (915 s) |
| noise, tt, 85 C | gate rise above VCMI | 46.92 mV | 47.02 mV |
| ac, tt, 1.2 V, 27 C | gain_high_db, gain_low_db | 40.2427, 28.2020 (46 s) | 40.2448, 28.2020 (1756 s) |
| ac, tt, 1.2 V, 27 C | f3db_high_hz, fhp_high_hz | 9834.5, 1.6963 | 9834.5, 1.6927 |

The gate search ends at a slightly different held point under each solver, because the net gate current is resolved only to about 0.5 pA at the default abstol. The largest difference, 0.2 % in the high-pass corner, is of the size that this moves.

## Schematic and extraction differ in gate current

The net gate current at VCMI is about 30 % lower on the extraction than on the schematic (18.6 pA against 24.9 pA at tt, 1.2 V, 27 C with the gates at 0.4 V). The cause is the kit's parameter pre_layout: a schematic device defaults to pre_layout=1, which lengthens the gate overlap (lov) to stand for the layout's extra capacitance, and the gate-to-source and gate-to-drain tunnelling of that overlap grows with it. Magic's netlist sets pre_layout=0. The schematic with pre_layout=0 on every device reads 17.2 pA at the same point (with the well junctions of the pseudo-resistors, which draw about 2 pA the other way). The high-pass corner and the gate current's shot noise fall by the same proportion on the extraction, so the channel's high-pass corner reads 1.6 Hz at tt, 27 C where the schematic gave 2.2 Hz.
