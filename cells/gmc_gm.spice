* gmc_gm degenerated transconductor
.subckt gmc_gm inp inn outp outn cmc vbn vbnc vbp vbpc vdd vss

* tails, 2.0 uA each
xmta ta vbp vdd vdd sg13_hv_pmos w=4u l=20u m=3 ; three bias units, 240 um2 keeps flicker off the loop node
xmtb tb vbp vdd vdd sg13_hv_pmos w=4u l=20u m=3 ; matches xmta

* tail cascodes
* Without them the tails' output conductance turns a common-mode rise at the
* sources into output current, and a termination cell feeds its node back
* positively.
xmtca sa vbpc ta vdd sg13_hv_pmos w=12u l=1u ; current density of the output cascodes, 0.15 V to spare at ss_cold with V1 at full scale
xmtcb sb vbpc tb vdd sg13_hv_pmos w=12u l=1u ; matches xmtca

* input pair, each in its own well tied to its source
xmia da inp sa sa sg13_hv_pmos w=20u l=2u ; weak inversion at 0.667 uA, low Vsg for headroom at ss_cold
xmib db inn sb sb sg13_hv_pmos w=20u l=2u ; matches xmia

* input loads, 0.667 uA each
xmla da vbn vss vss sg13_hv_nmos w=2u l=20u ; one bias unit, sets the input device current
xmlb db vbn vss vss sg13_hv_nmos w=2u l=20u ; matches xmla

* feedback devices, 1.333 uA each at rest
xmfa fa da vss vss sg13_hv_nmos w=4u l=12u ; twice the peak signal current, 48 um2 keeps the loop crossover near 4 MHz
xmfb fb db vss vss sg13_hv_nmos w=4u l=12u ; matches xmfa
xmfca sa vbnc fa vss sg13_hv_nmos w=4u l=1u ; gives xmfa the drain voltage of its mirror xmma
xmfcb sb vbnc fb vss sg13_hv_nmos w=4u l=1u ; matches xmfca

* degeneration, 600 kohm in eight segments
xr1 sa r1 vss rppd w=0.5u l=148u ; 75 kohm, R set by noise against current
xr2 r1 r2 vss rppd w=0.5u l=148u ; equal segments interleave with the other cell's
xr3 r2 r3 vss rppd w=0.5u l=148u
xr4 r3 r4 vss rppd w=0.5u l=148u
xr5 r4 r5 vss rppd w=0.5u l=148u
xr6 r5 r6 vss rppd w=0.5u l=148u
xr7 r6 r7 vss rppd w=0.5u l=148u
xr8 r7 sb vss rppd w=0.5u l=148u

* output mirrors, 1:1 copies of the feedback current
xmma ma da vss vss sg13_hv_nmos w=4u l=12u ; equal to xmfa so the output carries the signal current through R
xmmb mb db vss vss sg13_hv_nmos w=4u l=12u ; matches xmma
xmmca outp vbnc ma vss sg13_hv_nmos w=4u l=1u ; cascode, output resistance above 100 R
xmmcb outn vbnc mb vss sg13_hv_nmos w=4u l=1u ; matches xmmca

* output sources, 1.333 uA each at rest
xmoa oa cmc vdd vdd sg13_hv_pmos w=4u l=20u m=2 ; two units so cmc can steer the whole source from zero up
xmob ob cmc vdd vdd sg13_hv_pmos w=4u l=20u m=2 ; matches xmoa
xmoca outp vbpc oa vdd sg13_hv_pmos w=8u l=1u ; cascode, output resistance above 100 R
xmocb outn vbpc ob vdd sg13_hv_pmos w=8u l=1u ; matches xmoca
.ends
