* node common-mode check of the fifth order's operating point
* Include it after the analysis, with the plot that holds that operating point
* as the current plot (see benches/include/cm_check.sp).
.control
let cm_vcm = v(vcm)
let cm1 = abs((v(xdut.v1p) + v(xdut.v1n))/2 - v(vcm))
let cm2 = abs((v(xdut.v2p) + v(xdut.v2n))/2 - v(vcm))
let cm3 = abs((v(xdut.v3p) + v(xdut.v3n))/2 - v(vcm))
let cm4 = abs((v(xdut.v4p) + v(xdut.v4n))/2 - v(vcm))
let cm5 = abs((v(xdut.v5p) + v(xdut.v5n))/2 - v(vcm))
let cm_out = abs((v(outp) + v(outn))/2 - v(vcm))
if length(cm_vcm) gt 1
  let cm_vcm = cm_vcm[0]
  let cm1 = cm1[0]
  let cm2 = cm2[0]
  let cm3 = cm3[0]
  let cm4 = cm4[0]
  let cm5 = cm5[0]
  let cm_out = cm_out[0]
end
if abs(cm_vcm - 1.2) gt 0.01
  echo "error: the current plot holds no operating point (vcm at $&cm_vcm V)"
  quit 1
end
let cm_worst = max(max(max(cm1, cm2), max(cm3, cm4)), max(cm5, cm_out))
echo "node common mode off vcm by $&cm1 $&cm2 $&cm3 $&cm4 $&cm5 V, output by $&cm_out V"
if cm_worst gt 0.05
  echo "error: a node or output common mode is more than 50 mV from vcm"
  quit 1
end
.endc
