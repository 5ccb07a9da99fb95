* one fifth-order integrator alone, its common-mode loop closed
.include benches/ladder5/include/int5_fixture.sp

* join the CMFB output to its cells' control line
vcmc cmc_amp cmc 0
