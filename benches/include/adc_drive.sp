* tone sources and ADC clocks for the switched-load benches
* The deck sets tone_freq. The input is 400 mV peak differential around vcm.
vsup vsupply 0 {vdd}
vinp inps 0 dc 1.2 ac 0.5 sin(1.2 0.2 {tone_freq})
vinn inns 0 dc 1.2 ac -0.5 sin(1.2 -0.2 {tone_freq})
rinp inps inp 10k
rinn inns inn 10k

* ADC clocks at 400 kS/s, made by hv inverters from pulses through 10 kohm
* Each source idles high, so both switches stay open at the operating point.
* Track is 1.25 us between the gate's half-supply crossings, the reset runs
* from 1.9 to 2.3 us, and the gaps between them keep the phases apart.
vtrkc trkc 0 pulse({vdd} 0 0.1u 20n 20n 1.23u 2.5u)
vrstc rstc 0 pulse({vdd} 0 1.9u 20n 20n 0.38u 2.5u)
rtrkc trkc trki 10k
rrstc rstc rsti 10k
xtrkip trk trki vdd vdd sg13_hv_pmos w=2u l=0.45u
xtrkin trk trki 0 0 sg13_hv_nmos w=1u l=0.45u
xrstip rst rsti vdd vdd sg13_hv_pmos w=2u l=0.45u
xrstin rst rsti 0 0 sg13_hv_nmos w=1u l=0.45u

.include benches/include/adc_fixture.sp
.include benches/include/trim_search.sp
