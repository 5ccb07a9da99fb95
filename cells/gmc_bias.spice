* gmc_bias bias generator
.subckt gmc_bias iref vbn vbnc vbp vbpc vdd vss

* take the reference
xmn1 iref iref vss vss sg13_hv_nmos w=2u l=20u m=3 ; three NMOS units share the 1 uA

* copy two units into the PMOS diodes
xmn2 vbp iref vss vss sg13_hv_nmos w=2u l=20u m=2 ; 2/3 of the reference, one PMOS unit current
xmn3 vbpc iref vss vss sg13_hv_nmos w=2u l=20u m=2 ; same copy for the vbpc diode

* set vbpc
xmp3 vbpc vbpc vdd vdd sg13_hv_pmos w=2u l=33u ; W/L chosen so a w=8u l=1u cascode source sits 0.5 to 0.7 V below vdd

* set vbp
xmp1 pd1 vbp vdd vdd sg13_hv_pmos w=4u l=20u ; PMOS unit
xmp1c vbp vbpc pd1 vdd sg13_hv_pmos w=8u l=1u ; cascode as in the cells, so the unit sees the same Vsd

* set vbnc
xmp4 pd4 vbp vdd vdd sg13_hv_pmos w=4u l=20u ; PMOS unit
xmp4c vbnc vbpc pd4 vdd sg13_hv_pmos w=8u l=1u ; cascode to match the unit
xmn5 vbnc vbnc vss vss sg13_hv_nmos w=1u l=40u ; W/L chosen so a w=4u l=1u cascode source sits 0.5 to 0.7 V

* set vbn
xmp2 pd2 vbp vdd vdd sg13_hv_pmos w=4u l=20u ; PMOS unit
xmp2c vbn vbpc pd2 vdd sg13_hv_pmos w=8u l=1u ; cascode to match the unit
xmn4c vbn vbnc nd4 vss sg13_hv_nmos w=4u l=1u ; cascode as in the cells, so the diode sees the same Vds
xmn4 nd4 vbn vss vss sg13_hv_nmos w=2u l=20u ; NMOS unit
.ends
