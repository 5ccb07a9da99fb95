* node common-mode check
.control
op
let cm1 = abs((v(xdut.v1p) + v(xdut.v1n))/2 - v(vcm))
let cm2 = abs((v(xdut.v2p) + v(xdut.v2n))/2 - v(vcm))
let cm3 = abs((v(xdut.v3p) + v(xdut.v3n))/2 - v(vcm))
let cm_out = abs((v(outp) + v(outn))/2 - v(vcm))
let cm_worst = max(max(cm1, cm2), max(cm3, cm_out))
echo "node common mode off vcm by $&cm1 $&cm2 $&cm3 V, output by $&cm_out V"
if cm_worst gt 0.05
  echo "error: a node or output common mode is more than 50 mV from vcm"
  quit 1
end
.endc
