* Strobe receiver delay

* This file is the body of the bench. In front of it you need the corner's models and .temp,
* .param vdd, the fixture cells dram_dqs_rx and bq_slicer, and .param lines for wscale, swing and
* edge. python -m bulrush.fixture writes that front file as dqs_rx_delay.sp in its run folder,
* which you can rerun there with ngspice -b dqs_rx_delay.sp.

.param common={0.75*vdd} ui=78.125p

* supply
Vvdd vdd 0 {vdd}

* strobe pair through 25 ohm into the pin capacitance
* The 25 ohm stands for the channel's 50 ohm in parallel with the DRAM termination.
Vstrobe_t source_t 0 pulse({common-swing/2} {common+swing/2} 100p {edge} {edge} {ui-edge} {2*ui})
Vstrobe_c source_c 0 pulse({common+swing/2} {common-swing/2} 100p {edge} {edge} {ui-edge} {2*ui})
Rstrobe_t source_t dqs_t 25
Rstrobe_c source_c dqs_c 25
Cpin_t dqs_t 0 250f
Cpin_c dqs_c 0 250f

* receiver under test
Xreceiver dqs_t dqs_c ck ckb vdd 0 dram_dqs_rx

* one slicer on each clock as load
Vref vref 0 {common}
Vdata data 0 {common+20m}
Xload_rise data vref ck q_rise qb_rise vdd 0 bq_slicer
Xload_fall data vref ckb q_fall qb_fall vdd 0 bq_slicer

* differential probe for the crossing
Bprobe strobe_diff 0 v=v(dqs_t)-v(dqs_c)

.option maxstep=0.5p
.tran 0.5p 900p

* measure rising and falling strobe edges
.meas tran delay_rise trig v(strobe_diff) val=0 rise=3 targ v(ck) val={vdd/2} rise=3
.meas tran delay_fall trig v(strobe_diff) val=0 fall=3 targ v(ck) val={vdd/2} fall=3
.meas tran delay_rise_b trig v(strobe_diff) val=0 fall=3 targ v(ckb) val={vdd/2} rise=3
.meas tran delay_average param={(delay_rise+delay_fall)/2}
.meas tran ck_mean avg v(ck) from={100p+4*ui} to={100p+10*ui}
.meas tran ck_duty param={ck_mean/vdd}
.meas tran end_check find v(vdd) at=900p
