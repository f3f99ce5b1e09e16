Sielu channel ac response, both ranges
.include lib/channel.sp

vdd vdd 0 {vdd}
vinp ep body dc 0 ac 0.5
vinn en body dc 0 ac 0.5 180
vrange range_drive 0 {vdd}
vsettle settle_drive 0 0

.control
set num_threads=1

* operating point, high range
op
let ut = v(ut)
let sat_min_ut = 1e3
foreach device xcore.xinput.xmp1 xcore.xinput.xmp2 xcore.xinput.xmn1 xcore.xinput.xmn2 xcore.xinput.xmt1 xcore.xinput.xmt2 xcore.xinput.xmt3 xcore.xinput.xmt4 xcore.xinput.xmc1 xcore.xinput.xmc2 xcore.xinput.xmc3 xcore.xinput.xmc4 xgain2.xmp xgain2.xmn xgain2.xmt1 xgain2.xmt2 xgain2.xmc1 xgain2.xmc2 xbuffer.xmfp xbuffer.xmfn xbuffer.xmsp1 xbuffer.xmsp2 xbuffer.xmsp3 xbuffer.xmsp4 xbuffer.xmsn1 xbuffer.xmsn2 xbuffer.xmsn3 xbuffer.xmsn4
  let margin = (@n.xdut.{$device}.nsg13_lv_pmos[vds] - @n.xdut.{$device}.nsg13_lv_pmos[vdss]) / ut
  if margin < sat_min_ut
    let sat_min_ut = margin
  end
end
echo "sat_min_ut = $&sat_min_ut"

* high range
ac dec 20 1u 1meg
let response = db(v(outp) - v(outn))
meas ac gain_high_db find response at=100
let cut = gain_high_db - 3
meas ac f3db_high_hz when response=cut fall=last
meas ac fhp_high_hz when response=cut rise=1

* low range
alter vrange dc=0
ac dec 20 1 1meg
let response = db(v(outp) - v(outn))
meas ac gain_low_db find response at=100
.endc
.end
