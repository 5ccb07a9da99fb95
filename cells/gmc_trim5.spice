* gmc_trim5 binary capacitor trim sized to its node
* Each node of the fifth order sets its own unit (cu, 0.083 of the node's
* capacitance at code 0) and its bit 0 switch width (sw, in proportion to cu),
* so that every bit keeps the same Ron x C as in gmc_trim.
.subckt gmc_trim5 np nn vcm t2 t1 t0 vdd vss cu=15.235u sw=1u

* bit 2 gate drive
xi2a t2b t2 vdd vdd sg13_hv_pmos w=1u l=0.45u ; minimum size, the code is static
xi2b t2b t2 vss vss sg13_hv_nmos w=0.5u l=0.45u ; minimum size, the code is static
xi2c t2s t2b vdd vdd sg13_hv_pmos w=1u l=0.45u ; as xi2a
xi2d t2s t2b vss vss sg13_hv_nmos w=0.5u l=0.45u ; as xi2b

* bit 2 series switches
xs2a np t2s a2 vss sg13_hv_nmos w={sw} l=0.45u m=4 ; four bit 0 switches, so Ron x C is equal for every bit
xs2b b2 t2s nn vss sg13_hv_nmos w={sw} l=0.45u m=4 ; matches xs2a

* bit 2 plate shunts
xs2c a2 t2b vcm vss sg13_hv_nmos w=0.5u l=0.45u ; minimum size, only holds an idle plate at vcm
xs2d b2 t2b vcm vss sg13_hv_nmos w=0.5u l=0.45u ; matches xs2c

* bit 2 capacitor
xc2 a2 b2 cap_cmim w={cu} l={cu} m=4 ; four units

* bit 2 wiring estimate
xw2a a2 vss cap_cmim w=1.5u l=1.5u ; about 3.6 fF a wire
xw2b b2 vss cap_cmim w=1.5u l=1.5u ; as xw2a
xw2c t2s vss cap_cmim w=1.5u l=1.5u ; as xw2a
xw2d t2b vss cap_cmim w=1.5u l=1.5u ; as xw2a

* bit 1 gate drive
xi1a t1b t1 vdd vdd sg13_hv_pmos w=1u l=0.45u ; minimum size, the code is static
xi1b t1b t1 vss vss sg13_hv_nmos w=0.5u l=0.45u ; minimum size, the code is static
xi1c t1s t1b vdd vdd sg13_hv_pmos w=1u l=0.45u ; as xi1a
xi1d t1s t1b vss vss sg13_hv_nmos w=0.5u l=0.45u ; as xi1b

* bit 1 series switches
xs1a np t1s a1 vss sg13_hv_nmos w={sw} l=0.45u m=2 ; two bit 0 switches
xs1b b1 t1s nn vss sg13_hv_nmos w={sw} l=0.45u m=2 ; matches xs1a

* bit 1 plate shunts
xs1c a1 t1b vcm vss sg13_hv_nmos w=0.5u l=0.45u ; minimum size, only holds an idle plate at vcm
xs1d b1 t1b vcm vss sg13_hv_nmos w=0.5u l=0.45u ; matches xs1c

* bit 1 capacitor
xc1 a1 b1 cap_cmim w={cu} l={cu} m=2 ; two units

* bit 1 wiring estimate
xw1a a1 vss cap_cmim w=1.5u l=1.5u ; about 3.6 fF a wire
xw1b b1 vss cap_cmim w=1.5u l=1.5u ; as xw1a
xw1c t1s vss cap_cmim w=1.5u l=1.5u ; as xw1a
xw1d t1b vss cap_cmim w=1.5u l=1.5u ; as xw1a

* bit 0 gate drive
xi0a t0b t0 vdd vdd sg13_hv_pmos w=1u l=0.45u ; minimum size, the code is static
xi0b t0b t0 vss vss sg13_hv_nmos w=0.5u l=0.45u ; minimum size, the code is static
xi0c t0s t0b vdd vdd sg13_hv_pmos w=1u l=0.45u ; as xi0a
xi0d t0s t0b vss vss sg13_hv_nmos w=0.5u l=0.45u ; as xi0b

* bit 0 series switches
xs0a np t0s a0 vss sg13_hv_nmos w={sw} l=0.45u ; 2.7 kohm at ss_cold for 1u, ten times below the node loss limit
xs0b b0 t0s nn vss sg13_hv_nmos w={sw} l=0.45u ; matches xs0a

* bit 0 plate shunts
xs0c a0 t0b vcm vss sg13_hv_nmos w=0.5u l=0.45u ; minimum size, only holds an idle plate at vcm
xs0d b0 t0b vcm vss sg13_hv_nmos w=0.5u l=0.45u ; matches xs0c

* bit 0 capacitor
xc0 a0 b0 cap_cmim w={cu} l={cu} ; one unit

* bit 0 wiring estimate
xw0a a0 vss cap_cmim w=1.5u l=1.5u ; about 3.6 fF a wire
xw0b b0 vss cap_cmim w=1.5u l=1.5u ; as xw0a
xw0c t0s vss cap_cmim w=1.5u l=1.5u ; as xw0a
xw0d t0b vss cap_cmim w=1.5u l=1.5u ; as xw0a
.ends
