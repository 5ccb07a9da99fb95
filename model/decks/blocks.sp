* block parameters for the ladder model
vsup vdd 0 {vdd}
vcm cm 0 1.2

* bias trees, one a block so that no block loads another's lines
iref1 vdd iref1 1u
rref1 vdd iref1 50meg
xbias1 iref1 vbn1 vbnc1 vbp1 vbpc1 vdd 0 gmc_bias
iref2 vdd iref2 1u
rref2 vdd iref2 50meg
xbias2 iref2 vbn2 vbnc2 vbp2 vbpc2 vdd 0 gmc_bias
iref3 vdd iref3 1u
rref3 vdd iref3 50meg
xbias3 iref3 vbn3 vbnc3 vbp3 vbpc3 vdd 0 gmc_bias
iref4 vdd iref4 1u
rref4 vdd iref4 50meg
xbias4 iref4 vbn4 vbnc4 vbp4 vbpc4 vdd 0 gmc_bias

* transconductor driven at its inputs, outputs held at vcm
vdiff vd 0 dc 0 ac 1
einp inp cm vd 0 0.5
einn inn cm vd 0 -0.5
voutp outp 0 1.2
voutn outn 0 1.2
icmc1 cmc1 0 0.667u
xcmc1 cmc1 cmc1 vdd vdd sg13_hv_pmos w=4u l=20u
xcell inp inn outp outn cmc1 vbn1 vbnc1 vbp1 vbpc1 vdd 0 gmc_gm

* output current as a voltage, for the noise analysis
hsensep sensep 0 voutp 1
hsense sense sensep voutn -1

* transconductor driven at its outputs, inputs held at vcm
voutp2 outp2 0 dc 1.2 ac 0.5
voutn2 outn2 0 dc 1.2 ac -0.5
icmc2 cmc2 0 0.667u
xcmc2 cmc2 cmc2 vdd vdd sg13_hv_pmos w=4u l=20u
xcell2 cm cm outp2 outn2 cmc2 vbn2 vbnc2 vbp2 vbpc2 vdd 0 gmc_gm

* the node 1 integrator as drawn, node 2 driven, node 1 held at vcm
* Its cell from node 2 is the only one that the drive reaches, and in the
* drawn block it carries the wiring of the layout on its inner nets.
iref5 vdd iref5 1u
rref5 vdd iref5 50meg
xbias5 iref5 vbn5 vbnc5 vbp5 vbpc5 vdd 0 gmc_bias
vdrive vd5 0 dc 0 ac 1
edrivep in2p cm vd5 0 0.5
edriven in2n cm vd5 0 -0.5
vholdp hold1p 0 1.2
vholdn hold1n 0 1.2
xint1 hold1p hold1n in2p in2n cm cmc5 cmc5 vbn5 vbnc5 vbp5 vbpc5 vdd 0 gmc_int1

* common-mode amplifier, its sense pins driven
vsensep cmfbp 0 dc 1.2 ac 0.5
vsensen cmfbn 0 dc 1.2 ac -0.5
xcmfb cmfbp cmfbn cm cmc3 vbn3 vbnc3 vbp3 vbpc3 vdd 0 gmc_cmfb

* buffer driven at its inputs, loaded as in the ladder
vbufp bufinp 0 dc 1.2 ac 0.5
vbufn bufinn 0 dc 1.2 ac -0.5
xbuf bufinp bufinn bufoutp bufoutn vbn4 vbnc4 vbp4 vbpc4 vdd 0 gmc_buf
xbufloadp bufoutp 0 cap_cmim w=36.5u l=36.5u
xbufloadn bufoutn 0 cap_cmim w=36.5u l=36.5u

* trim bank at every code, each with its pins driven
vtrimp0 trimp0 0 dc 1.2 ac 0.5
vtrimn0 trimn0 0 dc 1.2 ac -0.5
xtrim0 trimp0 trimn0 cm 0 0 0 vdd 0 gmc_trim
vtrimp1 trimp1 0 dc 1.2 ac 0.5
vtrimn1 trimn1 0 dc 1.2 ac -0.5
xtrim1 trimp1 trimn1 cm 0 0 vdd vdd 0 gmc_trim
vtrimp2 trimp2 0 dc 1.2 ac 0.5
vtrimn2 trimn2 0 dc 1.2 ac -0.5
xtrim2 trimp2 trimn2 cm 0 vdd 0 vdd 0 gmc_trim
vtrimp3 trimp3 0 dc 1.2 ac 0.5
vtrimn3 trimn3 0 dc 1.2 ac -0.5
xtrim3 trimp3 trimn3 cm 0 vdd vdd vdd 0 gmc_trim
vtrimp4 trimp4 0 dc 1.2 ac 0.5
vtrimn4 trimn4 0 dc 1.2 ac -0.5
xtrim4 trimp4 trimn4 cm vdd 0 0 vdd 0 gmc_trim
vtrimp5 trimp5 0 dc 1.2 ac 0.5
vtrimn5 trimn5 0 dc 1.2 ac -0.5
xtrim5 trimp5 trimn5 cm vdd 0 vdd vdd 0 gmc_trim
vtrimp6 trimp6 0 dc 1.2 ac 0.5
vtrimn6 trimn6 0 dc 1.2 ac -0.5
xtrim6 trimp6 trimn6 cm vdd vdd 0 vdd 0 gmc_trim
vtrimp7 trimp7 0 dc 1.2 ac 0.5
vtrimn7 trimn7 0 dc 1.2 ac -0.5
xtrim7 trimp7 trimn7 cm vdd vdd vdd vdd 0 gmc_trim

.control
optran 0 0 0 50n 150u 0

* small-signal admittances of every block
ac dec 20 1k 100meg
wrdata gm_ac.txt i(voutp) i(voutn) i(einp) i(einn)
wrdata gm_out_ac.txt i(voutp2) i(voutn2)
wrdata drawn_ac.txt i(vholdp) i(vholdn)
wrdata cmfb_ac.txt i(vsensep) i(vsensen)
wrdata buf_ac.txt v(bufoutp) v(bufoutn) i(vbufp) i(vbufn)
wrdata trim_ac.txt i(vtrimp0) i(vtrimn0) i(vtrimp1) i(vtrimn1) i(vtrimp2) i(vtrimn2) i(vtrimp3) i(vtrimn3) i(vtrimp4) i(vtrimn4) i(vtrimp5) i(vtrimn5) i(vtrimp6) i(vtrimn6) i(vtrimp7) i(vtrimn7)
destroy all
reset
optran 0 0 0 50n 150u 0

* input-referred noise of the transconductor and the buffer
noise v(sense) vdiff dec 20 10 1meg
setplot previous
wrdata gm_noise.txt inoise_spectrum
destroy all
reset
optran 0 0 0 50n 150u 0
noise v(bufoutp,bufoutn) vbufp dec 20 10 1meg
setplot previous
wrdata buf_noise.txt inoise_spectrum
.endc
.end
