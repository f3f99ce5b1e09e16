* sielu channel with its control logic between electrodes and the adc load
.include ../../spice/sielu_core.spice
.include ../../spice/sielu_amplifier.spice
.include ctrl_rtl.sp
.include ../../spice/sielu_channel.spice

xdut vdd 0 inp inn outp outn range settle clk rst_n sielu_channel

.include electrodes.sp

* clock and reset from the soc
rclk clk_drive clk 1k
rreset reset_drive rst_n 1k

* Wire loads of the core's inner nets. The channel simulates the core's schematic, which carries
* none since the core is drawn, so the loads stand here: the gates as the drawn core's extraction
* gives them (377 fF and 370 fF), VCMI and the bias lines as estimates.
cwgp xdut.xamplifier.xcore.xinput.gp 0 0.37p
cwgn xdut.xamplifier.xcore.xinput.gn 0 0.37p
cwvcmi xdut.xamplifier.xcore.xinput.vcmi 0 0.2p
cwvbp xdut.xamplifier.vbp 0 50f
cwvbpc xdut.xamplifier.vbpc 0 50f

* The multiplier has a dead state, and the ac-coupled gates are held by picoampere currents, so the
* operating point starts from the live bias.
.nodeset v(xdut.xamplifier.xcore.xbias.vg)={vdd-0.27} v(xdut.xamplifier.xcore.xbias.vs8)={vdd-0.066}
.nodeset v(xdut.xamplifier.xcore.xbias.vnc)=0.41 v(xdut.xamplifier.xcore.xbias.vn)=0.36
.nodeset v(xdut.xamplifier.vbp)={vdd-0.36} v(xdut.xamplifier.vbpc)={vdd-0.43}
.nodeset v(xdut.xamplifier.xcore.xinput.vcmi)=0.37 v(xdut.xamplifier.xcore.xinput.gp)=0.51 v(xdut.xamplifier.xcore.xinput.gn)=0.51
.nodeset v(xdut.xamplifier.x1p)=0.37 v(xdut.xamplifier.x1n)=0.37 v(xdut.xamplifier.xcore.xinput.tail)={vdd-0.42}
