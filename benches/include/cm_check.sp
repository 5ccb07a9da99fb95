* node common-mode check of the operating point that the bench's analysis used
* Include it after the analysis, with the plot that holds that operating point
* as the current plot: the operating-point plot that option keepopinfo leaves
* before an ac or noise plot, or a transient, whose first point is its
* operating point. Reading it there costs no operating point of its own.
.control
let cm_vcm = v(vcm)
let cm1 = abs((v(xdut.v1p) + v(xdut.v1n))/2 - v(vcm))
let cm2 = abs((v(xdut.v2p) + v(xdut.v2n))/2 - v(vcm))
let cm3 = abs((v(xdut.v3p) + v(xdut.v3n))/2 - v(vcm))
let cm_out = abs((v(outp) + v(outn))/2 - v(vcm))
* a transient's vectors: keep their first point
if length(cm_vcm) gt 1
  let cm_vcm = cm_vcm[0]
  let cm1 = cm1[0]
  let cm2 = cm2[0]
  let cm3 = cm3[0]
  let cm_out = cm_out[0]
end
* an ac or noise plot holds vcm at 0 V, so this stops a check of the wrong plot
if abs(cm_vcm - 1.2) gt 0.01
  echo "error: the current plot holds no operating point (vcm at $&cm_vcm V)"
  quit 1
end
let cm_worst = max(max(cm1, cm2), max(cm3, cm_out))
echo "node common mode off vcm by $&cm1 $&cm2 $&cm3 V, output by $&cm_out V"
if cm_worst gt 0.05
  echo "error: a node or output common mode is more than 50 mV from vcm"
  quit 1
end
.endc
