* gmc_gm degenerated transconductor
.subckt gmc_gm inp inn outp outn cmc vbn vbnc vbp vbpc vdd vss

* tails, three PMOS units each (2.0 uA), long for flicker
xmta ta vbp vdd vdd sg13_hv_pmos w=4u l=20u m=3
xmtb tb vbp vdd vdd sg13_hv_pmos w=4u l=20u m=3

* tail cascodes
* Without them the tails' output conductance turns a common-mode rise at the
* sources into output current, and a termination cell feeds its node back
* positively.
xmtca sa vbpc ta vdd sg13_hv_pmos w=12u l=1u ; current density of the output cascodes, 0.15 V to spare at ss_cold with V1 at full scale
xmtcb sb vbpc tb vdd sg13_hv_pmos w=12u l=1u ; matches xmtca

* input pair, each in its own well tied to its source
xmia da inp sa sa sg13_hv_pmos w=20u l=2u
xmib db inn sb sb sg13_hv_pmos w=20u l=2u

* input loads, one NMOS unit each (0.667 uA)
xmla da vbn vss vss sg13_hv_nmos w=2u l=20u
xmlb db vbn vss vss sg13_hv_nmos w=2u l=20u

* feedback devices with cascodes, 1.333 uA at rest
xmfa fa da vss vss sg13_hv_nmos w=4u l=12u
xmfb fb db vss vss sg13_hv_nmos w=4u l=12u
xmfca sa vbnc fa vss sg13_hv_nmos w=4u l=1u
xmfcb sb vbnc fb vss sg13_hv_nmos w=4u l=1u

* degeneration, eight 75 kohm segments
xr1 sa r1 vss rppd w=0.5u l=148u
xr2 r1 r2 vss rppd w=0.5u l=148u
xr3 r2 r3 vss rppd w=0.5u l=148u
xr4 r3 r4 vss rppd w=0.5u l=148u
xr5 r4 r5 vss rppd w=0.5u l=148u
xr6 r5 r6 vss rppd w=0.5u l=148u
xr7 r6 r7 vss rppd w=0.5u l=148u
xr8 r7 sb vss rppd w=0.5u l=148u

* output mirrors, equal to the feedback devices
xmma ma da vss vss sg13_hv_nmos w=4u l=12u
xmmb mb db vss vss sg13_hv_nmos w=4u l=12u
xmmca outp vbnc ma vss sg13_hv_nmos w=4u l=1u
xmmcb outn vbnc mb vss sg13_hv_nmos w=4u l=1u

* output sources, two PMOS units each, steered by cmc
xmoa oa cmc vdd vdd sg13_hv_pmos w=4u l=20u m=2
xmob ob cmc vdd vdd sg13_hv_pmos w=4u l=20u m=2
xmoca outp vbpc oa vdd sg13_hv_pmos w=8u l=1u
xmocb outn vbpc ob vdd sg13_hv_pmos w=8u l=1u
.ends
