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

* Wire loads of the core's inner nets. The channel simulates the core's schematic, which carries
* none since the core is drawn, so the loads stand here: the gates as the drawn core's extraction
* gives them (377 fF and 370 fF), the inputs, VCMI and the bias lines as estimates.
cwinp inp 0 1p
cwinn inn 0 1p
cwgp xdut.xcore.xinput.gp 0 0.37p
cwgn xdut.xcore.xinput.gn 0 0.37p
cwvcmi xdut.xcore.xinput.vcmi 0 0.2p
cwvbp xdut.vbp 0 50f
cwvbpc xdut.vbpc 0 50f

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
