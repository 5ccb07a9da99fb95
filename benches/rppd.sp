* rppd segment conductance far above its bulk
* Newton iterates from rest reach tens of kilovolts. Above about 60 kV from
* its bulk terminal the kit's rppd conducts nothing, so a chain of segments
* leaves its inner nodes floating.
vbulk bulk 0 0
vlow low 0 0
vseg high low 1
xseg high low bulk rppd w=0.5u l=148u

.control
op
let g_us = -i(vseg)*1e6
echo "g_0kv_us = $&g_us"
alter vlow dc = 50e3
op
let g_us = -i(vseg)*1e6
echo "g_50kv_us = $&g_us"
alter vlow dc = 70e3
op
let g_us = -i(vseg)*1e6
echo "g_70kv_us = $&g_us"
.endc
.end
