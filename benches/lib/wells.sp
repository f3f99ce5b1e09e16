* n-well junctions of the pseudo-resistors on the input gates
* Every pseudo-resistor's n-well is tied to its input gate, and neither the kit's MOS models nor the
* capacitance-only extraction hold the well's junction to the substrate. Each gate carries four
* wells of 62.32 um by 5.10 um in the drawn core, 1271.328 um2 with 539.36 um of edge.
* ddnwpsub is the kit's only diode from an n-well to the p-substrate, fitted in reverse from -40 C
* to 125 C. Its edge part, most of the current here, is a well's edge against the substrate with no
* p-well block (xd = 0), as drawn. Its bottom part was fitted on nBuLay rather than on a plain well.
* dantenna and dpantenna are n+ and p+ diffusion junctions, and the ESD cells' substrate diodes have
* no leakage fit.
* ngspice puts gmin across each of the subcircuit's four diodes, about 2 pA a gate at 0.5 V. That is
* 5 % of the junction at 85 C but all that the benches show at 27 C and below.
xwellp xcore.xinput.gp 0 ddnwpsub ab=1271.328p pb=539.36u
xwelln xcore.xinput.gn 0 ddnwpsub ab=1271.328p pb=539.36u

.control
set num_threads=1

* junction mismatch
* The kit gives this diode no statistics. Its only diode statistics, the saturation current of
* dschottky_nbl1, lie at 0.66 and 1.5 times typical at -3 and +3 sigma, a lognormal sigma of 0.135,
* and each gate's leakage takes that on its own. For two junctions side by side this is
* pessimistic, because local mismatch is normally well below the process spread.
* The draw is made here and not in a .param, because ngspice draws an agauss .param afresh at every
* use, and because a run without mismatch has a seed too. The junctions keep their drawn size
* wherever the kit's transistors carry no mismatch, which the second pair's delvto shows. Coming
* after every draw of the kit's devices, the draw leaves a sample's transistor mismatch as it was.
* A reset restores the drawn size, so a mismatch bench must not reset.
let junction_scale_p = 1
let junction_scale_n = 1
if @n.xgain2.xmp.nsg13_lv_pmos[delvto] ne 0
  let junction_scale_p = exp(0.135 * sgauss(0))
  let junction_scale_n = exp(0.135 * sgauss(0))
end
foreach side p n
  let well_scale = junction_scale_{$side}
  let well_bottom = @d.xwell{$side}.douter[area] * well_scale
  let well_edge = @d.xwell{$side}.douteredge0[area] * well_scale
  alter @d.xwell{$side}.douter[area] = $&well_bottom
  alter @d.xwell{$side}.douteredge0[area] = $&well_edge
  alter @d.xwell{$side}.douteredge0[pj] = $&well_edge
  echo "junction_scale_{$side} = $&well_scale"
end
.endc
