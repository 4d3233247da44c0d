* Slicer and DRAM end decisions at tt
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7
.param wscale=1
.param vr={0.75*vdd} period=156.25p ui=78.125p tdelay=22.6p

.include ../spice/dram/dram_dqs_rx.sp
.include ../spice/bq_slicer.sp
.include ../spice/dram/dram_end.sp

* supplies and clock source
Vvdd vdd 0 {vdd}
Vclock clock_source 0 pulse(0 {vdd} 100p 12p 12p {period/2-12p} {period})

* bench clock buffer
.subckt bench_clock source clk vdd vss
Rsource source drive 100
Nfirst_p mid drive vdd vdd pmos_lvt l=20n nfin=4
Nfirst_n mid drive vss vss nmos_lvt l=20n nfin=4
Nsecond_p clk mid vdd vdd pmos_lvt l=20n nfin=8
Nsecond_n clk mid vss vss nmos_lvt l=20n nfin=8
.ends bench_clock

* decision sweep, 1 to 20 mV of either sign
Xclock_a clock_source clk_a vdd 0 bench_clock
Vin_a source_in_a 0 pwl(0 {vr+1m} 168.125p {vr+1m} 188.125p {vr-1m} 324.375p {vr-1m} 344.375p {vr-2m}
+ 480.625p {vr-2m} 500.625p {vr+2m} 636.875p {vr+2m} 656.875p {vr+5m} 793.125p {vr+5m} 813.125p {vr-5m}
+ 949.375p {vr-5m} 969.375p {vr-20m} 1105.625p {vr-20m} 1125.625p {vr+20m} 1261.875p {vr+20m} 1281.875p {vr+1m}
+ 1418.125p {vr+1m} 1438.125p {vr-1m})
Rin_a source_in_a in_a 25
Vref_a source_ref_a 0 {vr}
Rref_a source_ref_a ref_a 25
Xslicer_a in_a ref_a clk_a q_a qb_a vdd 0 bq_slicer

* resolution, alternating inputs of +-dv
.subckt bench_resolution clock_source vdd vss params: dv=1m
Xclock clock_source clk vdd vss bench_clock
Vin source_in vss pulse({vr-dv} {vr+dv} 21.875p 10p 10p {period-10p} {2*period})
Rin source_in in 25
Vref source_ref vss {vr}
Rref source_ref ref 25
Xslicer in ref clk q qb vdd vss bq_slicer
Bkick kick vss v=v(in)-v(source_in)
.ends bench_resolution
Xres1 clock_source vdd 0 bench_resolution dv=1m
Xres2 clock_source vdd 0 bench_resolution dv=300u
Xres3 clock_source vdd 0 bench_resolution dv=100u
Xres4 clock_source vdd 0 bench_resolution dv=30u
Xres5 clock_source vdd 0 bench_resolution dv=10u
Xres6 clock_source vdd 0 bench_resolution dv=3u
Xres7 clock_source vdd 0 bench_resolution dv=1u
Xres8 clock_source vdd 0 bench_resolution dv=300n

* DRAM end on 1010 then 1100, strobe centred on each bit
Vdq source_dq 0 pwl(0 0 187.5p 0 212.5p {vdd} 265.625p {vdd} 290.625p 0 343.75p 0 368.75p {vdd}
+ 421.875p {vdd} 446.875p 0 500p 0 525p {vdd} 578.125p {vdd} 603.125p 0 656.25p 0 681.25p {vdd}
+ 734.375p {vdd} 759.375p 0 812.5p 0 837.5p {vdd} 890.625p {vdd} 915.625p 0 968.75p 0 993.75p {vdd}
+ 1046.875p {vdd} 1071.875p 0 1125p 0 1150p {vdd} 1281.25p {vdd} 1306.25p 0 1437.5p 0 1462.5p {vdd}
+ 1593.75p {vdd} 1618.75p 0)
Vdqs_t source_dqs_t 0 pulse(0 {vdd} 226.5625p 25p 25p 53.125p {period})
Vdqs_c source_dqs_c 0 pulse({vdd} 0 226.5625p 25p 25p 53.125p {period})
Rdq source_dq dq 50
Rdqs_t source_dqs_t dqs_t 50
Rdqs_c source_dqs_c dqs_c 50
Vvref vref 0 {vr}
Xend dq dqs_t dqs_c vref q_rise q_fall vdd vdd 0 dram_end tdelay={tdelay}

.option maxstep=0.5p
.tran 0.5p 1900p

.control
run
let fails = 0

* check the end time
let last = length(time) - 1
let end_time = time[last]
echo "run ended at $&end_time s"
if end_time < 1.899e-9
  echo "FAIL: transient ended early"
  quit 1
end
meas tran supply find v(vdd) at=1p
let half = supply / 2

* check each decision of the sweep
echo "decision sweep"
compose step_size values 1 1 2 2 5 5 20 20 1 1
compose step_sign values 1 0 0 1 1 0 0 1 1 0
let k = 0
let previous = -1
while k < 10
  let edge_index = k + 1
  let clock_edge = -1
  meas tran clock_edge when v(clk_a)=$&half rise=$&edge_index
  let sample = clock_edge + 146p
  let decision = -1
  meas tran decision find v(q_a) at=$&sample
* A failed measure leaves -1, and a low output can sit a little below 0 V at ff and -40 C
  if decision < -0.5
    echo "cycle $&k has no decision FAIL"
    let fails = fails + 1
  end
  let step = step_size[k]
  let expected = step_sign[k]
  if expected = 0
    let step = -step
  end
  let got = decision gt half
  if got = expected
    echo "cycle $&k input $&step mV decision $&got ok"
  else
    echo "cycle $&k input $&step mV decision $&got FAIL"
    let fails = fails + 1
  end
  if k > 0
    if expected <> previous
      let q_edge = -1
      meas tran q_edge when v(q_a)=$&half td=$&clock_edge cross=1
      if q_edge < 0
        echo "cycle $&k q did not switch FAIL"
        let fails = fails + 1
      else
        let delay_ps = (q_edge - clock_edge) * 1e12
        echo "cycle $&k clock to q $&delay_ps ps"
      end
    end
  end
  let previous = expected
  let k = k + 1
end

* time each alternating input
echo "resolution"
compose dv_list values 1e-3 3e-4 1e-4 3e-5 1e-5 3e-6 1e-6 3e-7
let smallest = 0
let index = 0
foreach s 1 2 3 4 5 6 7 8
  let dv = dv_list[index]
  let edge_five = -1
  let edge_six = -1
  let fall_five = -1
  let rise_six = -1
  meas tran edge_five when v(xres{$s}.clk)=$&half rise=6
  meas tran edge_six when v(xres{$s}.clk)=$&half rise=7
  meas tran fall_five when v(xres{$s}.q)=$&half td=$&edge_five fall=1
  meas tran rise_six when v(xres{$s}.q)=$&half td=$&edge_six rise=1
  if edge_five < 0 | edge_six < 0 | fall_five < 0 | rise_six < 0
    echo "input $&dv V not resolved in the cycle"
  else
    let resolve_ps = ((fall_five - edge_five) + (rise_six - edge_six)) * 0.5e12
    let worst_ps = (fall_five - edge_five) * 1e12
    if (rise_six - edge_six) > (fall_five - edge_five)
      let worst_ps = (rise_six - edge_six) * 1e12
    end
    echo "input $&dv V clock to q $&resolve_ps ps mean, $&worst_ps ps worst edge"
    if worst_ps < 40
      let smallest = dv
    end
  end
  let index = index + 1
end
echo "smallest input resolved within 40 ps: $&smallest V"
if smallest = 0
  echo "FAIL: no input resolved within 40 ps"
  let fails = fails + 1
end

* measure kickback at 1 mV
meas tran kick_high max v(xres1.kick) from=400p to=1900p
meas tran kick_low min v(xres1.kick) from=400p to=1900p
let kick_high_mv = kick_high * 1e3
let kick_low_mv = kick_low * 1e3
echo "kickback on in through 25 ohm: $&kick_low_mv to $&kick_high_mv mV"

* check the DRAM end captures
echo "DRAM end captures"
compose pattern values 1 0 1 0 1 0 1 0 1 0 1 0 1 1 0 0 1 1 0 0
let k = 4
while k < 20
  let centre = 200p + (k + 0.5) * 78.125p
  let sample = centre + 120p
  let expected = pattern[k]
  let captured = -1
  let parity = k - 2 * floor(k / 2)
  if parity = 0
    meas tran captured find v(q_rise) at=$&sample
    set output = q_rise
  else
    meas tran captured find v(q_fall) at=$&sample
    set output = q_fall
  end
  let got = captured gt half
  if captured < -0.5
    echo "bit $&k has no capture FAIL"
    let fails = fails + 1
  end
  if got = expected
    echo "bit $&k sent $&expected captured $&got on $output ok"
  else
    echo "bit $&k sent $&expected captured $&got on $output FAIL"
    let fails = fails + 1
  end
  let k = k + 1
end

if fails > 0
  echo "FAIL: $&fails checks failed"
  quit 1
end
echo "PASS: every check passed"
quit 0
.endc
.end
