* input gates of the core alone held at their settled DC level, as in the channel's benches
lholdp xdut.xinput.gp holdp 1e18
lholdn xdut.xinput.gn holdn 1e18
vholdp holdp 0 0.4
vholdn holdn 0 0.4

.control
set hold_vcmi = xdut.xinput.vcmi
set hold_gate_p = xdut.xinput.gp
set hold_gate_n = xdut.xinput.gn

* a coarser search, larger steps and a stop at 1 % of the gate current, which moves the gain by far
* less than the row's margin
set hold_step = 0.04
set hold_tolerance = 1e-2
.endc
.include hold_search.sp
