# Pseudo-resistor wells leak from the input gates to the substrate

Each of the eight pseudo-resistors in sielu_input has its body, and so its own n-well, on its input gate. The well's junction to the p-substrate was in no simulation. The kit's MOS models hold a device's source and drain junctions to its well but not the well's junction to the substrate, and the extraction of the drawn core holds only capacitance. At 85 C the kit's diode for that junction carries 43 pA a gate, against a net current of 73 pA at fast, 25 pA at tt and 8 pA at slow that tunnelling brings into each gate at VCMI. It pulls the gates below VCMI at tt and slow, 85 C, where the input pair then misses the signal_saturation row, and its mismatch between the two gates sets the output offset at 85 C.

## The drawn wells

The wells were read from build/gds/sielu_core.gds with KLayout's Python module (2026-12-26). Every NWell shape was traced through its tie, contacts, vias and metals to the top cell's labels. Four wells reach xinput_GP and four reach xinput_GN, one for each pseudo-resistor, each a rectangle of 62.32 um by 5.10 um at y = 141.10 um, 2 um from its neighbours. No other well touches a gate net.

| Gate | Wells (lower left x, um) | Area | Perimeter |
|---|---|---|---|
| xinput_GP | 0.00, 64.32, 257.28, 321.60 | 1271.328 um2 | 539.36 um |
| xinput_GN | 128.64, 192.96, 385.92, 450.24 | 1271.328 um2 | 539.36 um |

## The diode

The channel benches add one kit subcircuit ddnwpsub a gate, from the gate node to the substrate (node 0), at the area and perimeter above (benches/lib/wells.sp, included by both channel fixtures). ddnwpsub is the kit's only diode from an n-well to the p-substrate, fitted in reverse from -40 C to 125 C. Its edge part, which carries 70 % of the current here, is a well's edge against the substrate without a p-well block, as drawn. Its bottom part was fitted on the buried layer of an isolation box rather than on a plain well. The other kit junctions are n+ and p+ diffusions (dantenna, dpantenna) or the ESD cells' substrate diodes, which have no leakage fit. The kit gives ddnwpsub no corners, so its current is the same at tt, slow and fast.

Current of one gate's junction at 0.5 V reverse, from throwaway ngspice decks with gmin at 1e-18 so that the junction is seen alone (build/work/wells/junction, 2026-12-26, model only):

| Temperature | ddnwpsub | of which edge | dantenna at the same size | ESD substrate diode at the same size |
|---|---|---|---|---|
| -20 C | 9e-6 pA | | | |
| 27 C | 0.0175 pA | 0.0115 pA | 51.7 pA | 0.216 pA |
| 85 C | 43.0 pA | 30.2 pA | 224 pA | 383 pA |

The current hardly depends on the reverse voltage between 0.1 V and 1.3 V. The hand estimate in the design review (review of the landed design) gave 1 pA to 20 pA a gate at 85 C, so the kit's model sits about twice above its top.

ngspice puts its gmin conductance (1e-12 S by default) across each of the subcircuit's four diodes. In the benches that adds 4 pS and about 2 pA a gate at every temperature, which is 5 % of the junction at 85 C and all of what the benches show at 27 C and below. At tt, 27 C, 1.2 V the gate current at VCMI reads 21.73 pA without the junction, 20.14 pA with it, and 21.64 pA with it under `.options gmin=1e-15` (ac bench, runs build/work/wells/m_ac_tt27_without, main_ac_tt27 on the project itself, and m_ac_tt27_gmin). The solver settings were left as they are. The junction also adds 0.29 pF a gate at 0.4 V, which takes about 0.02 dB from the gain (40.263 dB without it, 40.240 dB with it under gmin 1e-15).

### Mismatch

The kit gives ddnwpsub no statistics. Its only diode statistics, the saturation current of dschottky_nbl1, lie at 0.66 and 1.5 times typical at -3 and +3 sigma, which is a lognormal sigma of 0.135. Each gate's junction current is scaled by its own lognormal draw of that sigma in every mismatch run. For two junctions side by side this is pessimistic, because local mismatch is normally well below the process spread, and the offsets below scale with it.

The draw is made in the control block of benches/lib/wells.sp from the run's seed, after every draw of the kit's devices, so a sample's transistor mismatch is the same with and without the junction. An agauss in a .param does not serve, because ngspice draws it afresh at every use of the parameter (a throwaway deck with one such .param used by two sources gave two values), although it is drawn anew for each seed and kept across alter and reset. A run without mismatch has a seed as well, so the junctions keep their drawn size wherever the kit's transistors carry no mismatch. A reset restores the drawn size, so a bench that resets must not be run with samples.

The noise split counts the junction's shot noise as other and its series resistance as thermal. benches/post/noise.tcl books it under a block of its own, wells (noise_wells_uv).

## Effect at 85 C

The runs below are `signoff sim signoff/sielu.toml BENCH --corner CORNER --at temp=85 -j 1` of 2026-12-26 on copies of the project that differ only in the include of benches/lib/wells.sp, with the drawn core from its extraction and every other block from its schematic. The ac and noise runs (copies build/work/wells/root2_with and root2_without, and root2_gmin with `.options gmin=1e-15`) take the core as the configuration gives it, Magic's extraction with each transistor's fingers joined. The mismatch runs come from an earlier pair of copies (root_with and root_without) that took Magic's extraction with one device a finger. There the ac figures at 85 C lay within 0.1 UT and 0.03 dB of those below.

Without mismatch, at 1.1 V (ac bench, run folders build/work/wells/m_ac_fast85_*, m_ac_tt85_* and m_ac_slow85_*):

| Corner | Gate current at VCMI | Gate against VCMI | gain_high | fhp_high | Signal saturation margin |
|---|---|---|---|---|---|
| fast, without | 72.6 pA | +42.4 mV | 40.139 dB | 12.08 Hz | 2.95 UT |
| fast, with | 27.7 pA | +17.8 mV | 40.044 dB | 10.34 Hz | 2.16 UT |
| tt, without | 24.6 pA | +46.8 mV | 40.224 dB | 3.03 Hz | 4.53 UT |
| tt, with | -20.2 pA | -33.6 mV | 40.041 dB | 2.88 Hz | 1.93 UT |
| tt, with, gmin 1e-15 | -18.3 pA | -31.6 mV | 40.048 dB | 2.82 Hz | 1.98 UT |
| slow, without | 8.4 pA | +41.9 mV | 40.223 dB | 0.80 Hz | 5.71 UT |
| slow, with | -36.4 pA | -83.0 mV | 40.026 dB | 1.77 Hz | 1.76 UT |
| slow, with, gmin 1e-15 | -34.8 pA | -81.5 mV | 40.034 dB | 1.71 Hz | 1.79 UT |

At tt and slow, 85 C the junction takes more than the tunnelling current brings in, and the gates settle below VCMI. The pair's sources follow them down and its drain-source voltage shrinks, so signal_saturation (at least 2 UT) is missed at every supply of both corners, at 1.92 UT to 1.93 UT at tt and 1.76 UT at slow. With gmin at 1e-15 tt reads 1.98 UT to 2.01 UT and still misses at 1.1 V and 1.3 V, and slow reads 1.77 UT to 1.79 UT. The gain falls by 0.09 dB to 0.24 dB over the three corners and supplies. The high-pass corner follows the net current through the pseudo-resistors, so it falls at fast and tt and doubles at slow, where the stretch row highpass_hot is then missed as well. The other supplies differ from the figures in the table by less than 0.1 UT in margin and 0.18 dB in gain.

The input noise at fast, 85 C, 1.3 V is 22.66 uVrms with the junction and 22.96 uVrms without (noise bench, build/work/wells/m_noise_fast85_*). The junction's terms add up to 9.47 uV, which that run's split booked under electrodes (9.48 uV against 0.45 uV without), before the split gave the wells a block of their own. The pseudo-resistors now carry 28 pA instead of 73 pA, and the core's thermal and gate shot parts fall from 18.01 uV and 13.41 uV to 16.15 uV and 12.59 uV, which more than makes up for it.

Eight mismatch samples at each corner, 85 C, `cmrr --samples 8` on the earlier copies (build/work/wells/cmrr_fast85_* at 1.3 V and cmrr_tt85_* at 1.2 V):

| Corner | Output offset, high range | Output offset, low range | gain_high of the samples | CMRR where the bench gives one |
|---|---|---|---|---|
| fast, without | -19.0 mV to 16.1 mV (sigma 11.6 mV) | -5.5 mV to 8.7 mV | 39.98 dB to 40.63 dB | 65.7 dB to 90.3 dB (8) |
| fast, with | -91.2 mV to 198.2 mV (sigma 97.5 mV) | -21.4 mV to 49.6 mV | 39.77 dB to 40.52 dB | 51.4 dB to 71.3 dB (4) |
| tt, without | -42.7 mV to 19.4 mV (sigma 18.4 mV) | -11.5 mV to 9.5 mV | 39.99 dB to 40.66 dB | 89.5 dB and 99.7 dB (2) |
| tt, with | -287.3 mV to 518.2 mV (sigma 274 mV) | -72.7 mV to 161.3 mV | 31.53 dB to 40.42 dB, 3 of 8 under 39 dB | 52.4 dB to 77.9 dB (7) |

The offset follows the difference of the two junction currents at about 17 mV/pA at fast and 55 mV/pA to 60 mV/pA at tt in the high range. The sample with the largest difference (0.86 and 1.13 times nominal, 11.7 pA apart) drives the second pair out of its range at tt and reads 31.5 dB. The bench gives no CMRR for samples whose gates it held less closely than 0.5 %, and with the junction the gate current at VCMI, the reference of that figure, falls to 12 pA to 37 pA. On the later copies the cmrr bench, which was being changed at the time, printed the offsets but no gains (m_cmrr_*), and the offsets agreed with these within 35 mV at tt and 10 mV at fast.

## Conclusion

The runs call for moving the wells off the gates. At tt and slow, 85 C the junction alone, without any mismatch, takes the input pair below the signal_saturation row, and its mismatch sets the offset at 85 C. Even a local sigma of 3 % would leave about 100 mV (one sigma) at the output at tt, 85 C in the high range, five times what the rest of the channel gives there. With the wells tied to a low-impedance node, their leakage would no longer reach the gates, and only the pseudo-resistors' own p+ junctions to their wells, which the kit's MOS model holds, would stay on them. Such a node (VCMI, for example) changes the pseudo-resistors' body connection and their behaviour, so the change is one of the schematic and the layout together and needs the ac, cmrr and settle benches again.

The slow corner was not run with mismatch. The ac and noise benches were not run at -20 C, nor at 27 C apart from the one tt point above, and no other bench was run on the copies with and without the junction.
