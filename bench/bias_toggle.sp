* Bias from static to toggling load

* The wrapper includes the corner header, the cells and the bias parent, sets wscale, and sets
* static_time (the data start toggling), toggle_stop and ripple_window (the last part of the run,
* two PRBS7 periods). It also includes the data source Vdata on data_src, low until static_time and
* then PRBS7 at one bit a UI with real edges. The bias has its own supply, so its extra current
* while the pins toggle can be read.

.csparam static_time={static_time}
.csparam toggle_stop={toggle_stop}
.csparam window_start={toggle_stop-ripple_window}
.csparam half_start={toggle_stop-ripple_window/2}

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

* bench buffer
Rdata data_src data_in 100
Nbuf1_p data_mid data_in vdd vdd pmos_lvt l=20n nfin=8
Nbuf1_n data_mid data_in 0 0 nmos_lvt l=20n nfin=8
Nbuf2_p data data_mid vdd vdd pmos_lvt l=20n nfin=48
Nbuf2_n data data_mid 0 0 nmos_lvt l=20n nfin=48

* bias on its own supply
Ibiast ibiast 0 10u
Vddbias vddbias 0 {vdd}
Xbiast vddq t0 t1 t2 t3 t4 t5 calin ibiast vpdt midt senset vddbias 0 bq_bias

* VPD load, 10 pins of 30 slices
Xpredrvt data data sel en pugt pdgt vdd vpdt 0 bq_predrv m=300
Xslicet pugt pdgt padt vddq 0 bq_slice m=300
Cpadt padt 0 2000f
Rtermt padt vddq 5

* A 3 ps maximum step, a quarter of the data edge, gives the sag, ripple and current of a 1 ps step
* within 0.4% for less than half the CPU. At 2 ps the run at ff cost almost as much as at 1 ps, and
* 4 or 6 ps cost no less than 3 ps at tt, because the switching load holds the mean step near 2.6 ps.
* Give every node 1 Tohm to ground, because without it the deck found no operating point at ss
* models and -40 C once the op-amp's clear trim stacks were tied off.
.option rshunt=1e12
.tran 3p {toggle_stop} 0 3p
.control
run
let t_end = time[length(time) - 1]
print t_end
meas tran vpd_static avg v(vpdt) from=0 to=$&static_time
meas tran vpd_low min v(vpdt) from=$&static_time to=$&toggle_stop
meas tran vpd_ripple pp v(vpdt) from=$&window_start to=$&toggle_stop
meas tran vpd_before avg v(vpdt) from=$&window_start to=$&half_start
meas tran vpd_end avg v(vpdt) from=$&half_start to=$&toggle_stop
meas tran toggle_amps avg i(Vddbias) from=$&window_start to=$&toggle_stop
meas tran supply_static avg i(Vddbias) from=0 to=$&static_time
.endc
