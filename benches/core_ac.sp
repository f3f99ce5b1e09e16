Sielu core alone, first-stage gain at its settled gates, both ranges
.include ../spice/sielu_gain2.spice
.include ../spice/sielu_buffer.spice
.include ../spice/sielu_rseg11.spice
.include lib/hold_core.sp
.include lib/solver.sp

xdut vdd 0 inp inn sel_high sel_low settle x1p x1n vbp vbpc sielu_core

* the second stage and the followers load the core's outputs and bias lines as in the channel
xgain2 vdd 0 x1p x1n x2p x2n vbp vbpc sielu_gain2
xbuffer vdd 0 x2p x2n outp outn vbp vbpc sielu_buffer
cloadp outp 0 2p
cloadn outn 0 2p

vdd vdd 0 {vdd}

* electrodes, 51 kohm parallel 47 nF each, from the body at mid-supply
vbody body 0 {vdd/2}
vinp ep body dc 0 ac 0.5
vinn en body dc 0 ac 0.5 180
relp ep inp 51k
celp ep inp 47n
reln en inn 51k
celn en inn 47n

* range and settle from logic drivers
vhigh high_drive 0 {vdd}
rhigh high_drive sel_high 1k
vlow low_drive 0 0
rlow low_drive sel_low 1k
vsettle settle_drive 0 0
rsettle settle_drive settle 1k

.nodeset v(xdut.xbias.vg)={vdd-0.27} v(xdut.xbias.vs8)={vdd-0.066}
.nodeset v(xdut.xbias.vnc)=0.41 v(xdut.xbias.vn)=0.36
.nodeset v(vbp)={vdd-0.36} v(vbpc)={vdd-0.43}
.nodeset v(xdut.xinput.vcmi)=0.37 v(x1p)=0.37 v(x1n)=0.37 v(xdut.xinput.tail)={vdd-0.42}

.control
set num_threads=1

let supply = v(vdd)
set supply = $&supply

* gain from the electrodes to the core's outputs at the 300 Hz midband, in each range
ac lin 1 300 300
let core_gain_high_db = db(v(x1p) - v(x1n))
echo "core_gain_high_db = $&core_gain_high_db"
alter vhigh dc = 0
alter vlow dc = $supply
op
ac lin 1 300 300
let core_gain_low_db = db(v(x1p) - v(x1n))
echo "core_gain_low_db = $&core_gain_low_db"
.endc
.end
