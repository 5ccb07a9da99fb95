* fifth-order ladder with its pins driven
* The configuration sets low_range (0 for the 50 kHz range, 1 for 10 kHz).
.include cells/gmc_int5_1.spice
.include cells/gmc_int5_2.spice
.include cells/gmc_int5_3.spice
.include cells/gmc_int5_4.spice
.include cells/gmc_int5_5.spice
.include cells/gmc_ladder5.spice
.param trim_b2=0 trim_b1=1 trim_b0=1

* common mode from the ADC, gates only
vcmsrc vcms 0 1.2
rcm vcms vcm 10k

* bench reference current with its leakage path
iref vdd iref 1u
rref vdd iref 50meg

* static trim and range pins, following the supply so that no pin sits above it during a ramp
et2 t2s 0 vdd 0 {trim_b2}
et1 t1s 0 vdd 0 {trim_b1}
et0 t0s 0 vdd 0 {trim_b0}
rt2 t2s trim2 10k
rt1 t1s trim1 10k
rt0 t0s trim0 10k
erange ranges 0 vdd 0 {low_range}
rrange ranges range 10k

* supply filter between the deck's source on vsupply and the filter's vdd
* Every operating point comes from a transient that starts with every node at
* 0 V. Straight from the source, vdd stepped to its full value at the first
* time point, and in the 10 kHz range that point ran off to NaN for some step
* sizes, benches and corners. Through this filter vdd rises over about 1 us.
* The inductor is a short at every operating point, so vdd equals the source
* there; in the small-signal analyses vdd sees at most 100 ohm to the source,
* and the fully differential filter draws next to no signal current from it.
lsup vsupply vdd 10m
rsup vsupply vdd 100
csup vdd 0 10n

xdut inp inn outp outn vcm iref trim2 trim1 trim0 range vdd 0 gmc_ladder5

* ADC sampling capacitors, 2 pF a side
xloadp outp 0 cap_cmim w=36.5u l=36.5u
xloadn outn 0 cap_cmim w=36.5u l=36.5u

.control
optran 0 0 0 250n 250u 0
.endc
