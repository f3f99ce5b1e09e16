Sielu channel common-mode rejection, gain and offset of one mismatch sample at its settled gates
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

* The mismatch of the two gates' pseudo-resistors and gate currents only shows with each gate at
* its own DC level, which the hold finds before this block runs. Every figure below is small-signal
* at that point, so no settling tail of the gates reaches the output.
foreach range high low

  * output offset at the settled point
  op
  let offset_mv = 1e3 * (v(outp) - v(outn))
  echo "offset_{$range}_mv = $&offset_mv"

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
  wrdata cmrr_{$range}.txt {$differential_plot}.differential common

  alter vrange dc = 0
end
.endc
.end
