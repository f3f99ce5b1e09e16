Sielu control logic, its routed netlist of kit cells at transistor level on a compressed clock
.include ../spice/sielu_ctrl.spice

vdd vdd 0 {vdd}
xctrl clk rst_n range settle sel_high sel_low settle_int vdd 0 sielu_ctrl

* switch gates and their wiring in the channel
cselh sel_high 0 17f
csell sel_low 0 17f
csettle settle_int 0 16f

* The clock is compressed to 10 ns with 0.2 ns edges, and steps are held to 50 ps. At the real
* 32.768 kHz, steps of microseconds between edges make the kit's flops miss or double edges in
* ngspice, and 35 ms takes over half an hour. Reset is low from power-up, so the operating point
* has every flop reset rather than one left metastable.
vclk clk_drive 0 pulse(0 {vdd} 5n 0.2n 0.2n 4.8n 10n)
vreset reset_drive 0 pwl(0 0 22n 0 22.2n {vdd})
vrange range_drive 0 pwl(0 {vdd} 722n {vdd} 722.2n 0)
vsettle settle_drive 0 pwl(0 0 772n 0 772.2n {vdd} 791n {vdd} 791.2n 0)
rclk clk_drive clk 1k
rreset reset_drive rst_n 1k
rrange range_drive range 1k
rsettle settle_drive settle 1k

.control
set num_threads=1
option method=gear
tran 10p 820n 0 50p
wrdata ctrl_logic.txt v(sel_high) v(sel_low) v(settle_int) v(clk) v(rst_n) v(settle)
.endc
.end
