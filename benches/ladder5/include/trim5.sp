* trim search of the fifth order in the 50 kHz range, then the bench's own range
* The range, read from its parameter before the search alters it, is restored
* after the search, and the operating-point transient is set for that range.
.csparam bench_range_param = {low_range}
.control
let range_vec = bench_range_param
set bench_range = $&range_vec
alterparam low_range=0
set trim_op_step = 100n
set trim_op_time = 150u
.endc
.include benches/include/trim_search.sp
.control
alterparam low_range=$bench_range
reset
if $bench_range = 1
  optran 0 0 0 100n 200u 0
else
  optran 0 0 0 100n 250u 0
end
option temp=$trim_temp
echo "range: $bench_range (1 for 10 kHz)"
.endc
