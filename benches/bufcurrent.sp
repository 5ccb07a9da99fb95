* supply current of gmc_buf alone, against its 6 uA budget
* gmc_bias runs from vsup and gmc_buf from its own source vbuf, so i(vbuf) is
* the buffer's current and nothing else. Both inputs sit at vcm, and each output
* carries the fixed 2 pF of the other benches.
vsup vdd 0 {vdd}
vbuf vddbuf 0 {vdd}
iref vdd iref 1u
rref vdd iref 50meg
xbias iref vbn vbnc vbp vbpc vdd 0 gmc_bias

* V3 at rest
vinp inp 0 1.2
vinn inn 0 1.2
xbuf inp inn outp outn vbn vbnc vbp vbpc vddbuf 0 gmc_buf
xloadp outp 0 cap_cmim w=36.5u l=36.5u
xloadn outn 0 cap_cmim w=36.5u l=36.5u

.control
op
let idd_buf_ua = -i(vbuf)*1e6
let out_cm_v = (v(outp) + v(outn))/2
print idd_buf_ua out_cm_v
.endc
.end
