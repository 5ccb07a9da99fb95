* gmc_cmfb common-mode amplifier
.subckt gmc_cmfb outp outn vcm cmc vbn vbnc vbp vbpc vdd vss

* bias the two pairs
xmta sa vbp vdd vdd sg13_hv_pmos w=4u l=20u ; PMOS unit, 0.667 uA tail
xmtb sb vbp vdd vdd sg13_hv_pmos w=4u l=20u ; PMOS unit, 0.667 uA tail

* compare each output with vcm
xma1 dout outp sa sa sg13_hv_pmos w=2u l=20u ; low W/L keeps the pair linear over +-0.35 V
xma2 dref vcm sa sa sg13_hv_pmos w=2u l=20u ; matches XMA1
xmb1 dout outn sb sb sg13_hv_pmos w=2u l=20u ; matches XMA1
xmb2 dref vcm sb sb sg13_hv_pmos w=2u l=20u ; matches XMA1

* sum the output halves
xmnd dout dout vss vss sg13_hv_nmos w=2u l=20u ; NMOS unit, carries 0.667 uA at balance
xmnr dref dref vss vss sg13_hv_nmos w=2u l=20u ; keeps the vcm halves at the same drain voltage

* mirror into the cmc diode
xmnm nm dout vss vss sg13_hv_nmos w=2u l=20u ; 1:1 copy of XMND
xmnc cmc vbnc nm vss sg13_hv_nmos w=4u l=1u ; cascode, keeps the cmc swing off the XMNM drain

* cmc diode of one PMOS unit
xmpd pd cmc vdd vdd sg13_hv_pmos w=4u l=20u ; one unit, so each cell side (two units) gets twice the diode current
xmpc cmc vbpc pd vdd sg13_hv_pmos w=8u l=1u ; cascode as in the cell output sources

* compensate the common-mode loop
xcp outp cmc cap_cmim w=18.3u l=18.3u ; 0.5 pF, puts the loop zero near the crossover
xcn outn cmc cap_cmim w=18.3u l=18.3u ; matches XCP so differential currents cancel at cmc
.ends
