* overload recovery of the whole filter
* Six cases run one after another in one transient, 500 us apart. Each
* overload starts 10 us into its slot and is released by 200 us later.
*   tone50   0.5 V peak differential at 50 kHz, ten cycles
*   tone45   0.8 V peak differential at 45 kHz, ten cycles
*   low      inp and inn at 0 V
*   high     inp and inn at 2.4 V
*   up       inp at 2.4 V, inn at 0 V
*   down     inp at 0 V, inn at 2.4 V
vsup vsupply 0 {vdd}
vinp inps tonep dc 1.2 ac 0.5
vinn inns tonen dc 1.2 ac -0.5

* tones, gated at zero crossings
btonep tonep levelp v = 0.25*sin(2*pi*50k*(time - 10u))*u(time - 10u)*u(210u - time)
+ + 0.4*sin(2*pi*45k*(time - 510u))*u(time - 510u)*u(732.222u - time)
btonen tonen leveln v = -0.25*sin(2*pi*50k*(time - 10u))*u(time - 10u)*u(210u - time)
+ - 0.4*sin(2*pi*45k*(time - 510u))*u(time - 510u)*u(732.222u - time)

* levels with 1 us edges, relative to vcm
vlevelp levelp 0 pwl(0 0 1010u 0 1011u -1.2 1211u -1.2 1212u 0
+ 1510u 0 1511u 1.2 1711u 1.2 1712u 0
+ 2010u 0 2011u 1.2 2211u 1.2 2212u 0
+ 2510u 0 2511u -1.2 2711u -1.2 2712u 0)
vleveln leveln 0 pwl(0 0 1010u 0 1011u -1.2 1211u -1.2 1212u 0
+ 1510u 0 1511u 1.2 1711u 1.2 1712u 0
+ 2010u 0 2011u -1.2 2211u -1.2 2212u 0
+ 2510u 0 2511u 1.2 2711u 1.2 2712u 0)

rinp inps inp 10k
rinn inns inn 10k
.include benches/include/fixture.sp
.include benches/include/trim_search.sp
.control
* the operating point for the common-mode check
op
.endc
.include benches/include/cm_check.sp

.control
* hold the step to 0.1 us, because 0.5 us stopped with too small a step in the 45 kHz tone
save v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.v3p) v(xdut.v3n) v(outp) v(outn) v(vcm)
tran 0.1u 3m 0 0.1u

* stop if the transient ended early, so that no case is judged on missing data
let end_time = time[length(time) - 1]
if end_time lt 2.999e-3
  echo "error: the transient stopped at $&end_time s"
  quit 1
end

* common mode of every node against vcm
let cm_node1 = abs((v(xdut.v1p) + v(xdut.v1n))/2 - v(vcm))
let cm_node2 = abs((v(xdut.v2p) + v(xdut.v2n))/2 - v(vcm))
let cm_node3 = abs((v(xdut.v3p) + v(xdut.v3n))/2 - v(vcm))
let cm_output = abs((v(outp) + v(outn))/2 - v(vcm))

* recovery of each case, from the start of its release to the end of its slot
compose releases values 210e-6 732.222e-6 1211e-6 1711e-6 2211e-6 2711e-6
set failed = 0
let slot = 0
foreach name tone50 tone45 low high up down
  let release = releases[slot]
  let start = slot*500e-6 + 10e-6
  let stop = (slot + 1)*500e-6
  let held = (time ge start)*(time lt release)
  let after = (time ge release)*(time lt stop)
  let last_time = stop - 2e-6
  let worst_us = 0
  let peak_mv = 0
  foreach node cm_node1 cm_node2 cm_node3 cm_output
    let peak_mv = max(peak_mv, 1000*vecmax($node * held))
    let out_time = vecmax(time*after*($node gt 0.02))
    if out_time ge last_time
      echo "error: $node did not return within 20 mV of vcm after case $name"
      set failed = 1
    end
    if out_time gt release
      let worst_us = max(worst_us, (out_time - release)*1e6)
    end
  end
  echo "recovery_us_$name = $&worst_us"
  echo "cm_peak_mv_$name = $&peak_mv"
  let slot = slot + 1
end
if $failed gt 0
  quit 1
end
.endc
.end
