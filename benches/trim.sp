* switch resistance, off capacitance and noise of one trim bank
.param vnode=1.2 code_on=1
vsup vdd 0 {vdd}

* static code, every bit on or every bit off
ecode codes 0 vdd 0 {code_on}
rt2 codes t2 10k
rt1 codes t1 10k
rt0 codes t0 10k

* node held at vnode, 1 A ac into np
vcm cm 0 {vnode}
rcm cm vcm 10k
vnn nn 0 {vnode}
iac 0 np dc 0 ac 1
rbias cm np 1g
xbank np nn vcm t2 t1 t0 vdd 0 gmc_trim

* second bank behind 600 kohm of rppd, for .noise
vcm2 cm2 0 dc 1.2 ac 1
xr1 cm2 r1 0 rppd w=0.5u l=148u
xr2 r1 r2 0 rppd w=0.5u l=148u
xr3 r2 r3 0 rppd w=0.5u l=148u
xr4 r3 r4 0 rppd w=0.5u l=148u
xr5 r4 r5 0 rppd w=0.5u l=148u
xr6 r5 r6 0 rppd w=0.5u l=148u
xr7 r6 r7 0 rppd w=0.5u l=148u
xr8 r7 np2 0 rppd w=0.5u l=148u
vnn2 nn2 0 1.2
xbank2 np2 nn2 cm2 t2 t1 t0 vdd 0 gmc_trim

* copy of the rppd string, for R at this corner
itest 0 rtop 1u
xq1 rtop q1 0 rppd w=0.5u l=148u
xq2 q1 q2 0 rppd w=0.5u l=148u
xq3 q2 q3 0 rppd w=0.5u l=148u
xq4 q3 q4 0 rppd w=0.5u l=148u
xq5 q4 q5 0 rppd w=0.5u l=148u
xq6 q5 q6 0 rppd w=0.5u l=148u
xq7 q6 q7 0 rppd w=0.5u l=148u
xq8 q7 0 0 rppd w=0.5u l=148u

.control
* take the whole bank's series resistance over the node swing
let ron_worst = 0
foreach level 0.88 1.2 1.52
  alterparam vnode=$level
  reset
  ac lin 1 1meg 1meg
  let ron = real(v(np) - v(nn))/2
  echo "all bits on at $level V: $&ron ohm, the bank's seven bit 0 switches in parallel"
  if ron gt ron_worst
    let ron_worst = ron
  end
end

* scale to each bit, whose switches are 4, 2 and 1 bit 0 units in parallel
let ron2_kohm = ron_worst*7/4/1e3
let ron1_kohm = ron_worst*7/2/1e3
let ron0_kohm = ron_worst*7/1e3
print ron2_kohm ron1_kohm ron0_kohm

* take the capacitance across the node, bits on and bits off
alterparam vnode=1.2
reset
ac lin 1 50k 50k
let con_pf = imag(1/(v(np) - v(nn)))/(2*pi*50e3)*1e12
print con_pf
alterparam code_on=0
reset
ac lin 1 50k 50k
let coff_pf = imag(1/(v(np) - v(nn)))/(2*pi*50e3)*1e12
let coff_pct = coff_pf/0.351*100
print coff_pf coff_pct

* noise behind the rppd string, bits on, against 4kTR
alterparam code_on=1
reset
op
let r_ohm = v(rtop)/1u
set r_value = $&r_ohm
noise v(np2) vcm2 lin 11 1k 1.1k
let kelvin = $temp + 273.15
let noise_ratio = onoise_total/sqrt(100*4*1.380649e-23*kelvin*$r_value)
print noise_ratio
.endc
.end
