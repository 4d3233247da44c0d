* Input offsets of the eight DQ amplifiers of one seed

* The wrapper includes the corner header, a seed's cells and its eight drawn amplifiers
* (bq_rx_amp_dq0 to bq_rx_amp_dq7), and sets wscale.

.param common={0.75*vdd}
.csparam common={common}

* supplies
Vvdd vdd 0 {vdd}

* pads, each through the terminated pin's 50 ohm
Vpad pad 0 {common}
Rpad0 pad pad0 50
Rpad1 pad pad1 50
Rpad2 pad pad2 50
Rpad3 pad pad3 50
Rpad4 pad pad4 50
Rpad5 pad pad5 50
Rpad6 pad pad6 50
Rpad7 pad pad7 50

* shared VREF
Vvref vref_src 0 {common}
Rvref vref_src vref 100 $ stands in for the VREF generator's decoupled output

* slicer clocks held low
* In precharge the slicers load the amplifiers with their input pairs and draw no decision current.
Vclk clk_src 0 0
Rclk clk_src clk 100

* amplifiers and their slicers
Xamp0 pad0 vref outp0 outn0 vdd 0 bq_rx_amp_dq0
Xslicer_rise0 outp0 outn0 clk q_rise0 qb_rise0 vdd 0 bq_slicer
Xslicer_fall0 outp0 outn0 clk q_fall0 qb_fall0 vdd 0 bq_slicer

Xamp1 pad1 vref outp1 outn1 vdd 0 bq_rx_amp_dq1
Xslicer_rise1 outp1 outn1 clk q_rise1 qb_rise1 vdd 0 bq_slicer
Xslicer_fall1 outp1 outn1 clk q_fall1 qb_fall1 vdd 0 bq_slicer

Xamp2 pad2 vref outp2 outn2 vdd 0 bq_rx_amp_dq2
Xslicer_rise2 outp2 outn2 clk q_rise2 qb_rise2 vdd 0 bq_slicer
Xslicer_fall2 outp2 outn2 clk q_fall2 qb_fall2 vdd 0 bq_slicer

Xamp3 pad3 vref outp3 outn3 vdd 0 bq_rx_amp_dq3
Xslicer_rise3 outp3 outn3 clk q_rise3 qb_rise3 vdd 0 bq_slicer
Xslicer_fall3 outp3 outn3 clk q_fall3 qb_fall3 vdd 0 bq_slicer

Xamp4 pad4 vref outp4 outn4 vdd 0 bq_rx_amp_dq4
Xslicer_rise4 outp4 outn4 clk q_rise4 qb_rise4 vdd 0 bq_slicer
Xslicer_fall4 outp4 outn4 clk q_fall4 qb_fall4 vdd 0 bq_slicer

Xamp5 pad5 vref outp5 outn5 vdd 0 bq_rx_amp_dq5
Xslicer_rise5 outp5 outn5 clk q_rise5 qb_rise5 vdd 0 bq_slicer
Xslicer_fall5 outp5 outn5 clk q_fall5 qb_fall5 vdd 0 bq_slicer

Xamp6 pad6 vref outp6 outn6 vdd 0 bq_rx_amp_dq6
Xslicer_rise6 outp6 outn6 clk q_rise6 qb_rise6 vdd 0 bq_slicer
Xslicer_fall6 outp6 outn6 clk q_fall6 qb_fall6 vdd 0 bq_slicer

Xamp7 pad7 vref outp7 outn7 vdd 0 bq_rx_amp_dq7
Xslicer_rise7 outp7 outn7 clk q_rise7 qb_rise7 vdd 0 bq_slicer
Xslicer_fall7 outp7 outn7 clk q_fall7 qb_fall7 vdd 0 bq_slicer

.control
* Define every vector before the first analysis, because ngspice drops those made after one.
let balance0 = 1
let balance1 = 1
let balance2 = 1
let balance3 = 1
let balance4 = 1
let balance5 = 1
let balance6 = 1
let balance7 = 1
let offset_mv = 0
let failures = 0

* sweep the pads 20 mV either side of VREF
let low = common - 0.02
let high = common + 0.02
dc vpad $&low $&high 0.1m

* find where each amplifier's outputs balance
let input0 = v(pad0) - v(vref)
let output0 = v(outp0) - v(outn0)
meas dc balance0 find input0 when output0=0

let input1 = v(pad1) - v(vref)
let output1 = v(outp1) - v(outn1)
meas dc balance1 find input1 when output1=0

let input2 = v(pad2) - v(vref)
let output2 = v(outp2) - v(outn2)
meas dc balance2 find input2 when output2=0

let input3 = v(pad3) - v(vref)
let output3 = v(outp3) - v(outn3)
meas dc balance3 find input3 when output3=0

let input4 = v(pad4) - v(vref)
let output4 = v(outp4) - v(outn4)
meas dc balance4 find input4 when output4=0

let input5 = v(pad5) - v(vref)
let output5 = v(outp5) - v(outn5)
meas dc balance5 find input5 when output5=0

let input6 = v(pad6) - v(vref)
let output6 = v(outp6) - v(outn6)
meas dc balance6 find input6 when output6=0

let input7 = v(pad7) - v(vref)
let output7 = v(outp7) - v(outn7)
meas dc balance7 find input7 when output7=0

* print each offset, or fail when a measure found no balance
if abs(balance0) < 0.0199
  let offset_mv = balance0 * 1e3
  echo "rx_amp_offset 0 $&offset_mv"
else
  echo "error: amplifier 0 does not balance within 20 mV"
  let failures = failures + 1
end

if abs(balance1) < 0.0199
  let offset_mv = balance1 * 1e3
  echo "rx_amp_offset 1 $&offset_mv"
else
  echo "error: amplifier 1 does not balance within 20 mV"
  let failures = failures + 1
end

if abs(balance2) < 0.0199
  let offset_mv = balance2 * 1e3
  echo "rx_amp_offset 2 $&offset_mv"
else
  echo "error: amplifier 2 does not balance within 20 mV"
  let failures = failures + 1
end

if abs(balance3) < 0.0199
  let offset_mv = balance3 * 1e3
  echo "rx_amp_offset 3 $&offset_mv"
else
  echo "error: amplifier 3 does not balance within 20 mV"
  let failures = failures + 1
end

if abs(balance4) < 0.0199
  let offset_mv = balance4 * 1e3
  echo "rx_amp_offset 4 $&offset_mv"
else
  echo "error: amplifier 4 does not balance within 20 mV"
  let failures = failures + 1
end

if abs(balance5) < 0.0199
  let offset_mv = balance5 * 1e3
  echo "rx_amp_offset 5 $&offset_mv"
else
  echo "error: amplifier 5 does not balance within 20 mV"
  let failures = failures + 1
end

if abs(balance6) < 0.0199
  let offset_mv = balance6 * 1e3
  echo "rx_amp_offset 6 $&offset_mv"
else
  echo "error: amplifier 6 does not balance within 20 mV"
  let failures = failures + 1
end

if abs(balance7) < 0.0199
  let offset_mv = balance7 * 1e3
  echo "rx_amp_offset 7 $&offset_mv"
else
  echo "error: amplifier 7 does not balance within 20 mV"
  let failures = failures + 1
end

if failures > 0
  quit 1
end
echo "mismatch_rx_amp: done"
.endc
