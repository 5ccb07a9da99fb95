* gmc_range range lines
.subckt gmc_range range rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd vss

* buffer the range pin, rs high in the 10 kHz range
xi1p rb range vdd vdd sg13_hv_pmos w=1u l=0.45u ; minimum size, the pin is static
xi1n rb range vss vss sg13_hv_nmos w=0.5u l=0.45u ; minimum size, the pin is static
xi2p rs rb vdd vdd sg13_hv_pmos w=0.5u l=30u ; about 1 us edges on the 14 centre switch gates, so their charge reaches the cells slowly
xi2n rs rb vss vss sg13_hv_nmos w=0.5u l=60u ; as xi2p

* time the replica legs after a change to the 50 kHz range
* st rests at vdd in the 10 kHz range and falls at about half a load unit's
* current once rb rises, so the legs run for about 130 us and no current flows
* at rest.
* Its capacitor goes to vss, so st starts low when the supply comes up in the
* 50 kHz range: the legs then stay off and the power-on joins below bring the
* lines up with their bias lines.
xtp st rb vdd vdd sg13_hv_pmos w=1u l=0.45u ; resets st in the 10 kHz range
xtn st rb tn vss sg13_hv_nmos w=1u l=0.45u ; starts the ramp
xts tn vbn vss vss sg13_hv_nmos w=0.5u l=30u ; 0.11 uA, long enough for the slow tail leg
xtc st vss cap_cmim w=58u l=58u ; 5.0 pF

* join the lines strongly while the supply comes up in the 50 kHz range
* por follows vdd up through its capacitor and falls at about half a load
* unit's current once vbn is up, so the joins hold for some 140 us after a
* supply ramp and open with the lines already at their bias levels. por rests
* at vss, so a range change never closes them; rb keeps them open in the
* 10 kHz range. Through the replica legs alone the lines came up in 127 us
* and the start-up missed its 100 us.
xpr vdd por cap_cmim w=44.7u l=44.7u ; 3.0 pF, with xps holds the joins until the bias lines are up
xps por vbn vss vss sg13_hv_nmos w=0.5u l=30u ; 0.11 uA, as xts
xq1p por_b por vdd vdd sg13_hv_pmos w=0.5u l=5u ; weak, little crowbar current while por ramps
xq2p por_b rb vdd vdd sg13_hv_pmos w=0.5u l=5u ; as xq1p
xq1n por_b por q1 vss sg13_hv_nmos w=1u l=0.45u ; minimum size
xq2n q1 rb vss vss sg13_hv_nmos w=1u l=0.45u ; minimum size
xq3p por_j por_b vdd vdd sg13_hv_pmos w=1u l=0.45u ; minimum size
xq3n por_j por_b vss vss sg13_hv_nmos w=0.5u l=0.45u ; minimum size
xsn vbn por_j vbn_r vss sg13_hv_nmos w=0.5u l=4u ; the first cut's joins, which settled the lines within 0.2 mV from rest
xsnc vbnc por_j vbnc_r vss sg13_hv_nmos w=0.5u l=4u ; as xsn
xsp vbp por_b vbp_r vdd sg13_hv_pmos w=0.5u l=4u ; as xsn
xspc vbpc por_b vbpc_r vdd sg13_hv_pmos w=0.5u l=4u ; as xsn

* run the legs while st is high in the 50 kHz range
* The NAND's long devices limit the current while st ramps through it. The
* vbnc_r and tail legs start at once, the vbpc_r leg about 15 us later and the
* load leg about 12 us later. The tail, load and output-source units then come
* on over the same few tens of us, so each node's sources and sinks stay within
* the range of its CMFB and the loads never outrun the tails. A leg is tied to
* its line by a fast switch and fed through a slow one, so its line is let go
* at the replica level before the leg current ramps down.
xe1p en_b rb vdd vdd sg13_hv_pmos w=0.5u l=5u ; weak
xe2p en_b st vdd vdd sg13_hv_pmos w=0.5u l=5u ; weak
xe1n en_b rb e1 vss sg13_hv_nmos w=2u l=2u ; strong, so the legs stop with st near 0.9 V
xe2n e1 st vss vss sg13_hv_nmos w=2u l=2u ; as xe1n
xe3p en_f en_b vdd vdd sg13_hv_pmos w=0.5u l=10u ; long, soft edges ease the solver at the leg release
xe3n en_f en_b vss vss sg13_hv_nmos w=0.5u l=20u ; as xe3p
xe4s e4 vbp vdd vdd sg13_hv_pmos w=1u l=20u ; a quarter PMOS unit, 0.17 uA, so en starts the load leg about 12 us late
xe4p en en_b e4 vdd sg13_hv_pmos w=1u l=0.45u ; minimum size
xe4n en en_b vss vss sg13_hv_nmos w=0.5u l=240u ; slow fall, so the load leg source leaves saturation gently
xe4c en vss cap_cmim w=36.5u l=36.5u ; 2.0 pF edge capacitor
xe5p en_s en_f vdd vdd sg13_hv_pmos w=0.5u l=120u ; slow rise, so the vbpc_r leg sink leaves saturation gently; a fast release stopped the transient
xe5n en_s en_f e5 vss sg13_hv_nmos w=1u l=0.45u ; minimum size
xe5s e5 vbn vss vss sg13_hv_nmos w=0.5u l=36u ; 0.1 uA, so en_s starts the vbpc_r leg about 15 us late
xe5c en_s vdd cap_cmim w=36.5u l=36.5u ; 2.0 pF edge capacitor

* close the joins once st is low in the 50 kHz range
* The inverter's threshold sits below the NAND's, so the legs let go of the
* lines before the joins close. Both join gates ramp over a few us, which
* spreads the charge that they move onto the bias lines.
xs1p st_b st vdd vdd sg13_hv_pmos w=0.5u l=20u ; weak, low threshold
xs1n st_b st vss vss sg13_hv_nmos w=2u l=2u ; strong against xs1p
xj1p j_f rb vdd vdd sg13_hv_pmos w=1u l=0.45u ; minimum size
xj2p j_f st_b vdd vdd sg13_hv_pmos w=1u l=0.45u ; minimum size
xj1n j_f rb j1 vss sg13_hv_nmos w=1u l=0.45u ; minimum size
xj2n j1 st_b vss vss sg13_hv_nmos w=1u l=0.45u ; minimum size
xj3p j_s j_f vdd vdd sg13_hv_pmos w=1u l=0.45u ; minimum size
xj3n j_s j_f vss vss sg13_hv_nmos w=0.5u l=0.45u ; minimum size
xj4p j j_f vdd vdd sg13_hv_pmos w=0.5u l=60u ; slow rise of the NMOS join gates
xj4n j j_f vss vss sg13_hv_nmos w=0.5u l=120u ; slow fall, as xj4p
xj4c j vss cap_cmim w=36.5u l=36.5u ; 2.0 pF edge capacitor
xj5p j_b j_s vdd vdd sg13_hv_pmos w=0.5u l=60u ; slow rise of the PMOS join gates
xj5n j_b j_s vss vss sg13_hv_nmos w=0.5u l=120u ; slow fall, as xj5p
xj5c j_b vss cap_cmim w=36.5u l=36.5u ; 2.0 pF edge capacitor

* ramp the clamp gates after a change to the 10 kHz range
* Each gate is charged at a small bias current, so the clamps close in turn
* with no logic gate on a slow edge: loads after about 5 us, tails after
* about 15 us, the cascode lines after about 30 us. The joins have opened
* within 4 us. A change back opens every clamp at once.
* Logic thresholds on slow ramps here made the transient solver fail.
xc1s c1 vbp vdd vdd sg13_hv_pmos w=1u l=20u ; a quarter PMOS unit, 0.17 uA
xc1p c rb c1 vdd sg13_hv_pmos w=1u l=0.45u ; minimum size
xc1n c rb vss vss sg13_hv_nmos w=1u l=0.45u ; opens the load clamp
xc1c c vss cap_cmim w=26u l=26u ; 1.0 pF
xc2s c2 vbn vss vss sg13_hv_nmos w=0.5u l=55u ; 0.06 uA
xc2n c_b rs c2 vss sg13_hv_nmos w=1u l=0.45u ; minimum size
xc2p c_b rs vdd vdd sg13_hv_pmos w=1u l=0.45u ; opens the tail clamp
xc2c c_b vdd cap_cmim w=26u l=26u ; 1.0 pF
xc3s c3 vbp vdd vdd sg13_hv_pmos w=0.5u l=55u ; 0.03 uA
xc3p c_d rb c3 vdd sg13_hv_pmos w=1u l=0.45u ; minimum size
xc3n c_d rb vss vss sg13_hv_nmos w=1u l=0.45u ; opens the feedback and mirror clamp
xc3c c_d vss cap_cmim w=26u l=26u ; 1.0 pF
xc4s c4 vbn vss vss sg13_hv_nmos w=0.5u l=110u ; 0.03 uA
xc4n c_db rs c4 vss sg13_hv_nmos w=1u l=0.45u ; minimum size
xc4p c_db rs vdd vdd sg13_hv_pmos w=1u l=0.45u ; opens the output-source clamp
xc4c c_db vdd cap_cmim w=26u l=26u ; 1.0 pF

* pull the range lines to their off rails in the 10 kHz range
* Each line moves at a fraction of a bias unit's current, so the range units
* turn off over tens of us and the cells hand little charge to the bias lines.
xdn vbn_r c dn1 vss sg13_hv_nmos w=1u l=0.45u ; minimum size
xdns dn1 vbn vss vss sg13_hv_nmos w=1u l=16.5u ; two load units, 0.4 uA
xdnc vbnc_r c_d dnc1 vss sg13_hv_nmos w=1u l=0.45u ; minimum size
xdncs dnc1 vbn vss vss sg13_hv_nmos w=0.5u l=16.5u ; a load unit, 0.2 uA
xup vbp_r c_b up1 vdd sg13_hv_pmos w=1u l=0.45u ; minimum size
xups up1 vbp vdd vdd sg13_hv_pmos w=4u l=20u ; a PMOS unit, 0.67 uA
xupc vbpc_r c_db upc1 vdd sg13_hv_pmos w=1u l=0.45u ; minimum size
xupcs upc1 vbp vdd vdd sg13_hv_pmos w=1u l=20u ; a quarter PMOS unit, 0.17 uA

* join the lines to the bias lines, well below each bias diode's gm
xjn vbn j vbn_r vss sg13_hv_nmos w=0.5u l=40u ; about 2.6 uS
xjnc vbnc j_b vbnc_r vdd sg13_hv_pmos w=0.5u l=6u ; near threshold, about 0.5 uS, small for little gate charge
xjp vbp j vbp_r vss sg13_hv_nmos w=0.5u l=4u ; near threshold, about 4 uS
xjpc vbpc j_b vbpc_r vdd sg13_hv_pmos w=0.5u l=10u ; about 1.2 uS, small for little gate charge

* replica leg of vbp_r, 0.4 uA
xrp dp dp vdd vdd sg13_hv_pmos w=2.26u l=20u ; lands the line within 1 mV of vbp at tt
xrpg vbp_r en_b dp vdd sg13_hv_pmos w=1u l=0.45u ; ties the leg to the line
xrpe dp en_f np vss sg13_hv_nmos w=1u l=0.45u ; feeds the leg
xrps np vbn vss vss sg13_hv_nmos w=1.2u l=20u ; 0.6 of a vbn unit, so the tails come on over some 50 us

* replica leg of vbn_r, 0.14 uA
xrn dn dn vss vss sg13_hv_nmos w=0.5u l=19u ; lands the line within 2 mV of vbn at tt
xrng vbn_r en_f dn vss sg13_hv_nmos w=1u l=0.45u ; ties the leg to the line
xrne dn en pn vss sg13_hv_nmos w=1u l=0.45u ; feeds the leg
xrns pn vbp vdd vdd sg13_hv_pmos w=0.84u l=20u ; 0.21 of a PMOS unit, so the loads come on no faster than the tails

* replica leg of vbpc_r, 0.04 uA
xrpc dpc dpc vdd vdd sg13_hv_pmos w=0.5u l=195u ; lands the line within 10 mV of vbpc at tt
xrpcg vbpc_r en_b dpc vdd sg13_hv_pmos w=1u l=0.45u ; ties the leg to the line
xrpce dpc en_s npc vdd sg13_hv_pmos w=1u l=0.45u ; feeds the leg
xrpcs npc vbn vss vss sg13_hv_nmos w=0.5u l=90u ; 0.06 of a vbn unit, so the output-source cascodes open over about 10 us; faster, the nodes rose toward vdd

* replica leg of vbnc_r, a quarter of a bias unit
xrnc dnc dnc vss vss sg13_hv_nmos w=1u l=150u ; a quarter of the vbnc diode, shortened against the larger drain voltage of xrncs
xrncg vbnc_r en_f dnc vss sg13_hv_nmos w=1u l=0.45u ; ties the leg to the line
xrnce dnc en_b pnc vdd sg13_hv_pmos w=1u l=0.45u ; feeds the leg
xrncs pnc vbp vdd vdd sg13_hv_pmos w=1u l=20u ; a quarter of a PMOS unit, 0.17 uA
.ends
