* Bias loop gain, bleeder only and full static load

* The wrapper includes the corner header, the cells, the bias parent and bq_bias_open, which is the
* parent with the op-amp's inverting input brought out as an extra port, and sets wscale.
* The loop is broken at that input: copy b carries only the bleeder, copy f the static load of ten pins.

* supplies and reference current
Vdd vdd 0 {vdd}
Vddq vddq 0 {vdd}

* trim code 0 and cal from the logic
* Each reaches the bias through 1 kohm, the output resistance of the flop that drives it.
Vtrim trim_src 0 0
Rt0 trim_src t0 1k
Rt1 trim_src t1 1k
Rt2 trim_src t2 1k
Rt3 trim_src t3 1k
Rt4 trim_src t4 1k
Rt5 trim_src t5 1k
Vcal cal_src 0 0
Rcal cal_src calin 1k

* predriver controls: main tap, enabled
Vsel sel_src 0 0
Rsel sel_src sel 100
Ven en_src 0 {vdd}
Ren en_src en 100
Vdata data_src 0 0

* bench buffer
Rdata data_src data_in 100
Nbuf1_p data_mid data_in vdd vdd pmos_lvt l=20n nfin=8
Nbuf1_n data_mid data_in 0 0 nmos_lvt l=20n nfin=8
Nbuf2_p data data_mid vdd vdd pmos_lvt l=20n nfin=48
Nbuf2_n data data_mid 0 0 nmos_lvt l=20n nfin=48

* copy b
Ibiasb ibiasb 0 10u
Xbiasb vddq t0 t1 t2 t3 t4 t5 calin ibiasb vpdb midb senseb vdd 0 innb bq_bias_open
Lbreakb midb innb 1T
Cinjectb stimb innb 1T
Vstimb stimb 0 dc 0 ac 1

* copy f
Ibiasf ibiasf 0 10u
Xbiasf vddq t0 t1 t2 t3 t4 t5 calin ibiasf vpdf midf sensef vdd 0 innf bq_bias_open
Lbreakf midf innf 1T
Cinjectf stimf innf 1T
Vstimf stimf 0 dc 0 ac 1

* VPD load, 10 pins of 30 slices
Xpredrvf data data sel en pugf pdgf vdd vpdf 0 bq_predrv m=300
Xslicef pugf pdgf padf vddq 0 bq_slice m=300
Cpadf padf 0 2000f
Rtermf padf vddq 5

.control
op
let vpd_b = v(vpdb)
print vpd_b
let mid_error_b = v(midb) - v(xbiasb.half)
print mid_error_b
let pass_gate_b = v(xbiasb.gate)
print pass_gate_b
let vpd_f = v(vpdf)
print vpd_f
let mid_error_f = v(midf) - v(xbiasf.half)
print mid_error_f
let pass_gate_f = v(xbiasf.gate)
print pass_gate_f

* loop and op-amp gain
ac dec 40 1 10G
let f_end = frequency[length(frequency) - 1]
print f_end
let loop_b = v(midb) / v(innb)
let loop_db_b = db(loop_b)
let loop_phase_b = 180 / pi * cph(loop_b)
let gain_db_b = db(v(xbiasb.gate) / v(innb))
meas ac opamp_db_b find gain_db_b at=1
meas ac loop_dc_db_b find loop_db_b at=1
meas ac phase_dc_b find loop_phase_b at=1
meas ac crossover_b when loop_db_b=0 fall=1
meas ac phase_cross_b find loop_phase_b when loop_db_b=0 fall=1
let loop_f = v(midf) / v(innf)
let loop_db_f = db(loop_f)
let loop_phase_f = 180 / pi * cph(loop_f)
let gain_db_f = db(v(xbiasf.gate) / v(innf))
meas ac opamp_db_f find gain_db_f at=1
meas ac loop_dc_db_f find loop_db_f at=1
meas ac phase_dc_f find loop_phase_f at=1
meas ac crossover_f when loop_db_f=0 fall=1
meas ac phase_cross_f find loop_phase_f when loop_db_f=0 fall=1
.endc
