* gain at 1 kHz into the ADC's switched capacitors, read from the held samples
.param tone_freq=1k
.include benches/include/adc_drive.sp

.control
* 50 us to settle and then 40 samples for the sine fit
save v(inp) v(inn) v(adcp) v(adcn) v(trk)
* and the nodes of the common-mode check
save v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.v3p) v(xdut.v3n) v(outp) v(outn) v(vcm)
tran 10n 150u 0 0.2u
let vin = v(inp) - v(inn)
let vheld = v(adcp) - v(adcn)
wrdata adc_1k.txt vin vheld v(trk)
.endc
* the transient's first point is its operating point
.include benches/include/cm_check.sp
.end
