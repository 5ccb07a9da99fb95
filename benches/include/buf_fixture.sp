* gmc_buf alone on the ADC's switched capacitors, held for its loop probe
* The fixture brings the schematic gmc_buf itself, because the probe reaches
* inside it and an extracted gmc_buf is flat. Its bench lists no gmc_buf cell.
.include cells/gmc_buf.spice
.param adc_track=1

vsup vdd 0 {vdd}

* reference current with its leakage path
iref vdd iref 1u
rref vdd iref 50meg
xbias iref vbn vbnc vbp vbpc vdd 0 gmc_bias

* V3 at vcm
* Node 3 is close to an AC ground at the buffer's crossover of a few MHz, so
* sources stand in for it.
vv3p v3p 0 1.2
vv3n v3n 0 1.2
xbuf v3p v3n outp outn vbn vbnc vbp vbpc vdd 0 gmc_buf

* ADC sampling capacitors, 2 pF a side, with the track switches held on or off and the resets off
etrk trks 0 vdd 0 {adc_track}
rtrk trks trk 10k
vrst rst 0 0
vadcref adcref 0 1.2
xtrkp outp trk adcp 0 sg13_hv_nmos w=2u l=0.45u
xtrkn outn trk adcn 0 sg13_hv_nmos w=2u l=0.45u
xrstp adcp rst adcref 0 sg13_hv_nmos w=2u l=0.45u
xrstn adcn rst adcref 0 sg13_hv_nmos w=2u l=0.45u
xadcp adcp 0 cap_cmim w=36.5u l=36.5u
xadcn adcn 0 cap_cmim w=36.5u l=36.5u

* operating point by a transient from rest, then both outputs within 50 mV of V3
.control
optran 0 0 0 50n 150u 0
op
let out_off = max(abs(v(outp) - v(v3p)), abs(v(outn) - v(v3n)))
echo "buffer outputs off their inputs by at most $&out_off V"
if out_off gt 0.05
  echo "error: a buffer output is more than 50 mV from its input"
  quit 1
end
.endc
