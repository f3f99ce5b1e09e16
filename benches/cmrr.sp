Sielu channel common-mode rejection, gain and offset of one mismatch sample at its settled gates
.control
* the search only brackets the zero, the fit below finds it
set hold_tolerance = 5e-2
.endc
.include lib/amplifier.sp
.include lib/hold.sp

vdd vdd 0 {vdd}
vcm cm body dc 0 ac 0
vinp ep cm dc 0 ac 0.5
vinn en cm dc 0 ac 0.5 180
vrange range_drive 0 {vdd}
vsettle settle_drive 0 0

* The common-mode leak follows the difference of the two gates' pseudo-resistor currents, so the
* held point needs those currents to about 0.1%. The default abstol leaves 0.1 pA of noise in them,
* 1e-14 sends some operating points to a false state, and 3e-14 left more samples held to worse
* than 0.5% than this value does.
.option abstol=1e-13 reltol=1e-6 vntol=1e-9

.control
set num_threads=1
set wr_singlescale

* Zero of both gates' net current from a plane fitted to the search's last point and 24 held
* points around it, up to 2.1 mV off on each gate. Single readings a few microvolts apart scatter
* by 0.3% to 4% of the gate current from rounding at the gate node, which carries the 55 mohm
* series resistors of the Cin cells. An operating point that falls back to a transient one leaves
* the gates off their sources and reads anything, so such points are dropped, and so are readings
* more than 3 sigma off the plane. The fit gives the standard error of each gate's level at the
* zero.
setplot const
let search_p = vp
let search_n = vn
let center_p = vp
let center_n = vn
let rounds = 0
let again = 1
while again > 0
  let offset_p = vector(25) * 0
  let offset_n = vector(25) * 0
  let reading_p = vector(25) * 0
  let reading_n = vector(25) * 0
  let valid = vector(25) * 0
  let points = 0
  foreach amplitude 0.7e-3 1.4e-3 2.1e-3
    foreach sign_p 1 0 -1
      foreach sign_n 1 0 -1
        if abs($sign_p) + abs($sign_n) > 0
          let level_p = center_p + $sign_p * $amplitude
          let level_n = center_n + $sign_n * $amplitude
          alter vholdp dc = level_p
          alter vholdn dc = level_n
          op
          let fit_read_p = i(vholdp)
          let fit_read_n = i(vholdn)
          let fit_slip = max(abs(v(xcore.xinput.gp) - v(holdp)), abs(v(xcore.xinput.gn) - v(holdn)))
          set fit_plot = $curplot
          setplot const
          let offset_p[points] = $sign_p * $amplitude
          let offset_n[points] = $sign_n * $amplitude
          let reading_p[points] = {$fit_plot}.fit_read_p
          let reading_n[points] = {$fit_plot}.fit_read_n
          let valid[points] = {$fit_plot}.fit_slip lt 1e-6
          destroy {$fit_plot}
          let points = points + 1
        end
      end
    end
  end
  alter vholdp dc = center_p
  alter vholdn dc = center_n
  op
  let fit_read_p = i(vholdp)
  let fit_read_n = i(vholdn)
  let fit_slip = max(abs(v(xcore.xinput.gp) - v(holdp)), abs(v(xcore.xinput.gn) - v(holdn)))
  set fit_plot = $curplot
  setplot const
  let reading_p[points] = {$fit_plot}.fit_read_p
  let reading_n[points] = {$fit_plot}.fit_read_n
  let valid[points] = {$fit_plot}.fit_slip lt 1e-6
  destroy {$fit_plot}
  let points = points + 1

  * plane through each gate's readings, refitted three times without the outliers
  foreach gate p n
    let keep = valid
    let pass = 0
    while pass < 4
      let kept = mean(keep) * points
      let mean_x = mean(keep * offset_p) * points / kept
      let mean_y = mean(keep * offset_n) * points / kept
      let mean_f = mean(keep * reading_{$gate}) * points / kept
      let centred_x = offset_p - mean_x
      let centred_y = offset_n - mean_y
      let centred_f = reading_{$gate} - mean_f
      let sxx = mean(keep * centred_x * centred_x) * points
      let syy = mean(keep * centred_y * centred_y) * points
      let sxy = mean(keep * centred_x * centred_y) * points
      let sfx = mean(keep * centred_f * centred_x) * points
      let sfy = mean(keep * centred_f * centred_y) * points
      let design = sxx * syy - sxy * sxy
      let slope_x = (sfx * syy - sfy * sxy) / design
      let slope_y = (sfy * sxx - sfx * sxy) / design
      let residual = centred_f - slope_x * centred_x - slope_y * centred_y
      let scatter = sqrt(mean(keep * residual * residual) * points / (kept - 3))
      if pass < 3
        let keep = valid * (abs(residual) lt (3 * scatter))
      end
      let pass = pass + 1
    end
    let value_{$gate} = mean_f - slope_x * mean_x - slope_y * mean_y
    let slope_{$gate}p = slope_x
    let slope_{$gate}n = slope_y
    let scatter_{$gate} = scatter
    let kept_{$gate} = kept
    let mean_x_{$gate} = mean_x
    let mean_y_{$gate} = mean_y
    let sxx_{$gate} = sxx
    let syy_{$gate} = syy
    let sxy_{$gate} = sxy
    let design_{$gate} = design
  end

  * zero of both planes
  let determinant = slope_pp * slope_nn - slope_pn * slope_np
  let shift_p = (value_n * slope_pn - value_p * slope_nn) / determinant
  let shift_n = (value_p * slope_np - value_n * slope_pp) / determinant

  * standard error of each plane at the zero, then of each gate's level
  foreach gate p n
    let distance_x = shift_p - mean_x_{$gate}
    let distance_y = shift_n - mean_y_{$gate}
    let spread = distance_x * distance_x * syy_{$gate} + distance_y * distance_y * sxx_{$gate}
    let spread = spread - 2 * distance_x * distance_y * sxy_{$gate}
    let leverage = 1 / kept_{$gate} + spread / design_{$gate}
    let error_{$gate} = scatter_{$gate} * sqrt(leverage)
  end
  let level_error_p = sqrt((error_p * slope_nn) ^ 2 + (error_n * slope_pn) ^ 2) / abs(determinant)
  let level_error_n = sqrt((error_n * slope_pp) ^ 2 + (error_p * slope_np) ^ 2) / abs(determinant)

  * A zero more than 1.5 mV off the centre is fitted again about itself, three times at most,
  * because a search that ended far off leaves the plane to extrapolate along an exponential.
  let rounds = rounds + 1
  let again = 0
  if max(abs(shift_p), abs(shift_n)) > 1.5e-3
    if rounds < 4
      let again = 1
      let center_p = center_p + shift_p
      let center_n = center_n + shift_n
    end
  end
end

let vp = center_p + shift_p
let vn = center_n + shift_n
let cmrr_fit_rounds = rounds
let cmrr_fit_kept_p = kept_p
let cmrr_fit_kept_n = kept_n
let cmrr_scatter_p_pct = 100 * scatter_p / abs(gate_at_vcmi_p)
let cmrr_scatter_n_pct = 100 * scatter_n / abs(gate_at_vcmi_n)
let cmrr_slope_p_pct_mv = 0.1 * slope_pp / abs(gate_at_vcmi_p)
let cmrr_slope_n_pct_mv = 0.1 * slope_nn / abs(gate_at_vcmi_n)
let cmrr_move_p_mv = 1e3 * (vp - search_p)
let cmrr_move_n_mv = 1e3 * (vn - search_n)
let cmrr_level_error_p_mv = 1e3 * level_error_p
let cmrr_level_error_n_mv = 1e3 * level_error_n
let cmrr_hold_pct = 200 * max(error_p / abs(gate_at_vcmi_p), error_n / abs(gate_at_vcmi_n))
echo "cmrr_fit_rounds = $&cmrr_fit_rounds"
echo "cmrr_fit_kept_p = $&cmrr_fit_kept_p"
echo "cmrr_fit_kept_n = $&cmrr_fit_kept_n"
echo "cmrr_scatter_p_pct = $&cmrr_scatter_p_pct"
echo "cmrr_scatter_n_pct = $&cmrr_scatter_n_pct"
echo "cmrr_slope_p_pct_mv = $&cmrr_slope_p_pct_mv"
echo "cmrr_slope_n_pct_mv = $&cmrr_slope_n_pct_mv"
echo "cmrr_move_p_mv = $&cmrr_move_p_mv"
echo "cmrr_move_n_mv = $&cmrr_move_n_mv"
echo "cmrr_level_error_p_mv = $&cmrr_level_error_p_mv"
echo "cmrr_level_error_n_mv = $&cmrr_level_error_n_mv"
echo "cmrr_hold_pct = $&cmrr_hold_pct"
alter vholdp dc = vp
alter vholdn dc = vn

* The mismatch of the two gates' pseudo-resistors and gate currents only shows with each gate at
* its own DC level. Every figure below is small-signal at that point, so no settling tail of the
* gates reaches the output. An operating point that falls back to a transient one is tried again
* with both gates 2 uV higher, three times at most, and the ac analysis that follows solves the
* same circuit.
setplot const
let cmrr_shift_mv = 0.5
echo "cmrr_shift_mv = $&cmrr_shift_mv"
foreach case high low shift_p shift_n
  setplot const
  let level_p = vp
  let level_n = vn
  strcmp different $case shift_p
  if $different = 0
    let level_p = vp + 1e-3 * cmrr_shift_mv
  end
  strcmp different $case shift_n
  if $different = 0
    let level_n = vn + 1e-3 * cmrr_shift_mv
  end
  let tries = 0
  let slip = 1
  while slip > 1e-6
    if tries > 3
      break
    end
    let try_p = level_p + 2e-6 * tries
    let try_n = level_n + 2e-6 * tries
    alter vholdp dc = try_p
    alter vholdn dc = try_n
    op
    let op_slip = max(abs(v(xcore.xinput.gp) - v(holdp)), abs(v(xcore.xinput.gn) - v(holdn)))
    let op_offset = 1e3 * (v(outp) - v(outn))
    set op_plot = $curplot
    setplot const
    let slip = {$op_plot}.op_slip
    let offset_mv = {$op_plot}.op_offset
    destroy {$op_plot}
    let tries = tries + 1
  end
  let slip_uv = 1e6 * slip
  echo "cmrr_slip_{$case}_uv = $&slip_uv"
  if tries > 1
    echo "cmrr: the operating point of $case was tried $&tries times"
  end

  * differential drive, then common mode, each from the source to the adc input
  alter @vinp[acmag] = 0.5
  alter @vinn[acmag] = 0.5
  alter @vcm[acmag] = 0
  ac lin 6 50 300
  let differential = (v(outp) - v(outn)) / (v(ep) - v(en))
  set differential_plot = $curplot
  alter @vinp[acmag] = 0
  alter @vinn[acmag] = 0
  alter @vcm[acmag] = 1
  ac lin 6 50 300
  let common = (v(outp) - v(outn)) / (v(cm) - v(body))
  wrdata cmrr_{$case}.txt {$differential_plot}.differential common

  * the output offset in each range, and the shifted gates in the low range
  strcmp different $case high
  if $different = 0
    echo "offset_high_mv = $&offset_mv"
    alter vrange dc = 0
  end
  strcmp different $case low
  if $different = 0
    echo "offset_low_mv = $&offset_mv"
  end
end
.endc
.end
