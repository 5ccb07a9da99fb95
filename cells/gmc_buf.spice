* gmc_buf output buffer
* Two single-ended followers are used in place of one fully differential
* amplifier. Each follower holds its own output at its own input, so the
* output common mode tracks V3 with no second common-mode loop to compensate.
.subckt gmc_buf inp inn outp outn vbn vbnc vbp vbpc vdd vss

* follow each half of V3
xfp inp outp vbp vbpc vdd vss gmc_buf_side
xfn inn outn vbp vbpc vdd vss gmc_buf_side
.ends

.subckt gmc_buf_side in out vbp vbpc vdd vss

* tail, four and an eighth PMOS units (2.75 uA)
xmt t vbp vdd vdd sg13_hv_pmos w=4u l=20u m=4 ; four units, 2.67 uA
xmtc s vbpc t vdd sg13_hv_pmos w=8u l=1u m=4 ; cascode as in the cells, keeps the tail current flat over the input swing
xmtq tq vbp vdd vdd sg13_hv_pmos w=0.5u l=20u ; eighth unit, lifts the slew into the ADC capacitor above 1 V/us at ss_cold and keeps the buffer inside 6 uA
xmtqc s vbpc tq vdd sg13_hv_pmos w=1u l=1u ; cascode scaled with xmtq

* input pair, each in the well tied to its source
xmi d in s s sg13_hv_pmos w=30u l=0.75u ; W/L 40 for gm near weak inversion, short to keep the gate charge that the ADC's reset kicks back into node 3 small
xmf out out s s sg13_hv_pmos w=30u l=0.75u ; matches xmi, its gate closes the unity-gain loop

* mirror load
xmd d d vss vss sg13_hv_nmos w=2u l=16u ; narrow and long, so little of its noise refers to the input
xmo out d vss vss sg13_hv_nmos w=2u l=16u ; matches xmd, long so that it adds little output conductance

* output capacitor
xcc out vss cap_cmim w=11.55u l=11.55u ; 0.2 pF, with the drawn output wiring (about 0.1 pF) holds the crossover below the mirror pole with the ADC capacitor off, and leaves the slew into the ADC above 1 V/us at ss_cold
.ends
