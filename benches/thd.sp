Sielu channel distortion, low range, 300 mVpp at the output
.include lib/amplifier.sp

vdd vdd 0 {vdd}
.param amplitude=1m
vinp ep body dc 0 sin(0 {amplitude/2} 100)
vinn en body dc 0 sin(0 {-amplitude/2} 100)
vrange range_drive 0 0
* settle is held from power-up, as the logic does after reset, so the operating point is a DC one
* with the gates on VCMI; it is released at a zero crossing of the input, so no signal is stored on Cin
vsettle settle_drive 0 pwl(0 {vdd} 5m {vdd} 5.0001m 0)

.control
set num_threads=1

* first run at 1 mV: the output's fundamental gives the input for a 150 mV differential output peak
tran 20u 20m 0 20u
let phase = 2 * pi * 100 * time
let vout_sine = v(outp,outn) * sin(phase)
let vout_cosine = v(outp,outn) * cos(phase)
meas tran sine_part integ vout_sine from=10m to=20m
meas tran cosine_part integ vout_cosine from=10m to=20m
let peak = 2 * sqrt(sine_part^2 + cosine_part^2) / 10m
let input = 1e-3 * 0.15 / peak
let input_half = 0.5 * input
let input_large = 1.5 * input
set input_half = $&input_half
set input_large = $&input_large
alterparam amplitude = $&input
reset

* 20 us steps give 500 points a period, enough for the ninth harmonic
tran 20u 30m 0 20u
let vin = v(ep,en)
let vout = v(outp,outn)
wrdata thd_wave.txt vin vout

* half and one and a half times the swing, for the curve of distortion against swing
alterparam amplitude = $input_half
reset
tran 20u 30m 0 20u
let vout = v(outp,outn)
wrdata thd_wave_half.txt vout

alterparam amplitude = $input_large
reset
tran 20u 30m 0 20u
let vout = v(outp,outn)
wrdata thd_wave_large.txt vout
.endc
.end
