* typical corner header, as the sign-off command writes one, for benches run by the tests
.temp 25
.param vdd=0.7
.param res_scale=1.0
.param cap_scale=1.0
.param vddq=0.7
