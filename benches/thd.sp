Sielu channel distortion, low range, 300 mVpp at the output
.include lib/amplifier.sp

vdd vdd 0 {vdd}
.param amplitude=1m
vrange range_drive 0 0
* settle is held from power-up, as the logic does after reset, so the operating point is a DC one
* with the gates on VCMI
vsettle settle_drive 0 pwl(0 {vdd} 5m {vdd} 5.0001m 0)

* The tone rises from the settle release over half a period as a raised cosine. Started at full
* swing, it leaves each gate a step away from its steady signal that decays with the coupling time
* constant (about 16 ms at fast, 85 C) and reads as distortion. This rise leaves a sixth of it there.
benvelope envelope 0 v = time < 5m ? 0 : (time < 10m ? 0.5 - 0.5 * cos(2 * pi * 100 * (time - 5m)) : 1)
binp ep body v = {amplitude / 2} * sin(2 * pi * 100 * time) * v(envelope)
binn en body v = {-amplitude / 2} * sin(2 * pi * 100 * time) * v(envelope)

.control
set num_threads=1

* gain at 1 mV, over the first period at full swing
tran 20u 20m 0 20u
rusage time > thd_time.txt
let phase = 2 * pi * 100 * time
let vout_sine = v(outp,outn) * sin(phase)
let vout_cosine = v(outp,outn) * cos(phase)
meas tran sine_part integ vout_sine from=10m to=20m
meas tran cosine_part integ vout_cosine from=10m to=20m
let peak = 2 * sqrt(sine_part^2 + cosine_part^2) / 10m
let input = 1e-3 * 0.15 / peak
set input = $&input
alterparam amplitude = $input
reset

* second sizing at full swing, over the window that is measured, for the compression
tran 20u 40m 0 20u
rusage time >> thd_time.txt
let phase = 2 * pi * 100 * time
let vout_sine = v(outp,outn) * sin(phase)
let vout_cosine = v(outp,outn) * cos(phase)
meas tran sine_swing integ vout_sine from=20m to=40m
meas tran cosine_swing integ vout_cosine from=20m to=40m
let peak = sqrt(sine_swing^2 + cosine_swing^2) / 10m
let input = $input * 0.15 / peak
let input_half = 0.5 * input
let input_large = 1.5 * input
set input = $&input
set input_half = $&input_half
set input_large = $&input_large
alterparam amplitude = $input
reset

* 20 us steps give 500 points a period, enough for the ninth harmonic
tran 20u 40m 0 20u
rusage time >> thd_time.txt
let vin = v(ep,en)
let vout = v(outp,outn)
wrdata thd_wave.txt vin vout

* half and one and a half times the swing, for the curve of distortion against swing
alterparam amplitude = $input_half
reset
tran 20u 40m 0 20u
rusage time >> thd_time.txt
let vout = v(outp,outn)
wrdata thd_wave_half.txt vout

alterparam amplitude = $input_large
reset
tran 20u 40m 0 20u
rusage time >> thd_time.txt
let vout = v(outp,outn)
wrdata thd_wave_large.txt vout
.endc
.end
