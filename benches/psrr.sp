* supply, vcm and input common-mode rejection of the whole filter
vsup vsupply 0 {vdd}
vinp inps 0 dc 1.2 ac 0.5
vinn inns 0 dc 1.2 ac -0.5
rinp inps inp 10k
rinn inns inn 10k
.include benches/include/fixture.sp
.include benches/include/trim_search.sp

* 1 V on vdd
* The trim search needs the differential input, and its last reset would drop
* any alter made before it, so the disturbances are set up here.
.control
alter vinp ac = 0
alter vinn ac = 0
alter vsup ac = 1
option keepopinfo
ac dec 50 100 10meg
set psrr_vdd_plot = $curplot
setplot previous
.endc
.include benches/include/cm_check.sp

* The figures are the differential output in dB for 1 V of disturbance, so
* they are negative. A measure that fails keeps its old value, so each figure
* starts at a sentinel that the check after it catches.
.control
setplot $psrr_vdd_plot
* per volt on vdd itself, which the supply filter sets apart from the source
let out_db = db((v(outp) - v(outn))/v(vdd))
let psrr_vdd_1k_db = 1e9
let psrr_vdd_50k_db = 1e9
let psrr_vdd_1m_db = 1e9
meas ac psrr_vdd_1k_db find out_db at=1k
meas ac psrr_vdd_50k_db find out_db at=50k
meas ac psrr_vdd_1m_db find out_db at=1meg
if (psrr_vdd_1k_db gt 1e8) | (psrr_vdd_50k_db gt 1e8) | (psrr_vdd_1m_db gt 1e8)
  echo "error: a measure of the vdd response found no point"
  quit 1
end
set vdd_50k = $&psrr_vdd_50k_db
print psrr_vdd_1k_db psrr_vdd_50k_db psrr_vdd_1m_db

* 1 V on vcm
alter vsup ac = 0
alter vcmsrc ac = 1
ac dec 50 100 10meg
let out_db = db(v(outp) - v(outn))
let psrr_vcm_1k_db = 1e9
let psrr_vcm_50k_db = 1e9
let psrr_vcm_1m_db = 1e9
meas ac psrr_vcm_1k_db find out_db at=1k
meas ac psrr_vcm_50k_db find out_db at=50k
meas ac psrr_vcm_1m_db find out_db at=1meg
if (psrr_vcm_1k_db gt 1e8) | (psrr_vcm_50k_db gt 1e8) | (psrr_vcm_1m_db gt 1e8)
  echo "error: a measure of the vcm response found no point"
  quit 1
end
set vcm_50k = $&psrr_vcm_50k_db
print psrr_vcm_1k_db psrr_vcm_50k_db psrr_vcm_1m_db

* 1 V on both inputs in common mode
alter vcmsrc ac = 0
alter vinp ac = 1
alter vinn ac = 1
ac dec 50 100 10meg
let out_db = db(v(outp) - v(outn))
let cmrr_in_1k_db = 1e9
let cmrr_in_50k_db = 1e9
let cmrr_in_1m_db = 1e9
meas ac cmrr_in_1k_db find out_db at=1k
meas ac cmrr_in_50k_db find out_db at=50k
meas ac cmrr_in_1m_db find out_db at=1meg
if (cmrr_in_1k_db gt 1e8) | (cmrr_in_50k_db gt 1e8) | (cmrr_in_1m_db gt 1e8)
  echo "error: a measure of the input common-mode response found no point"
  quit 1
end
print cmrr_in_1k_db cmrr_in_50k_db cmrr_in_1m_db

* worse of the supply and vcm figures at 50 kHz
let psrr_50k_db = max($vdd_50k, $vcm_50k)
print psrr_50k_db
.endc
.end
