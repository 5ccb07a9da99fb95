* output noise of the fifth-order filter, 100 Hz to the range's nominal cutoff, and its supply current
.param f_nominal = {50e3/(1 + 4*low_range)}
vsup vdd 0 {vdd}
vinp inps 0 dc 1.2 ac 1
vinn inns 0 dc 1.2 ac 0
rinp inps inp 10k
rinn inns inn 10k
.include benches/ladder5/include/ladder5.sp
.include benches/ladder5/include/trim5.sp
.csparam f_nominal_param = {f_nominal}

.control
option keepopinfo
let f_nom = f_nominal_param
noise v(outp,outn) vinp dec 40 100 $&f_nom
let noise_uvrms = onoise_total*1e6
print noise_uvrms

* spectrum for the datasheet, from the plot before the integrated one
setplot previous
wrdata noise_density.txt onoise_spectrum

* supply current at the operating point of the noise analysis
* That point is the end of the operating-point transient from rest, so the
* current is an idle current taken from a transient.
setplot previous
let idd_ua = -i(vsup)*1e6
print idd_ua
.endc
.include benches/ladder5/include/cm_check5.sp
.end
