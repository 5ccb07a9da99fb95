* ac response, output noise and supply current of the fifth-order filter in either range
* One bench holds all three so that they share one trim search.
.param f_nominal = {50e3/(1 + 4*low_range)}
vsup vsupply 0 {vdd}
vinp inps 0 dc 1.2 ac 0.5
vinn inns 0 dc 1.2 ac -0.5
rinp inps inp 10k
rinn inns inn 10k
.include benches/ladder5/include/ladder5.sp
.include benches/ladder5/include/trim5.sp
.csparam f_nominal_param = {f_nominal}

* response
.control
option keepopinfo
ac dec 50 10 10meg
let f_nom = f_nominal_param
let f_pass = f_nom/50
let f_stop = 3*f_nom
let gain = db((v(outp) - v(outn))/(v(inps) - v(inns)))
meas ac gain_pass_db find gain at=$&f_pass
let rel = gain - gain_pass_db
meas ac cutoff_hz when rel=-3.0103
meas ac rel_stop find rel at=$&f_stop
let cutoff_khz = cutoff_hz/1000
let atten_stop_db = -rel_stop
print gain_pass_db cutoff_khz atten_stop_db
set noise_stop = $&f_nom

* response for the datasheet
let response = (v(outp) - v(outn))/(v(inps) - v(inns))
wrdata ac_response.txt response

* the operating point of the ac analysis, for the common-mode check
setplot previous
.endc
.include benches/ladder5/include/cm_check5.sp

* output noise from 100 Hz to the nominal cutoff, the input driven on one side
.control
alter vinn acmag=0
alter vinp acmag=1
noise v(outp,outn) vinp dec 40 100 $noise_stop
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
.end
