Sielu channel common-mode rejection, gain and offset of one mismatch sample, with the gates settled
.include lib/channel.sp

vdd vdd 0 {vdd}

* 1 mV differential at 100 Hz and 20 mV common mode at 50 Hz, both from 1.5 s
vcm cm body dc 0 sin(0 20m 50 1.5)
vinp ep cm dc 0 sin(0 0.5m 100 1.5)
vinn en cm dc 0 sin(0 -0.5m 100 1.5)

* high range until 1.6 s, then low
vrange range_drive 0 pwl(0 {vdd} 1.6 {vdd} 1.6000001 0)

* The gates start on VCMI with settle held, as after reset, and climb to their DC level through the
* pseudo-resistors in about a second. No operating point of ngspice reaches that level, and the
* pseudo-resistors' mismatch only shows there.
vsettle settle_drive 0 pwl(0 {vdd} 1m {vdd} 1.0001m 0)

.control
set num_threads=1
tran 1m 1.7 0 0.2m
let vdm = v(ep,en)
let vcm = v(cm,body)
let vout = v(outp,outn)

* offsets over whole periods of both tones
meas tran offset_high avg vout from=1.4 to=1.5
meas tran offset_low avg vout from=1.64 to=1.68
let offset_high_mv = offset_high * 1e3
let offset_low_mv = offset_low * 1e3
echo "offset_high_mv = $&offset_high_mv"
echo "offset_low_mv = $&offset_low_mv"

wrdata cmrr_wave.txt vdm vcm vout
.endc
.end
