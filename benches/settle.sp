Sielu channel output recovery after a settle release, one mismatch sample
.include lib/amplifier.sp

vsupply supply 0 dc {vdd} pwl(0 0 100u {vdd})
rsupply supply vdd 10
vinp ep body dc 0
vinn en body dc 0
vrange range_drive 0 {vdd}

* the logic holds settle from reset and releases it at 20 ms, after the electrodes' 2.4 ms time
* constant has passed
vsettle settle_drive 0 dc {vdd} pwl(0 0 100u {vdd} 20m {vdd} 20.1m 0)

.control
set num_threads=1

* The gates climb from VCMI to their DC level for seconds, and the last two seconds give the
* output's final level. The transient resolves the gates to about 50 uV at reltol=1e-4, which is
* 5 mV at the output, so its own end level stands for the DC one.
* trapezoidal steps stop with timestep too small at the release in some samples, gear does not
option method=gear
tran 1u 8 0 5m uic
let vout = v(outp) - v(outn)
wrdata settle_wave.txt vout
.endc
.end
