* gmc_gm_range range-switched degenerated transconductor
.subckt gmc_gm_range inp inn outp outn cmc rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd vss

* tails, 3.0 uA each in the 50 kHz range, 0.6 uA in the 10 kHz range
* Each always-on unit is drawn larger than a range unit at the same W/L, so that
* its flicker noise, which sets the cell's in the 10 kHz range, stays low. The
* feedback device and its mirror, whose gates load the loop node da, grow less
* than the other sources would need, because their gate area sets the cell's
* internal pole and with it the ladder's Q.
xmta ta vbp vdd vdd sg13_hv_pmos w=5.12u l=30u ; always-on unit, 0.85 of the bias unit's W/L for 0.6 uA behind its cascode, 1.5 times a range unit's W and L for flicker
xmtra ta vbp_r vdd vdd sg13_hv_pmos w=3.41u l=20u m=4 ; range units, off at their gates, share the cascode
xmtb tb vbp vdd vdd sg13_hv_pmos w=5.12u l=30u ; matches xmta
xmtrb tb vbp_r vdd vdd sg13_hv_pmos w=3.41u l=20u m=4 ; matches xmtra

* tail cascodes
xmtca sa vbpc ta vdd sg13_hv_pmos w=18u l=1u ; the third order's density at 3 uA, keeps the termination cells' common-mode gain low
xmtcb sb vbpc tb vdd sg13_hv_pmos w=18u l=1u ; matches xmtca

* input pair, each in its own well tied to its source
xmia da inp sa sa sg13_hv_pmos w=30u l=2u ; the third order's density at 1.0 uA, weak inversion for headroom
xmib db inn sb sb sg13_hv_pmos w=30u l=2u ; matches xmia

* input loads, 1.0 uA each in the 50 kHz range
xmla da vbn vss vss sg13_hv_nmos w=1.5u l=49.5u ; always-on unit, 0.3 of the bias unit's W/L for 0.2 uA, 1.5 times a range unit's W and L for flicker
xmlra da vbn_r vss vss sg13_hv_nmos w=1u l=33u m=4 ; range units, off at their gates
xmlb db vbn vss vss sg13_hv_nmos w=1.5u l=49.5u ; matches xmla
xmlrb db vbn_r vss vss sg13_hv_nmos w=1u l=33u m=4 ; matches xmlra

* feedback devices, 2.0 uA each at rest in the 50 kHz range
xmfa fa da vss vss sg13_hv_nmos w=2.4u l=24u ; always-on unit, the third order's density at 0.4 uA, twice a range unit's W and L for flicker, 230 um2 on da with the range units and the mirror
xmfca sa vbnc fa vss sg13_hv_nmos w=1.2u l=1u ; gives xmfa the drain voltage of its mirror
xmfra fra da vss vss sg13_hv_nmos w=1.2u l=12u m=4 ; range units, 115 um2 on da with xmfa, 230 with the mirror
xmfrca sa vbnc_r fra vss sg13_hv_nmos w=1.2u l=1u m=4 ; turns the range units off with their mirrors
xmfb fb db vss vss sg13_hv_nmos w=2.4u l=24u ; matches xmfa
xmfcb sb vbnc fb vss sg13_hv_nmos w=1.2u l=1u ; matches xmfca
xmfrb frb db vss vss sg13_hv_nmos w=1.2u l=12u m=4 ; matches xmfra
xmfrcb sb vbnc_r frb vss sg13_hv_nmos w=1.2u l=1u m=4 ; matches xmfrca

* degeneration, 40 segments of 50 kohm, the middle 32 shorted in the 50 kHz range
xr1 sa r1 vss rppd w=0.5u l=98.3u ; 50 kohm, 400 kohm for the eight outer segments
xr2 r1 r2 vss rppd w=0.5u l=98.3u
xr3 r2 r3 vss rppd w=0.5u l=98.3u
xr4 r3 r4 vss rppd w=0.5u l=98.3u
xr5 r4 r5 vss rppd w=0.5u l=98.3u ; first of the 32 that the centre switch shorts
xr6 r5 r6 vss rppd w=0.5u l=98.3u
xr7 r6 r7 vss rppd w=0.5u l=98.3u
xr8 r7 r8 vss rppd w=0.5u l=98.3u
xr9 r8 r9 vss rppd w=0.5u l=98.3u
xr10 r9 r10 vss rppd w=0.5u l=98.3u
xr11 r10 r11 vss rppd w=0.5u l=98.3u
xr12 r11 r12 vss rppd w=0.5u l=98.3u
xr13 r12 r13 vss rppd w=0.5u l=98.3u
xr14 r13 r14 vss rppd w=0.5u l=98.3u
xr15 r14 r15 vss rppd w=0.5u l=98.3u
xr16 r15 r16 vss rppd w=0.5u l=98.3u
xr17 r16 r17 vss rppd w=0.5u l=98.3u
xr18 r17 r18 vss rppd w=0.5u l=98.3u
xr19 r18 r19 vss rppd w=0.5u l=98.3u
xr20 r19 r20 vss rppd w=0.5u l=98.3u
xr21 r20 r21 vss rppd w=0.5u l=98.3u
xr22 r21 r22 vss rppd w=0.5u l=98.3u
xr23 r22 r23 vss rppd w=0.5u l=98.3u
xr24 r23 r24 vss rppd w=0.5u l=98.3u
xr25 r24 r25 vss rppd w=0.5u l=98.3u
xr26 r25 r26 vss rppd w=0.5u l=98.3u
xr27 r26 r27 vss rppd w=0.5u l=98.3u
xr28 r27 r28 vss rppd w=0.5u l=98.3u
xr29 r28 r29 vss rppd w=0.5u l=98.3u
xr30 r29 r30 vss rppd w=0.5u l=98.3u
xr31 r30 r31 vss rppd w=0.5u l=98.3u
xr32 r31 r32 vss rppd w=0.5u l=98.3u
xr33 r32 r33 vss rppd w=0.5u l=98.3u
xr34 r33 r34 vss rppd w=0.5u l=98.3u
xr35 r34 r35 vss rppd w=0.5u l=98.3u
xr36 r35 r36 vss rppd w=0.5u l=98.3u
xr37 r36 r37 vss rppd w=0.5u l=98.3u
xr38 r37 r38 vss rppd w=0.5u l=98.3u
xr39 r38 r39 vss rppd w=0.5u l=98.3u
xr40 r39 sb vss rppd w=0.5u l=98.3u

* centre switch, on in the 50 kHz range
xms r4 rs r36 vdd sg13_hv_pmos w=14u l=0.45u ; both ends sit at the string's midpoint, so the signal never moves its gate drive; 0.41 % of R at ff_hot

* output mirrors, 1:1 copies of the feedback devices
xmma ma da vss vss sg13_hv_nmos w=2.4u l=24u ; exactly the shape of xmfa
xmmca outp vbnc ma vss sg13_hv_nmos w=1.2u l=1u ; cascode, output resistance above 100 R
xmmra mra da vss vss sg13_hv_nmos w=1.2u l=12u m=4 ; exactly the shape of xmfra
xmmrca outp vbnc_r mra vss sg13_hv_nmos w=1.2u l=1u m=4 ; switches with xmfrca, so the 1:1 ratio holds in both ranges
xmmb mb db vss vss sg13_hv_nmos w=2.4u l=24u ; matches xmma
xmmcb outn vbnc mb vss sg13_hv_nmos w=1.2u l=1u ; matches xmmca
xmmrb mrb db vss vss sg13_hv_nmos w=1.2u l=12u m=4 ; matches xmmra
xmmrcb outn vbnc_r mrb vss sg13_hv_nmos w=1.2u l=1u m=4 ; matches xmmrca

* output sources, 2.0 uA each at rest in the 50 kHz range
xmoa oa cmc vdd vdd sg13_hv_pmos w=3.38u l=30u ; always-on unit, 0.56 of the cmc diode, which carries about 0.70 uA when the CMFB balances at vcm, 1.5 times a range unit's W and L for flicker
xmoca outp vbpc oa vdd sg13_hv_pmos w=2.4u l=1u ; cascode, output resistance above 100 R
xmora ora cmc vdd vdd sg13_hv_pmos w=2.26u l=20u m=4 ; range units
xmorca outp vbpc_r ora vdd sg13_hv_pmos w=2.4u l=1u m=4 ; turns the range units off
xmob ob cmc vdd vdd sg13_hv_pmos w=3.38u l=30u ; matches xmoa
xmocb outn vbpc ob vdd sg13_hv_pmos w=2.4u l=1u ; matches xmoca
xmorb orb cmc vdd vdd sg13_hv_pmos w=2.26u l=20u m=4 ; matches xmora
xmorcb outn vbpc_r orb vdd sg13_hv_pmos w=2.4u l=1u m=4 ; matches xmorca
.ends
