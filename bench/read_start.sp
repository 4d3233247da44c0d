* Read bench start, VREF generator and DQ amplifiers at their operating point

* This file is the body of the runs that start the read bench. In front of it you need the
* corner's models, .temp, .param vdd and rspread, the leaf cells, .param lines for wscale,
* vref_b0 to vref_b5, other_pad and transient, and from the second run on the .ic lines of
* read_start.ic. python -m bulrush.read writes that front file as read_start_run.sp, finds the
* operating point with transient=0 and then runs the transient alone with transient=1 until vref
* holds its operating point through the first 2 ns, and read_run.sp includes the same .ic lines.

* The .ic lines reach every named node, but not the devices' internal nodes, which start at zero
* under uic. In the first nanosecond these draw about 6 mV of charge from vref's decoupling at ss,
* which then returns on the 23 ns time constant. So read_start.ic raises vref above its operating
* point by the loss that the transient below shows, and the run is repeated until that is met.

* supplies, named as in the read bench
vq_vref vddq_vref 0 {vdd}
vd_amp_dq vdd_amp_dq 0 {vdd}
vd_other_amp vdd_other_amp 0 {vdd}

* register outputs for the VREF code
vvref0 vref0_src 0 {vref_b0*vdd}
vvref1 vref1_src 0 {vref_b1*vdd}
vvref2 vref2_src 0 {vref_b2*vdd}
vvref3 vref3_src 0 {vref_b3*vdd}
vvref4 vref4_src 0 {vref_b4*vdd}
vvref5 vref5_src 0 {vref_b5*vdd}
rvref0 vref0_src vref0 100
rvref1 vref1_src vref1 100
rvref2 vref2_src vref2 100
rvref3 vref3_src vref3 100
rvref4 vref4_src vref4 100
rvref5 vref5_src vref5 100

* VREF generator
xvref vref0 vref1 vref2 vref3 vref4 vref5 vref vddq_vref 0 bq_vref

* DQ amplifier at balance
* Its input is tied to vref, the pad's mean level under PRBS, so that the charge on its inn gate
* starts at its mean under data.
xamp_dq vref vref amp_dq_p amp_dq_n vdd_amp_dq 0 bq_rx_amp

* other seven DQs' amplifiers, pads held as in the read bench
vother other_src 0 {other_pad}
rother other_src other_dq {25/7}
xamp_other other_dq vref other_p other_n vdd_other_amp 0 bq_rx_amp m=7

.option method=gear reltol=2e-3 klu abstol=1e-10
.csparam transient={transient}

* Run the operating point or the transient, never both
.control
if transient > 0
  tran 1p 2n 0 1.5p uic
  meas tran vref_settled find v(vref) at=2n
else
  op
  print all
end
.endc
