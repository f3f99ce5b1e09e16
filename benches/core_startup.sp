Sielu core bias start-up from a fast and a slow supply ramp and from the dead state, core alone
.include ../spice/sielu_gain2.spice
.include ../spice/sielu_buffer.spice
.include ../spice/sielu_rseg11.spice
.include lib/solver.sp

xdut vdd 0 inp inn sel_high sel_low settle x1p x1n vbp vbpc sielu_core

* the second stage and the followers are the loads of the core's outputs and bias lines
xgain2 vdd 0 x1p x1n x2p x2n vbp vbpc sielu_gain2
xbuffer vdd 0 x2p x2n outp outn vbp vbpc sielu_buffer
cloadp outp 0 2p
cloadn outn 0 2p

* supply from a regulator with 10 ohm output resistance, ramped from 0 V in 100 us, then in 10 ms
vsupply supply 0 dc {vdd} pwl(0 0 100u {vdd})
rsupply supply vdd 10

* electrodes, 51 kohm parallel 47 nF each, to the body, which the patch's reference electrode
* holds at mid-supply from the same regulator
vbody body 0 dc {vdd/2} pwl(0 0 100u {vdd/2})
relp body inp 51k
celp body inp 47n
reln body inn 51k
celn body inn 47n

* range and settle from logic on the same supply
* Settle is held from reset, so the gates sit at VCMI and the operating point is a true DC one.
vhigh high_drive 0 dc {vdd} pwl(0 0 100u {vdd})
rhigh high_drive sel_high 1k
rlow sel_low 0 1k
vsettle settle_drive 0 dc {vdd} pwl(0 0 100u {vdd})
rsettle settle_drive settle 1k

* thermal voltage at the simulated temperature
but ut 0 v='8.617333e-5*(temper+273.15)'

* The multiplier has a dead state, so the operating point starts from the live bias.
.nodeset v(xdut.xbias.vg)={vdd-0.27} v(xdut.xbias.vs8)={vdd-0.066}
.nodeset v(xdut.xbias.vnc)=0.41 v(xdut.xbias.vn)=0.36
.nodeset v(vbp)={vdd-0.36} v(vbpc)={vdd-0.43}
.nodeset v(xdut.xinput.vcmi)=0.37 v(x1p)=0.37 v(x1n)=0.37 v(xdut.xinput.tail)={vdd-0.42}

* A transient with uic starts these nodes from their nodesets, near the live bias, unless they
* are given an initial condition as well. The operating point ignores .ic. The last run holds the
* bias at its dead state for its operating point and releases it at 0 s, so that only the start-up
* circuit can move it.
.param dead_high=0
.ic v(xdut.xbias.vg)={dead_high} v(xdut.xbias.vs8)={dead_high}
.ic v(vbp)={dead_high} v(vbpc)={dead_high} v(xdut.xinput.tail)={dead_high}
.ic v(xdut.xbias.vnc)=0 v(xdut.xbias.vn)=0 v(xdut.xinput.vcmi)=0
.ic v(xdut.xinput.gp)=0 v(xdut.xinput.gn)=0 v(x1p)=0 v(x1n)=0

.control
set num_threads=1

* live operating point, where the drop across R is F n UT
op
let vr_op = v(vdd) - v(xdut.xbias.vs8)
let bias_vr_ut = vr_op / v(ut)
let supply_final = v(supply)
set supply_final = $&supply_final
let body_final = v(body)
set body_final = $&body_final
echo "bias_vr_ut = $&bias_vr_ut"
print vr_op > startup_op.txt

* every node from 0 V
tran 100n 400u 0 200n uic
let vr = v(vdd) - v(xdut.xbias.vs8)
wrdata startup_wave.txt vr

foreach source vsupply vhigh vsettle
  alter @{$source}[pwl] = [ 0 0 10m $supply_final ]
end
alter @vbody[pwl] = [ 0 0 10m $body_final ]
tran 5u 10.4m 0 10u uic
let vr = v(vdd) - v(xdut.xbias.vs8)
wrdata startup_slow_wave.txt vr

* from the dead state at the full supply
* A step of this run takes about thirty times as long as one of the ramps on the extracted core,
* so the run is kept short, with coarse steps after the start, which takes under 10 us.
alterparam dead_high = $supply_final
reset
foreach source vsupply vhigh vsettle
  alter @{$source}[pwl] = [ 0 $supply_final 1 $supply_final ]
end
alter @vbody[pwl] = [ 0 $body_final 1 $body_final ]
tran 100n 100u 0 1u
let vr = v(vdd) - v(xdut.xbias.vs8)
wrdata startup_dead_wave.txt vr
.endc
.end
