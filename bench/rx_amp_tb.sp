* Receiver amplifier gain, bandwidth, common mode and delay

* The wrapper includes the corner header and the cells and sets wscale. python -m bulrush.rx_amp
* writes it as rx_amp_run.sp in its run folder, where you can rerun it with ngspice -b.

.param common={0.75*vdd}
.param low_common=0.45
.param step=100m
.param edge=30p
.param period=156.25p
.param first=300p
.param tstop={first+4*period}
.csparam common={common}
.csparam low_common={low_common}
.csparam vdd={vdd}
.csparam tstop={tstop}

* supplies
Vvdd vdd 0 {vdd}

* pad and VREF
* The pad is driven through the 25 ohm of its own termination against the channel, VREF through
* 100 ohm and 100 fF as in the slicer noise bench. The read-like step swings the pad 100 mV either
* side of VREF with 30 ps edges.
Vpad pad_source 0 dc {common} ac 1 pwl(0 {common+step} {first} {common+step} {first+edge} {common-step}
+ {first+period} {common-step} {first+period+edge} {common+step} {first+2*period} {common+step}
+ {first+2*period+edge} {common-step} {first+3*period} {common-step} {first+3*period+edge} {common+step})
Rpad pad_source pad 25
Vref ref_source 0 {common}
Rref ref_source ref 100
Cref ref 0 100f

* amplifier
Xamp pad ref outp outn vdd 0 bq_rx_amp

* load: the DQ's rising and falling slicers and 1 fF of wire a side
Cwire_p outp 0 {1f*wscale}
Cwire_n outn 0 {1f*wscale}
Xslicer_rise outp outn ck q_rise qb_rise vdd 0 bq_slicer
Xslicer_fall outp outn ckb q_fall qb_fall vdd 0 bq_slicer

* slicer clocks
* Each clock has its own source, low at time zero, so that both slicers sit in precharge through
* the DC and AC analyses. A latch that evaluates has no DC solution.
.subckt bench_clock source clk vdd vss
Rsource source drive 100
Nfirst_p mid drive vdd vdd pmos_lvt l=20n nfin=4
Nfirst_n mid drive vss vss nmos_lvt l=20n nfin=4
Nsecond_p clk mid vdd vdd pmos_lvt l=20n nfin=8
Nsecond_n clk mid vss vss nmos_lvt l=20n nfin=8
.ends bench_clock
Vclock_rise rise_source 0 pulse(0 {vdd} {first+period/4} 12p 12p {period/2-12p} {period})
Vclock_fall fall_source 0 pulse(0 {vdd} {first+3*period/4} 12p 12p {period/2-12p} {period})
Xclock_rise rise_source ck vdd 0 bench_clock
Xclock_fall fall_source ckb vdd 0 bench_clock

.option maxstep=1p

.control
set wr_vecnames

* operating point at the read eye's common mode
op
let out_common = (v(outp) + v(outn)) / 2
let supply_ua = -i(vvdd) * 1e6
echo "output_common_v = $&out_common"
echo "supply_ua = $&supply_ua"

* gain and balance at three common modes
foreach level $&low_common $&common $&vdd
  alter vref dc = $level
  let low = $level - 0.15
  let high = $level + 0.15
  dc vpad $&low $&high 0.5m
  let input = v(pad) - v(ref)
  let output = v(outp) - v(outn)
  meas dc out_above find output when input=1m
  meas dc out_below find output when input=-1m
  meas dc out_high find output when input=0.1
  meas dc out_low find output when input=-0.1
  meas dc balance find input when output=0
  let gain = (out_above - out_below) / 2m
  let swing_mv = (out_high - out_low) * 1e3
  let balance_mv = balance * 1e3
  echo "common $level V gain $&gain swing $&swing_mv mV balance $&balance_mv mV"
end
alter vref dc = $&common

* bandwidth and input capacitance, pad driven against a quiet VREF
ac dec 40 10meg 200g
let response = mag(v(outp) - v(outn))
let admittance = imag(i(vpad))
meas ac dc_gain find response at=10meg
let corner_level = dc_gain / sqrt(2)
meas ac bandwidth when response=$&corner_level fall=1
meas ac susceptance find admittance at=1g
let bandwidth_ghz = bandwidth / 1e9
let input_ff = abs(susceptance) / (2 * pi * 1e9) * 1e15
echo "bandwidth_ghz = $&bandwidth_ghz"
echo "input_capacitance_ff = $&input_ff"

* delay of the read-like steps, slicers clocked
tran 0.5p $&tstop
let last = length(time) - 1
let end_time = time[last]
echo "transient_end_s = $&end_time"
let input = v(pad) - v(ref)
let output = v(outp) - v(outn)
foreach edge 1 2
  meas tran in_fall when input=0 fall=$edge
  meas tran out_fall when output=0 fall=$edge
  meas tran in_rise when input=0 rise=$edge
  meas tran out_rise when output=0 rise=$edge
  let fall_ps = (out_fall - in_fall) * 1e12
  let rise_ps = (out_rise - in_rise) * 1e12
  echo "edge $edge delay fall $&fall_ps ps rise $&rise_ps ps"
end
quit 0
.endc
