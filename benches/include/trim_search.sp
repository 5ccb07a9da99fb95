* trim search at 27 C and 3.3 V, corner process held
.control
set trim_temp = $temp
op
let trim_vec = v(vdd)
set trim_vdd = $&trim_vec
echo "trim search at 27 C, 3.3 V (the corner runs at $trim_temp C, $trim_vdd V)"
alterparam vdd=3.3

* binary search for the largest code still at or above 50 kHz, then the skipped neighbour
set trim_code = 0
set trim_bit = 4
set trim_low = -1
set trim_high = -1
set trim_f_low = 0
set trim_f_high = 0
repeat 5
  set trim_try = -1
  if $trim_bit ge 1
    let trim_vec = $trim_code + $trim_bit
    set trim_try = $&trim_vec
  else
    if $trim_low < 0
      if $trim_high gt 0
        set trim_try = 0
      end
    else
      let trim_vec = $trim_code + 1
      if $trim_high < 0
        if trim_vec < 8
          set trim_try = $&trim_vec
        end
      end
      if $trim_high gt trim_vec
        set trim_try = $&trim_vec
      end
    end
  end

* measure the cutoff at the code tried
  if $trim_try ge 0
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
    optran 0 0 0 50n 200u 0
    option temp=27

* drop old results first, so that a failed operating point cannot reuse them
    destroy all
    ac dec 40 1k 10meg
    let trim_gain = db((v(outp) - v(outn))/(v(inps) - v(inns)))
    let trim_rel = trim_gain - trim_gain[0]
    meas ac trim_f3 when trim_rel=-3.0103
    set trim_f = $&trim_f3
    echo "trim code $trim_try: cutoff $trim_f Hz"
    if $trim_f ge 50e3
      set trim_low = $trim_try
      set trim_f_low = $trim_f
      if $trim_bit ge 1
        set trim_code = $trim_try
      end
    else
      set trim_high = $trim_try
      set trim_f_high = $trim_f
    end
  end
  let trim_vec = floor($trim_bit/2)
  set trim_bit = $&trim_vec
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
optran 0 0 0 50n 200u 0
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
