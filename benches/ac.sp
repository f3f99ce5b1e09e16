Sielu channel ac response, both ranges
.include lib/channel.sp

vdd vdd 0 {vdd}
vinp ep body dc 0 ac 0.5
vinn en body dc 0 ac 0.5 180
vrange range_drive 0 {vdd}
vsettle settle_drive 0 0

.control
set num_threads=1

* Newton may find no DC point with both gates floating, so the fallback transient runs 1 ms,
* long enough for the bias to start at the slow corner
optran 1 1 1 1u 1m 0

* operating point, high range
op
let ut = v(ut)

* saturation margin in UT, signal devices and the source units under cascodes
let sat_signal_min_ut = 1e3
foreach device xcore.xinput.xmp1 xcore.xinput.xmp2 xcore.xinput.xmn1 xcore.xinput.xmn2 xcore.xinput.xmc1 xcore.xinput.xmc2 xcore.xinput.xmc3 xcore.xinput.xmc4 xgain2.xmp xgain2.xmn xgain2.xmc1 xgain2.xmc2 xbuffer.xmfp xbuffer.xmfn
  let margin = (@n.xdut.{$device}.nsg13_lv_pmos[vds] - @n.xdut.{$device}.nsg13_lv_pmos[vdss]) / ut
  if margin < sat_signal_min_ut
    let sat_signal_min_ut = margin
  end
end
let sat_source_min_ut = 1e3
foreach device xcore.xinput.xmt1 xcore.xinput.xmt2 xcore.xinput.xmt3 xcore.xinput.xmt4 xgain2.xmt1 xgain2.xmt2 xbuffer.xmsp1 xbuffer.xmsp2 xbuffer.xmsp3 xbuffer.xmsp4 xbuffer.xmsn1 xbuffer.xmsn2 xbuffer.xmsn3 xbuffer.xmsn4
  let margin = (@n.xdut.{$device}.nsg13_lv_pmos[vds] - @n.xdut.{$device}.nsg13_lv_pmos[vdss]) / ut
  if margin < sat_source_min_ut
    let sat_source_min_ut = margin
  end
end
let sat_min_ut = min(sat_signal_min_ut, sat_source_min_ut)
echo "sat_signal_min_ut = $&sat_signal_min_ut"
echo "sat_source_min_ut = $&sat_source_min_ut"
echo "sat_min_ut = $&sat_min_ut"

* input gates: tunnelling current, rise above vcmi, and the tail's headroom
let gate_p_pa = (@n.xdut.xcore.xinput.xmp1.nsg13_lv_pmos[ige] + @n.xdut.xcore.xinput.xmp2.nsg13_lv_pmos[ige]) * 1e12
let gate_n_pa = (@n.xdut.xcore.xinput.xmn1.nsg13_lv_pmos[ige] + @n.xdut.xcore.xinput.xmn2.nsg13_lv_pmos[ige]) * 1e12
let gate_rise_p_mv = (v(xdut.xcore.xinput.gp) - v(xdut.xcore.xinput.vcmi)) * 1e3
let gate_rise_n_mv = (v(xdut.xcore.xinput.gn) - v(xdut.xcore.xinput.vcmi)) * 1e3
let tail_need = @n.xdut.xcore.xinput.xmt1.nsg13_lv_pmos[vdss] + @n.xdut.xcore.xinput.xmc1.nsg13_lv_pmos[vdss]
let tail_headroom_mv = (v(vdd) - v(xdut.xcore.xinput.tail) - tail_need) * 1e3
echo "gate_p_pa = $&gate_p_pa"
echo "gate_n_pa = $&gate_n_pa"
echo "gate_rise_p_mv = $&gate_rise_p_mv"
echo "gate_rise_n_mv = $&gate_rise_n_mv"
echo "tail_headroom_mv = $&tail_headroom_mv"

* high range
* midband gain is the peak of the response, because the input gates' operating point
* (and with it the high-pass corner) is not settled by ngspice's transient op
ac dec 20 1u 1meg
let response = db(v(outp) - v(outn))
meas ac gain_high_db max response
let cut = gain_high_db - 3
meas ac f3db_high_hz when response=cut fall=last
meas ac fhp_high_hz when response=cut rise=1

* low range
alter vrange dc=0
ac dec 20 1 1meg
let response = db(v(outp) - v(outn))
meas ac gain_low_db max response
.endc
.end
