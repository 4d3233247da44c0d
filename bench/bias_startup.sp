* Bias start-up after trim

* The wrapper includes the corner header, the cells and the bias parent, sets wscale, and sets the
* stimulus times: cal_start (cal rises), cal_release (cal falls), edge (cal's edge time) and
* run_stop. VPD starts at VDD, so the run shows the discharge during cal and the start-up after it.
* VPD goes to startup.txt in the working folder.

.csparam run_stop={run_stop}
.csparam end_window={run_stop-20n}

* supplies and reference current
Vdd vdd 0 {vdd}
Vddq vddq 0 {vdd}

* trim code 0 and cal, each through a source resistor
Rt0 t0 0 100
Rt1 t1 0 100
Rt2 t2 0 100
Rt3 t3 0 100
Rt4 t4 0 100
Rt5 t5 0 100
Vcal cal_src 0 pwl(0 0 {cal_start} 0 {cal_start+edge} {vdd} {cal_release} {vdd} {cal_release+edge} 0)
Rcal cal_src calin 100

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

.tran 100p {run_stop}
.option maxstep=1n
.control
run
let t_end = time[length(time) - 1]
print t_end
let mid_error_s = v(mids) - v(xbiass.half)
meas tran mid_error_end avg mid_error_s from=$&end_window to=$&run_stop
wrdata startup.txt v(vpds)
.endc
