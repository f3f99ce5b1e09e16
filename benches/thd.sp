Sielu channel distortion, low range, 300 mVpp at the output
.include lib/channel.sp

vdd vdd 0 {vdd}
.param amplitude=1m
vinp ep body dc 0 ac 0.5 sin(0 {amplitude/2} 100)
vinn en body dc 0 ac 0.5 180 sin(0 {-amplitude/2} 100)
vrange range_drive 0 0
vsettle settle_drive 0 0

.control
set num_threads=1

* first run: input for 150 mV differential peak
op
ac lin 1 100 100
let gain = mag(v(outp,outn))
let input = 0.15 / gain[0]
alterparam amplitude = $&input
reset

tran 10u 60m 0 10u
let vin = v(ep,en)
let vout = v(outp,outn)
wrdata thd_wave.txt vin vout
.endc
.end
