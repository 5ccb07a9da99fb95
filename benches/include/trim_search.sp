* trim search at 27 C and 3.3 V, corner process held
* the corner's supply, read from its parameter before the search alters it
* (a reset evaluates the vector again, with the altered value)
.csparam trim_vdd_param = {vdd}
.control
set trim_temp = $temp

* operating-point transient of the search: the steps and length that the
* ladder's fixture set before the search was included
if $?trim_op_step = 0
  echo "error: no trim_op_step was set before the trim search"
  quit 1
end
if $?trim_op_time = 0
  echo "error: no trim_op_time was set before the trim search"
  quit 1
end
let trim_vec = trim_vdd_param
set trim_vdd = $&trim_vec
echo "trim search at 27 C, 3.3 V (the corner runs at $trim_temp C, $trim_vdd V)"
alterparam vdd=3.3

* search for the largest code still at or above 50 kHz and its neighbour above.
* Code 3 is measured first. The cutoff goes as 1/(C0 + k Cu), with the fixed
* capacitance C0 about 12 trim units (codes 3 and 4 gave 50.07 and 46.94 kHz
* in the ac bench at tt), so code 3's cutoff predicts the code to measure next.
* From there the search steps one code up after a cutoff at or above 50 kHz
* and one code down after one below, until two neighbouring codes bracket
* 50 kHz or the range ends. The prediction only picks the start of that walk,
* so a wrong one costs steps, never the result.
set trim_low = -1
set trim_high = -1
set trim_f_low = 0
set trim_f_high = 0
set trim_try = 3
set trim_done = 0
set trim_count = 0
repeat 9
  if $trim_done = 0

* measure the cutoff at the code tried
    let trim_vec = $trim_count + 1
    set trim_count = $&trim_vec
    let trim_vec = floor($trim_try/4)
    set trim_s2 = $&trim_vec
    let trim_vec = floor($trim_try/2) - 2*floor($trim_try/4)
    set trim_s1 = $&trim_vec
    let trim_vec = $trim_try - 2*floor($trim_try/2)
    set trim_s0 = $&trim_vec
    alterparam trim_b2=$trim_s2
    alterparam trim_b1=$trim_s1
    alterparam trim_b0=$trim_s0
    reset
    optran 0 0 0 $trim_op_step $trim_op_time 0
    option temp=27

* drop old results first, so that a failed operating point cannot reuse them
    destroy all
    ac dec 40 1k 10meg
    let trim_gain = db((v(outp) - v(outn))/(v(inps) - v(inns)))
    let trim_rel = trim_gain - trim_gain[0]
    meas ac trim_f3 when trim_rel=-3.0103
    set trim_f = $&trim_f3
    echo "trim code $trim_try: cutoff $trim_f Hz"

* the highest code at or above 50 kHz and the lowest code below it so far
    if $trim_f ge 50e3
      if $trim_try gt $trim_low
        set trim_low = $trim_try
        set trim_f_low = $trim_f
      end
      let trim_vec = $trim_try + 1
    else
      if $trim_high < 0
        set trim_high = $trim_try
        set trim_f_high = $trim_f
      end
      if $trim_try < $trim_high
        set trim_high = $trim_try
        set trim_f_high = $trim_f
      end
      let trim_vec = $trim_try - 1
    end
    set trim_next = $&trim_vec

* after code 3, start the walk at the predicted code, if it is another
    if $trim_count = 1
      let trim_vec = floor(15*$trim_f/50e3 - 12)
      if trim_vec < 0
        let trim_vec = 0
      end
      if trim_vec > 7
        let trim_vec = 7
      end
      if trim_vec ne 3
        set trim_next = $&trim_vec
      end
    end

* stop at a bracket or at either end of the range
    if $trim_low ge 0
      let trim_vec = $trim_low + 1
      if $trim_high = $&trim_vec
        set trim_done = 1
      end
    end
    if $trim_low = 7
      set trim_done = 1
    end
    if $trim_high = 0
      set trim_done = 1
    end
    set trim_try = $trim_next
  end
end
if $trim_done = 0
  echo "error: the trim search found no bracket of 50 kHz in $trim_count measurements"
  quit 1
end

* the code: the highest at or above 50 kHz, or 0 when every code is below
set trim_code = 0
if $trim_low ge 0
  set trim_code = $trim_low
end

* keep the nearer of the two bracketing codes in log frequency
if $trim_low ge 0
  if $trim_high = $trim_code + 1
    let trim_vec = ln($trim_f_low/50e3) gt ln(50e3/$trim_f_high)
    if trim_vec
      set trim_code = $trim_high
    end
  end
end

* apply the code and return to the corner
let trim_vec = floor($trim_code/4)
set trim_s2 = $&trim_vec
let trim_vec = floor($trim_code/2) - 2*floor($trim_code/4)
set trim_s1 = $&trim_vec
let trim_vec = $trim_code - 2*floor($trim_code/2)
set trim_s0 = $&trim_vec
alterparam trim_b2=$trim_s2
alterparam trim_b1=$trim_s1
alterparam trim_b0=$trim_s0
alterparam vdd=$trim_vdd
reset
optran 0 0 0 $trim_op_step $trim_op_time 0
option temp=$trim_temp
echo "trim_code = $trim_code"

* print the bracketing codes that were measured
if $trim_low ge 0
  let trim_vec = $trim_f_low/1000
  echo "trim_code_low = $trim_low"
  echo "trim_cutoff_low_khz = $&trim_vec"
end
if $trim_high ge 0
  let trim_vec = $trim_f_high/1000
  echo "trim_code_high = $trim_high"
  echo "trim_cutoff_high_khz = $&trim_vec"
end
.endc
