* trim search of the fifth order in the 50 kHz range, then the bench's own range
* The range, read from its parameter before the search alters it, is restored
* after the search, and the operating-point transient is set for that range.
.csparam bench_range_param = {low_range}
.control
let range_vec = bench_range_param
set bench_range = $&range_vec
alterparam low_range=0
set trim_op_step = 250n
set trim_op_time = 150u
.endc
.include benches/include/trim_search.sp
* The operating point of the bench's own range comes from a transient from
* rest; ladder5.sp brings vdd up through the supply filter, so the first time
* point does not see the whole supply at once (design notes, the operating
* point from rest in the 10 kHz range). The start-up, tone and range-change
* transients take op_step and op_time from here.
.control
alterparam low_range=$bench_range
reset
set op_step = 250n
set op_time = 250u
if $bench_range = 1
  set op_time = 200u
end
optran 0 0 0 $op_step $op_time 0
option temp=$trim_temp
echo "range: $bench_range (1 for 10 kHz), operating point from a $op_time transient in $op_step steps"
.endc
