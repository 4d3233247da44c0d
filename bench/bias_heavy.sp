* Bias loop gain at the toggling load

* The wrapper includes the corner header, the cells, the bias parent and bq_bias_open, which is the
* parent with the op-amp's inverting input brought out as an extra port, sets wscale, and sets
* toggle_amps, the extra supply current that ten toggling pins draw (bench/bias_toggle.sp).
* That current is drawn from VPD as DC on top of the static load.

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

* bias, loop broken at the op-amp input
Ibiash ibiash 0 10u
Xbiash vddq t0 t1 t2 t3 t4 t5 calin ibiash vpdh midh senseh vdd 0 innh bq_bias_open
Lbreakh midh innh 1T
Cinjecth stimh innh 1T
Vstimh stimh 0 dc 0 ac 1

* VPD load, 10 pins of 30 slices and the toggling current
Xpredrvh data data sel en pugh pdgh vdd vpdh 0 bq_predrv m=300
Xsliceh pugh pdgh padh vddq 0 bq_slice m=300
Cpadh padh 0 2000f
Rtermh padh vddq 5
Itoggle vpdh 0 {toggle_amps}

.control
op
let vpd_h = v(vpdh)
print vpd_h
let mid_error_h = v(midh) - v(xbiash.half)
print mid_error_h
let pass_gate_h = v(xbiash.gate)
print pass_gate_h

* loop and op-amp gain
ac dec 40 1 10G
let f_end = frequency[length(frequency) - 1]
print f_end
let loop_h = v(midh) / v(innh)
let loop_db_h = db(loop_h)
let loop_phase_h = 180 / pi * cph(loop_h)
let gain_db_h = db(v(xbiash.gate) / v(innh))
meas ac opamp_db_h find gain_db_h at=1
meas ac loop_dc_db_h find loop_db_h at=1
meas ac phase_dc_h find loop_phase_h at=1
meas ac crossover_h when loop_db_h=0 fall=1
meas ac phase_cross_h find loop_phase_h when loop_db_h=0 fall=1
.endc
