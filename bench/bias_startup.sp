* Bias start-up after trim

* The wrapper includes the corner header, the cells and the bias parent, sets wscale, and sets the
* stimulus times: cal_start (cal rises), cal_release (cal falls), edge (cal's edge time) and
* run_stop. It also includes the cal source Vcal on cal_src, which follows those times and holds
* the step short just after the fall. VPD starts at VDD, so the run shows the discharge during cal
* and the start-up after it. VPD goes to startup.txt in the working folder.

.csparam run_stop={run_stop}
.csparam end_window={run_stop-20n}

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

* bias
Ibiass ibiass 0 10u
Xbiass vddq t0 t1 t2 t3 t4 t5 calin ibiass vpds mids senses vdd 0 bq_bias

* VPD load, 10 pins of 30 slices
Xpredrvs data data sel en pugs pdgs vdd vpds 0 bq_predrv m=300
Xslices pugs pdgs pads vddq 0 bq_slice m=300
Cpads pads 0 2000f
Rterms pads vddq 5
.ic v(vpds)={vdd}

* With VPD held at VDD the pass device sits at zero drain-source voltage with its gate at VDD, and the
* operating point at ss models and -40 C found a singular node there. A 1 Tohm shunt on every node
* gives it a path and moves no figure.
.tran 100p {run_stop}
.option maxstep=1n rshunt=1e12
.control
run
let t_end = time[length(time) - 1]
print t_end
let mid_error_s = v(mids) - v(xbiass.half)
meas tran mid_error_end avg mid_error_s from=$&end_window to=$&run_stop
wrdata startup.txt v(vpds)
.endc
