Sielu bias start-up from a fast and a slow supply ramp and from the dead state
.include lib/amplifier.sp

* every node starts at 0 V and the supply ramps in 100 us, then in 10 ms as a battery patch's can
vsupply supply 0 dc {vdd} pwl(0 0 100u {vdd})
rsupply supply vdd 10
vinp ep body dc 0
vinn en body dc 0
vrange range_drive 0 0
* the logic holds settle from reset, so it rises with the supply; with the gates tied to VCMI the
* operating point is a true DC one, where the multiplier is found live
vsettle settle_drive 0 dc {vdd} pwl(0 0 100u {vdd})

* A transient with uic starts a node from its nodeset unless it has an initial condition too, so
* every nodeset node gets one. The multiplier leaves its zero-current state by itself on every ramp,
* because that state has a loop gain of K in weak inversion. The dead state is still a DC
* solution, so the last run holds the bias at it for its operating point (pmos gates and sources
* at the supply, nmos gates at 0 V) and releases it at 0 s; only the start-up circuit moves the
* multiplier out of it within the row's time.
.param dead_high=0
.ic v(xcore.xbias.vg)={dead_high} v(xcore.xbias.vs8)={dead_high}
.ic v(vbp)={dead_high} v(vbpc)={dead_high} v(xcore.xinput.tail)={dead_high}
.ic v(xcore.xbias.vnc)=0 v(xcore.xbias.vn)=0 v(xcore.xinput.vcmi)=0
.ic v(xcore.xinput.gp)=0 v(xcore.xinput.gn)=0 v(x1p)=0 v(x1n)=0

.control
set num_threads=1

* live operating point: the drop across R is F n UT
op
let vr_op = v(vdd) - v(xcore.xbias.vs8)
let bias_vr_ut = vr_op / v(ut)
let supply_final = v(supply)
set supply_final = $&supply_final
echo "bias_vr_ut = $&bias_vr_ut"
print vr_op > startup_op.txt

tran 100n 400u 0 200n uic
let vr = v(vdd) - v(xcore.xbias.vs8)
wrdata startup_wave.txt vr

alter @vsupply[pwl] = [ 0 0 10m $supply_final ]
alter @vsettle[pwl] = [ 0 0 10m $supply_final ]
tran 1u 10.4m 0 2u uic
let vr = v(vdd) - v(xcore.xbias.vs8)
wrdata startup_slow_wave.txt vr

alterparam dead_high = $supply_final
reset
alter @vsupply[pwl] = [ 0 $supply_final 1 $supply_final ]
alter @vsettle[pwl] = [ 0 $supply_final 1 $supply_final ]
tran 100n 400u 0 200n
let vr = v(vdd) - v(xcore.xbias.vs8)
wrdata startup_dead_wave.txt vr
.endc
.end
