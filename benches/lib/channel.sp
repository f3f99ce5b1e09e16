* sielu channel between electrodes and the adc load
.include ../../spice/sielu_core.spice
.include ../../spice/sielu_channel.spice

xdut vdd 0 inp inn outp outn range settle sielu_channel

* body potential held at mid-supply by the patch's reference electrode
vbody body 0 {vdd/2}

* electrodes, 51 kohm parallel 47 nF each
relp ep inp 51k
celp ep inp 47n
reln en inn 51k
celn en inn 47n

* adc sampling load
cloadp outp 0 2p
cloadn outn 0 2p

* range and settle pins from a logic driver
rrange range_drive range 1k
rsettle settle_drive settle 1k

* thermal voltage at the simulated temperature
but ut 0 v='8.617333e-5*(temper+273.15)'

* The multiplier has a dead state, and the ac-coupled gates are held by picoampere currents, so the
* operating point starts from the live bias.
.nodeset v(xdut.xcore.xbias.vg)={vdd-0.27} v(xdut.xcore.xbias.vs8)={vdd-0.066}
.nodeset v(xdut.xcore.xbias.vnc)=0.41 v(xdut.xcore.xbias.vn)=0.36
.nodeset v(xdut.vbp)={vdd-0.36} v(xdut.vbpc)={vdd-0.43}
.nodeset v(xdut.xcore.xinput.vcmi)=0.37 v(xdut.xcore.xinput.gp)=0.51 v(xdut.xcore.xinput.gn)=0.51
.nodeset v(xdut.x1p)=0.37 v(xdut.x1n)=0.37 v(xdut.xcore.xinput.tail)={vdd-0.42}
