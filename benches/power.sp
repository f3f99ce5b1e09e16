Sielu channel supply power, high range, no signal
.include lib/amplifier.sp

vdd vdd 0 {vdd}
vinp ep body dc 0
vinn en body dc 0
vrange range_drive 0 {vdd}
* settle is held from power-up, as the logic does after reset, so the operating point is a DC one
vsettle settle_drive 0 pwl(0 {vdd} 5m {vdd} 5.0001m 0)

.control
set num_threads=1
tran 10u 10m
meas tran supply avg i(vdd) from=6m to=10m
meas tran supply_v avg v(vdd) from=6m to=10m
let power_uw = -supply * supply_v * 1e6
echo "power_uw = $&power_uw"
.endc
.end
