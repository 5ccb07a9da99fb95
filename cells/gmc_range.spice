* gmc_range range lines
.subckt gmc_range range rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd vss

* range pin buffer, rs high in the 10 kHz range
xi1p rb range vdd vdd sg13_hv_pmos w=1u l=0.45u ; minimum size, the pin is static
xi1n rb range vss vss sg13_hv_nmos w=0.5u l=0.45u ; minimum size, the pin is static
xi2p rs rb vdd vdd sg13_hv_pmos w=1u l=10u ; long, so that the 14 centre switch gates move slowly; with a fast edge the transient stopped at the toggle
xi2n rs rb vss vss sg13_hv_nmos w=0.5u l=10u ; as xi2p

* NMOS range lines, joined to their bias lines in the 50 kHz range
* The pass devices are long, so a line that joins charges its range units'
* gates at well below a unit's current and the bias line barely moves.
xpn vbn rb vbn_r vss sg13_hv_nmos w=0.5u l=4u ; weak join of vbn_r
xpnc vbnc rb vbnc_r vss sg13_hv_nmos w=0.5u l=4u ; weak join of vbnc_r
xdn vbn_r rs vss vss sg13_hv_nmos w=1u l=0.45u ; holds the input-load range units off
xdnc vbnc_r rs vss vss sg13_hv_nmos w=1u l=0.45u ; holds the feedback and mirror range cascodes off

* PMOS range lines, joined to their bias lines in the 50 kHz range
xpp vbp rs vbp_r vdd sg13_hv_pmos w=0.5u l=4u ; weak join of vbp_r
xppc vbpc rs vbpc_r vdd sg13_hv_pmos w=0.5u l=4u ; weak join of vbpc_r
xup vbp_r rb vdd vdd sg13_hv_pmos w=1u l=0.45u ; holds the tail range units off
xupc vbpc_r rb vdd vdd sg13_hv_pmos w=1u l=0.45u ; holds the output-source range cascodes off
.ends
