* Bias from static to toggling load

* The wrapper includes the corner header, the cells and the bias parent, sets wscale, and sets
* static_time (the data start toggling), toggle_stop and ripple_window (the last part of the run,
* two PRBS7 periods). It also includes the data source Vdata on data_src, low until static_time and
* then PRBS7 at one bit a UI with real edges. The bias has its own supply, so its extra current
* while the pins toggle can be read.

.csparam static_time={static_time}
.csparam static_start={static_time-10n}
.csparam toggle_stop={toggle_stop}
.csparam window_start={toggle_stop-ripple_window}
.csparam before_start={toggle_stop-2*ripple_window}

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
Vcal calin 0 0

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
* within 0.4% for less than half the CPU. At 2 ps the run at ff cost almost as much as at 1 ps.
.tran 3p {toggle_stop} 0 3p
.control
run
let t_end = time[length(time) - 1]
print t_end
meas tran vpd_static avg v(vpdt) from=$&static_start to=$&static_time
meas tran vpd_low min v(vpdt) from=$&static_time to=$&toggle_stop
meas tran vpd_ripple pp v(vpdt) from=$&window_start to=$&toggle_stop
meas tran vpd_end avg v(vpdt) from=$&window_start to=$&toggle_stop
meas tran vpd_before avg v(vpdt) from=$&before_start to=$&window_start
meas tran toggle_amps avg i(Vddbias) from=$&window_start to=$&toggle_stop
meas tran supply_static avg i(Vddbias) from=$&static_start to=$&static_time
.endc
