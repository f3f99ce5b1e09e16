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

* Newton may find no DC point with both gates floating, so the fallback transient runs 1 ms,
* long enough for the bias to start at the slow corner
optran 1 1 1 1u 1m 0

* high range: plots op1, ac1 (differential), ac2 (common mode)
op
let offset_high_mv = (v(outp) - v(outn)) * 1e3
echo "offset_high_mv = $&offset_high_mv"
ac lin 3 50 150
let differential = mag(v(outp,outn))
let gain_high_db = 20 * log10(differential[1])
echo "gain_high_db = $&gain_high_db"
alterparam dm=0
alterparam cm=1
reset
ac lin 3 50 150
let common = mag(v(outp,outn))
let cmrr_high_db = 20 * log10(ac1.differential[0] / common[0])
echo "cmrr_high_db = $&cmrr_high_db"

* low range: plots op2, ac3 (differential), ac4 (common mode)
alterparam range_level=0
alterparam dm=1
alterparam cm=0
reset
op
let offset_low_mv = (v(outp) - v(outn)) * 1e3
echo "offset_low_mv = $&offset_low_mv"
ac lin 3 50 150
let differential = mag(v(outp,outn))
let gain_low_db = 20 * log10(differential[1])
echo "gain_low_db = $&gain_low_db"
alterparam dm=0
alterparam cm=1
reset
ac lin 3 50 150
let common = mag(v(outp,outn))
let cmrr_low_db = 20 * log10(ac3.differential[0] / common[0])
echo "cmrr_low_db = $&cmrr_low_db"

let cmrr_db = min(ac2.cmrr_high_db, cmrr_low_db)
echo "cmrr_db = $&cmrr_db"
.endc
.end
