* sielu amplifier between electrodes and the adc load, its selects from kit cells as the logic's
.include ../../spice/sielu_core.spice
.include ../../spice/sielu_amplifier.spice

xdut vdd 0 inp inn outp outn sel_high sel_low settle_int sielu_amplifier
xrange_high sel_high range vdd 0 sg13g2_buf_1
xrange_low sel_low range vdd 0 sg13g2_inv_1
xsettle settle_int settle vdd 0 sg13g2_buf_1
cselh sel_high 0 15f
csell sel_low 0 15f
csettle settle_int 0 15f

.include electrodes.sp

* Wire loads of the core's inner nets. The channel simulates the core's schematic, which carries
* none since the core is drawn, so the loads stand here: the gates as the drawn core's extraction
* gives them (377 fF and 370 fF), VCMI and the bias lines as estimates.
cwgp xdut.xcore.xinput.gp 0 0.37p
cwgn xdut.xcore.xinput.gn 0 0.37p
cwvcmi xdut.xcore.xinput.vcmi 0 0.2p
cwvbp xdut.vbp 0 50f
cwvbpc xdut.vbpc 0 50f

* The multiplier has a dead state, and the ac-coupled gates are held by picoampere currents, so the
* operating point starts from the live bias.
.nodeset v(xdut.xcore.xbias.vg)={vdd-0.27} v(xdut.xcore.xbias.vs8)={vdd-0.066}
.nodeset v(xdut.xcore.xbias.vnc)=0.41 v(xdut.xcore.xbias.vn)=0.36
.nodeset v(xdut.vbp)={vdd-0.36} v(xdut.vbpc)={vdd-0.43}
.nodeset v(xdut.xcore.xinput.vcmi)=0.37 v(xdut.xcore.xinput.gp)=0.51 v(xdut.xcore.xinput.gn)=0.51
.nodeset v(xdut.x1p)=0.37 v(xdut.x1n)=0.37 v(xdut.xcore.xinput.tail)={vdd-0.42}
