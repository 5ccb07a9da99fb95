* output noise of the whole filter, 100 Hz to 50 kHz
vsup vsupply 0 {vdd}
vinp inps 0 dc 1.2 ac 1
vinn inns 0 dc 1.2 ac 0
rinp inps inp 10k
rinn inns inn 10k
.include benches/include/fixture.sp
.include benches/include/trim_search.sp

.control
option keepopinfo
noise v(outp,outn) vinp dec 40 100 50k
let noise_uvrms = onoise_total*1e6
print noise_uvrms

* spectrum for the datasheet, from the plot before the integrated one
setplot previous
wrdata noise_density.txt onoise_spectrum

* the operating point of the noise analysis, before the spectrum
setplot previous
.endc
.include benches/include/cm_check.sp
.end
