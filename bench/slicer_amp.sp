* Slicers behind the receiver amplifier

* The wrapper includes the corner header and the cells and sets wscale. python -m bulrush.slicer
* writes it as slicer_amp_run.sp in its run folder, where you can rerun it with ngspice -b.

* The pad moves 1 mV either side of VREF at the amplifier's input each period, at the read eye's
* common mode, so the DQ's two slicers see the amplifier's gain times 1 mV and its output common
* mode. Each slicer decides once a period, the rising one on ck and the falling one on ckb.
.param common={0.75*vdd}
.param dv=1m
.param period=156.25p
.param first=100p
.param tstop={first+6*period}
.csparam tstop={tstop}

* supplies
Vvdd vdd 0 {vdd}

* pad and VREF, as in the amplifier bench
Vpad pad_source 0 pulse({common-dv} {common+dv} {first+period/4} 10p 10p {period-10p} {2*period})
Rpad pad_source pad 25
Vref ref_source 0 {common}
Rref ref_source ref 100
Cref ref 0 100f

* amplifier and its load
Xamp pad ref outp outn vdd 0 bq_rx_amp
Cwire_p outp 0 {1f*wscale}
Cwire_n outn 0 {1f*wscale}
Xslicer_rise outp outn ck q_rise qb_rise vdd 0 bq_slicer
Xslicer_fall outp outn ckb q_fall qb_fall vdd 0 bq_slicer

* slicer clocks, each low at time zero so that both slicers start in precharge
.subckt bench_clock source clk vdd vss
Rsource source drive 100
Nfirst_p mid drive vdd vdd pmos_lvt l=20n nfin=4
Nfirst_n mid drive vss vss nmos_lvt l=20n nfin=4
Nsecond_p clk mid vdd vdd pmos_lvt l=20n nfin=8
Nsecond_n clk mid vss vss nmos_lvt l=20n nfin=8
.ends bench_clock
Vclock_rise rise_source 0 pulse(0 {vdd} {first+period/2} 12p 12p {period/2-12p} {period})
Vclock_fall fall_source 0 pulse(0 {vdd} {first} 12p 12p {period/2-12p} {period})
Xclock_rise rise_source ck vdd 0 bench_clock
Xclock_fall fall_source ckb vdd 0 bench_clock

.option maxstep=0.5p
.tran 0.5p {tstop}

.control
run

* check the end time
let last = length(time) - 1
let end_time = time[last]
echo "transient_end_s = $&end_time"
meas tran supply find v(vdd) at=1p
let half = supply / 2

* time the fourth and fifth decisions of each slicer
* The input changes a quarter period after ckb rises, so the rising slicer sees it fall at its
* fourth edge and the falling slicer at its fifth.
let edge_low = -1
let edge_high = -1
let fall_time = -1
let rise_time = -1
meas tran edge_low when v(ck)=$&half rise=4
meas tran edge_high when v(ck)=$&half rise=5
meas tran fall_time when v(q_rise)=$&half td=$&edge_low fall=1
meas tran rise_time when v(q_rise)=$&half td=$&edge_high rise=1
if edge_low < 0 | edge_high < 0 | fall_time < 0 | rise_time < 0
  echo "slicer rise not resolved"
else
  let fall_ps = (fall_time - edge_low) * 1e12
  let rise_ps = (rise_time - edge_high) * 1e12
  echo "slicer rise clock to q fall $&fall_ps ps rise $&rise_ps ps"
end
let edge_low = -1
let edge_high = -1
let fall_time = -1
let rise_time = -1
meas tran edge_low when v(ckb)=$&half rise=5
meas tran edge_high when v(ckb)=$&half rise=4
meas tran fall_time when v(q_fall)=$&half td=$&edge_low fall=1
meas tran rise_time when v(q_fall)=$&half td=$&edge_high rise=1
if edge_low < 0 | edge_high < 0 | fall_time < 0 | rise_time < 0
  echo "slicer fall not resolved"
else
  let fall_ps = (fall_time - edge_low) * 1e12
  let rise_ps = (rise_time - edge_high) * 1e12
  echo "slicer fall clock to q fall $&fall_ps ps rise $&rise_ps ps"
end
quit 0
.endc
