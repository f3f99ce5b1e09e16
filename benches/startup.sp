Sielu bias start-up from a supply ramp
.include lib/channel.sp

* every node starts at 0 V and the supply ramps in 100 us
vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd})
vinp ep body dc 0
vinn en body dc 0
vrange range_drive 0 0
* the logic holds settle from reset, so it rises with the supply; with the gates tied to VCMI the
* operating point is a true DC one, where the multiplier is found live
vsettle settle_drive 0 dc {vdd} pwl(0 0 100u {vdd})

.control
set num_threads=1

* live operating point: the drop across R is F n UT
op
let vr_op = v(vdd) - v(xdut.xcore.xbias.vs8)
let bias_vr_ut = vr_op / v(ut)
echo "bias_vr_ut = $&bias_vr_ut"
print vr_op > startup_op.txt

tran 100n 400u 0 200n uic
let vr = v(vdd) - v(xdut.xcore.xbias.vs8)
wrdata startup_wave.txt vr
.endc
.end
