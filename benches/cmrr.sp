Sielu channel common-mode rejection and offset, one mismatch sample
.include lib/channel.sp

.param dm=1 cm=0 range_level={vdd}
vdd vdd 0 {vdd}
vinp ep body dc 0 ac {cm + dm/2}
vinn en body dc 0 ac {cm - dm/2}
vrange range_drive 0 {range_level}
vsettle settle_drive 0 0

.control
set num_threads=1

* high range
op
let offset_high_mv = (v(outp) - v(outn)) * 1e3
ac lin 2 50 100
let differential = mag(v(outp,outn))
let adm_high = differential[0]
let gain_high_db = 20 * log10(differential[1])
alterparam dm=0
alterparam cm=1
reset
ac lin 2 50 100
let common = mag(v(outp,outn))
let cmrr_high_db = 20 * log10(adm_high / common[0])

* low range
alterparam range_level=0
alterparam dm=1
alterparam cm=0
reset
op
let offset_low_mv = (v(outp) - v(outn)) * 1e3
ac lin 2 50 100
let differential = mag(v(outp,outn))
let adm_low = differential[0]
let gain_low_db = 20 * log10(differential[1])
alterparam dm=0
alterparam cm=1
reset
ac lin 2 50 100
let common = mag(v(outp,outn))
let cmrr_low_db = 20 * log10(adm_low / common[0])

let cmrr_db = min(cmrr_high_db, cmrr_low_db)
echo "offset_high_mv = $&offset_high_mv"
echo "offset_low_mv = $&offset_low_mv"
echo "gain_high_db = $&gain_high_db"
echo "gain_low_db = $&gain_low_db"
echo "cmrr_high_db = $&cmrr_high_db"
echo "cmrr_low_db = $&cmrr_low_db"
echo "cmrr_db = $&cmrr_db"
.endc
.end
