* slew of gmc_buf into the ADC's switch and 2 pF, rising and falling
* One follower's input steps by 0.4 V up and back down, with 10 ns edges, and
* its output drives the ADC's track switch (held on) and 2 pF, as in the
* adcgain and adcthd benches. The slew is 60 % of the step over the 20 % to 80 % time, and
* slew_v_per_us is the slower of the two edges.
.include cells/gmc_bias.spice
vsup vdd 0 {vdd}
iref vdd iref 1u
rref vdd iref 50meg
xbias iref vbn vbnc vbp vbpc vdd 0 gmc_bias

* input steps of 0.4 V around vcm, 1.0 to 1.4 V and back
vinp inp 0 pulse(1.0 1.4 5u 10n 10n 5u 20u)
vinn inn 0 1.2
xbuf inp inn outp outn vbn vbnc vbp vbpc vdd 0 gmc_buf

* ADC track switch, held on, and its 2 pF
xtrkp outp vdd adcp 0 sg13_hv_nmos w=2u l=0.45u
xadcp adcp 0 cap_cmim w=36.5u l=36.5u
xloadn outn 0 cap_cmim w=36.5u l=36.5u

.control
tran 2n 15u
meas tran t_r20 when v(adcp)=1.08 rise=1
meas tran t_r80 when v(adcp)=1.32 rise=1
meas tran t_f80 when v(adcp)=1.32 fall=1
meas tran t_f20 when v(adcp)=1.08 fall=1
let rise_v_per_us = 0.24/(t_r80 - t_r20)/1e6
let fall_v_per_us = 0.24/(t_f20 - t_f80)/1e6
let slew_v_per_us = min(rise_v_per_us, fall_v_per_us)
print rise_v_per_us fall_v_per_us slew_v_per_us
.endc
.end
