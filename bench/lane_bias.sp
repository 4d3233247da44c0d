* Lane bias operating point

* This file is the body of the bias operating-point run that starts the lane. In front of it
* you need the corner's models, .temp, .param vdd and rspread, the leaf cells, and .param lines
* for wscale and trim_b0 to trim_b5 (0 or 1, trim_b5 the sign).

.include ../spice/bq_bias.sp

* supplies and reference current, as in the lane
vd_bias vdd_bias 0 {vdd}
vq_bias vddq_bias 0 {vdd}
iref ibias 0 10u

* shared bias, trim held at its code
vtrim0 trim0 0 {trim_b0*vdd}
vtrim1 trim1 0 {trim_b1*vdd}
vtrim2 trim2 0 {trim_b2*vdd}
vtrim3 trim3 0 {trim_b3*vdd}
vtrim4 trim4 0 {trim_b4*vdd}
vtrim5 trim5 0 {trim_b5*vdd}
xbias vddq_bias trim0 trim1 trim2 trim3 trim4 trim5 0 ibias vpd mid sense vdd_bias 0 bq_bias

.control
op
print all
.endc
