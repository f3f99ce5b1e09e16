Sielu channel input-referred noise, high range
.include lib/amplifier.sp
.include lib/hold.sp

vdd vdd 0 {vdd}
* noise is referred to this source, so the figure is the differential input noise
vinp ep body dc 0 ac 1
vinn en body dc 0
vrange range_drive 0 {vdd}
vsettle settle_drive 0 0

.control
set num_threads=1

* the hold ran under KLU, and the noise analysis, which KLU refuses, runs under SPARSE
option sparse
noise v(outp,outn) vinp dec 20 1 5k 1

* spectra of every term, for the split by kind and block
setplot noise1
set filetype=ascii
write noise_spectra.raw

setplot noise2
let vn_in_uvrms = inoise_total * 1e6
echo "vn_in_uvrms = $&vn_in_uvrms"
.endc
.end
