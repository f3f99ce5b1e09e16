Sielu channel in transient, range switched at an input peak
.include lib/channel.sp

* 1 mV peak keeps the high range's 100 mV output peak inside the second pair's linear range
vdd vdd 0 {vdd}
vinp ep body dc 0 sin(0 0.5m 100)
vinn en body dc 0 sin(0 -0.5m 100)

* range falls at 22.5 ms, a positive peak of the input, with a 100 ns edge
vrange range_drive 0 pwl(0 {vdd} 22.5m {vdd} 22.5001m 0)
* settle is held from power-up, as the logic does after reset, so the operating point is a DC one
* with the gates on VCMI; it is released at a zero crossing of the input, so no signal is stored on Cin
vsettle settle_drive 0 pwl(0 {vdd} 5m {vdd} 5.0001m 0)

.control
set num_threads=1
tran 20u 35m 0 20u
let vin = v(ep,en)
let vout = v(outp,outn)
wrdata tran_wave.txt vin vout
rusage trantime > tran_time.txt
.endc
.end
