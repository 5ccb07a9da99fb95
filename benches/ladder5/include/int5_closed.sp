* fifth-order integrators alone, common-mode loops closed
.include benches/ladder5/include/int5_fixture.sp

* join each CMFB output to its cells' control line
vcmc1 cmc1_amp cmc1 0
vcmc2 cmc2_amp cmc2 0
vcmc3 cmc3_amp cmc3 0
vcmc4 cmc4_amp cmc4 0
vcmc5 cmc5_amp cmc5 0
