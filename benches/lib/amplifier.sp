* sielu amplifier between electrodes and the adc load, its selects from kit cells as the logic's
* The blocks of sielu_amplifier stand at the top of the deck with its connections and wire loads, so
* that a probe into the drawn core begins at the core's own instance (tests/fixtures.test
* compares them).

xcore vdd 0 inp inn sel_high sel_low settle_int x1p x1n vbp vbpc sielu_core
xgain2 vdd 0 x1p x1n x2p x2n vbp vbpc sielu_gain2
xbuffer vdd 0 x2p x2n outp outn vbp vbpc sielu_buffer

* core to second stage and bias to the outer tails, wire load estimate as in sielu_amplifier
cx1p x1p 0 30f
cx1n x1n 0 30f
cvbp vbp 0 40f
cvbpc vbpc 0 40f
cx2p x2p 0 20f
cx2n x2n 0 20f

* range and settle from kit cells, as the logic drives them, with the wire loads of sielu_channel
xrange_high sel_high range vdd 0 sg13g2_buf_1
xrange_low sel_low range vdd 0 sg13g2_inv_1
xsettle settle_int settle vdd 0 sg13g2_buf_1
cselh sel_high 0 15f
csell sel_low 0 15f
csettle settle_int 0 15f

.include electrodes.sp
.include wells.sp
.include solver.sp

* The multiplier has a dead state, and the ac-coupled gates are held by picoampere currents, so the
* operating point starts from the live bias.
.nodeset v(xcore.xbias.vg)={vdd-0.27} v(xcore.xbias.vs8)={vdd-0.066}
.nodeset v(xcore.xbias.vnc)=0.41 v(xcore.xbias.vn)=0.36
.nodeset v(vbp)={vdd-0.36} v(vbpc)={vdd-0.43}
.nodeset v(xcore.xinput.vcmi)=0.37 v(xcore.xinput.gp)=0.51 v(xcore.xinput.gn)=0.51
.nodeset v(x1p)=0.37 v(x1n)=0.37 v(xcore.xinput.tail)={vdd-0.42}
