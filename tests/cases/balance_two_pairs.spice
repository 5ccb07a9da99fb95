* two pairs with known wiring capacitance
.subckt cell v1p v1n v2p v2n vcm vbp vbn vdd vss
* device capacitor, not counted
xc1 v1p v1n cap_cmim w=10u l=10u
C1 v1p vss 10f
C2 v1n vss 12f
C3 v1n VSUBS 2f
C4 v1p v2n 3e-15
C5 v1p v2n 1f
C6 v1n v2n 1f
C7 v1p v1n 5f
C8 v2p vss 20f
C9 v2n 0 15f
C10 v2p vdd 6f
C11 v2n vdd
+ 6.5f
C12 vss vsubs 30f
C13 vbp vss 7f
C14 vbn vss 1f
Rfloat0 v1p 0 1e15
.ends cell
