* Input gates held at their settled DC level. Newton finds no DC point for gates held by picoampere
* currents, so each gate is tied through 1e18 H to a source, and the source is moved until the net
* current into the gate is zero. The inductor is a short at DC and above 6e12 ohm from 1 uHz up, so
* it is open in every analysed band.
lholdp xcore.xinput.gp holdp 1e18
lholdn xcore.xinput.gn holdn 1e18
vholdp holdp 0 0.4
vholdn holdn 0 0.4

.control
set hold_vcmi = xcore.xinput.vcmi
set hold_gate_p = xcore.xinput.gp
set hold_gate_n = xcore.xinput.gn
.endc
.include hold_search.sp
