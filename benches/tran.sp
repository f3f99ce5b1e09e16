Sielu channel in transient, range switched at an input peak
.include lib/channel.sp

* 1 mV peak keeps the high range's 100 mV output peak inside the second pair's linear range
vdd vdd 0 {vdd}
vinp ep body dc 0 sin(0 0.5m 100)
vinn en body dc 0 sin(0 -0.5m 100)

* range falls at 32.5 ms, a positive peak of the input, with a 100 ns edge
vrange range_drive 0 pwl(0 {vdd} 32.5m {vdd} 32.5001m 0)
vsettle settle_drive 0 0

.control
set num_threads=1
tran 10u 65m 0 10u
let vin = v(ep,en)
let vout = v(outp,outn)
wrdata tran_wave.txt vin vout
rusage totaltime > tran_time.txt
.endc
.end
