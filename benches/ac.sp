Sielu channel ac response, both ranges
.include lib/amplifier.sp
.include lib/hold.sp

vdd vdd 0 {vdd}
vinp ep body dc 0 ac 0.5
vinn en body dc 0 ac 0.5 180
vrange range_drive 0 {vdd}
vsettle settle_drive 0 0

.control
set num_threads=1
set high = 1

foreach range high low

  * saturation margin in UT at the settled point, in each range. The core may be an extraction with
  * renumbered devices, so its pair and tail take vdss from the second stage's units, which run at
  * the same current density.
  op
  let ut = v(ut)
  let vdss_pair = @n.xgain2.xmp.nsg13_lv_pmos[vdss]
  let vdss_tail = @n.xgain2.xmt1.nsg13_lv_pmos[vdss] + @n.xgain2.xmc1.nsg13_lv_pmos[vdss]
  let margin_input_p = (v(xcore.xinput.tail) - v(xcore.xinput.dp) - vdss_pair) / ut
  let margin_input_n = (v(xcore.xinput.tail) - v(xcore.xinput.dn) - vdss_pair) / ut
  let sat_signal_min_ut = min(margin_input_p, margin_input_n)
  foreach device xgain2.xmp xgain2.xmn xbuffer.xmfp xbuffer.xmfn
    let margin = (@n.{$device}.nsg13_lv_pmos[vds] - @n.{$device}.nsg13_lv_pmos[vdss]) / ut
    if margin < sat_signal_min_ut
      let sat_signal_min_ut = margin
    end
  end
  let sat_source_min_ut = 1e3
  foreach device xgain2.xmt1 xgain2.xmt2 xgain2.xmc1 xgain2.xmc2 xbuffer.xmsp1 xbuffer.xmsp2 xbuffer.xmsp3 xbuffer.xmsp4 xbuffer.xmsn1 xbuffer.xmsn2 xbuffer.xmsn3 xbuffer.xmsn4
    let margin = (@n.{$device}.nsg13_lv_pmos[vds] - @n.{$device}.nsg13_lv_pmos[vdss]) / ut
    if margin < sat_source_min_ut
      let sat_source_min_ut = margin
    end
  end
  let tail_headroom_mv = (v(vdd) - v(xcore.xinput.tail) - vdss_tail) * 1e3
  echo "sat_signal_min_ut = $&sat_signal_min_ut"
  echo "sat_source_min_ut = $&sat_source_min_ut"
  echo "tail_headroom_mv = $&tail_headroom_mv"

  * gain at the 300 Hz midband, well inside both corners
  ac dec 20 1u 1meg
  let response = db(v(outp) - v(outn))
  let differential = v(outp) - v(outn)
  if $high > 0
    meas ac gain_high_db find response at=300
    let cut = gain_high_db - 3
    meas ac f3db_high_hz when response=cut fall=last
    meas ac fhp_high_hz when response=cut rise=1
    wrdata ac_high.txt differential
  else
    meas ac gain_low_db find response at=300
    wrdata ac_low.txt differential
  end

  * gain at the bottom of the band against the midband, where the high-pass corner reaches
  meas ac midband_{$range}_db find response at=300
  meas ac gain_{$range}_0p5hz_db find response at=0.5
  meas ac gain_{$range}_1hz_db find response at=1
  meas ac gain_{$range}_10hz_db find response at=10
  let relative_0p5 = gain_{$range}_0p5hz_db - midband_{$range}_db
  let relative_1 = gain_{$range}_1hz_db - midband_{$range}_db
  let relative_10 = gain_{$range}_10hz_db - midband_{$range}_db
  echo "gain_{$range}_0p5hz_rel_db = $&relative_0p5"
  echo "gain_{$range}_1hz_rel_db = $&relative_1"
  echo "gain_{$range}_10hz_rel_db = $&relative_10"

  alter vrange dc=0
  set high = 0
end
.endc
.end
