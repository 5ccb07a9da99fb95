* supply filter between the deck's source on vsupply and the filter's vdd
* Every operating point comes from a transient that starts with every node at
* 0 V. Straight from the source, vdd stepped to its full value at the first
* time point, and in some mismatch samples that point stopped with a time step
* too small (node inp named) or ran off to NaN. Through this filter vdd rises
* over a few microseconds instead.
* Poles at 2.8 us and 7.2 us and a zero at 10 us (R C = 2 us, L/R = 10 us,
* damping 1.1, so vdd does not overshoot); the droop of some 1.4 mV that the
* filter's 20 ohm gives while the supply current builds up is gone within
* 50 us, a third of the 150 us operating-point transient.
* The inductor is a short at every operating point, so vdd equals the source
* there. In the small-signal analyses vdd sees at most 20 ohm to the source;
* the psrr bench divides by the ac voltage on vdd itself.
lsup vsupply vdd 200u
rsup vsupply vdd 20
csup vdd 0 100n
