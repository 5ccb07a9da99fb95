* cutoff of every trim code
vsup vsupply 0 {vdd}
vinp inps 0 dc 1.2 ac 0.5
vinn inns 0 dc 1.2 ac -0.5
rinp inps inp 10k
rinn inns inn 10k
.include benches/include/fixture.sp

.control
* step the code from 0 to 7
set code = 0
repeat 8
  let bit = floor($code/4)
  set bit2 = $&bit
  let bit = floor($code/2) - 2*floor($code/4)
  set bit1 = $&bit
  let bit = $code - 2*floor($code/2)
  set bit0 = $&bit
  alterparam trim_b2=$bit2
  alterparam trim_b1=$bit1
  alterparam trim_b0=$bit0
  reset
  optran 0 0 0 $trim_op_step $trim_op_time 0

* measure the cutoff
  destroy all
  ac dec 40 1k 10meg
  let gain = db((v(outp) - v(outn))/(v(inps) - v(inns)))
  let rel = gain - gain[0]
  meas ac cutoff_hz when rel=-3.0103
  let cutoff_khz = cutoff_hz/1000
  echo "cutoff_khz_code$code = $&cutoff_khz"
  let next = $code + 1
  set code = $&next
end
.endc
.end
