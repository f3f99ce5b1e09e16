Sielu channel with its logic in transient, range switched at an input peak
.include lib/channel.sp

* 1 mV peak keeps the high range's 100 mV output peak inside the second pair's linear range
vdd vdd 0 {vdd}
vinp ep body dc 0 sin(0 0.5m 100)
vinn en body dc 0 sin(0 -0.5m 100)

* soc clock, 32.768 kHz with 20 ns edges, first rising edge at 15.26 us
vclk clk_drive 0 pulse(0 {vdd} 15.2588u 20n 20n 15.2388u 30.5176u)

* The power-on reset falls at 1 us and rises at 3.05 ms, so the logic's 64th edge after it, at
* 4.99 ms, ends the settle just before a zero crossing of the input and stores no signal on Cin.
vreset reset_drive 0 pwl(0 {vdd} 1u {vdd} 1.02u 0 3.05m 0 3.0501m {vdd})
vsettle settle_drive 0 0

* range falls at 22.5 ms, a positive peak of the input
vrange range_drive 0 pwl(0 {vdd} 22.5m {vdd} 22.5001m 0)

* The rtl's outputs are low at the operating point, so the settle and range switches are open there
* and Newton finds no DC level for the floating input gates and second-pair gates (at slow it fell
* back to a transient operating point). Both are held for the operating point alone, near VCMI and
* the first stage's drain level, and released at 0 s. The power-on reset closes the settle switches
* at 1 us and the range switch closes after its release, long before the measured periods.
.ic v(xcore.xinput.gp)=0.45 v(xcore.xinput.gn)=0.45
.ic v(x1p)=0.37 v(x1n)=0.37

.control
set num_threads=1
tran 20u 35m 0 20u
let vin = v(ep,en)
let vout = v(outp,outn)
wrdata tran_wave.txt vin vout
wrdata tran_logic.txt v(sel_high) v(sel_low) v(settle_int) v(clk) v(rst_n) v(vdd)
rusage trantime > tran_time.txt
.endc
.end
