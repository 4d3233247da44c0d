* De-emphasis levels of one driver at DC

* The wrapper includes the corner header, the cells and the bias parent, and sets wscale, the
* ZQ code (code), the trim bits trim_b0 to trim_b5 (0 or 1) and the last weight (weight_last).

* The pad goes straight into the DRAM termination. The channel's DC resistance (2.1 ohm on the
* 8 dB channel, 5.4 ohm on the 3 dB one) is left out, because a series resistance scales every
* swing of linear slices by the same factor, so the figure is the transmitter's own.

.param weight=0

* Put 1 Gohm from every node to ground. The predrivers' stack nodes that sit between two off
* devices are held only by leakage, and at ff and -40 C the operating point fails at some
* weights without a DC path there. The shunts move the levels by less than 10 uV.
.option rshunt=1e9

* one driver, three predriver and slice groups
.subckt deemph_driver dm dp main_sel post_sel en off pad vdd vddq vpd vss params: code=30 weight=0
Xpredrv_main dm dp main_sel en pug_main pdg_main vdd vpd vss bq_predrv m={code-weight}
Xpredrv_post dm dp post_sel en pug_post pdg_post vdd vpd vss bq_predrv m={weight}
Xpredrv_off dm dp off off pug_off pdg_off vdd vpd vss bq_predrv m={48-code}
Xslice_main pug_main pdg_main pad vddq vss bq_slice m={code-weight}
Xslice_post pug_post pdg_post pad vddq vss bq_slice m={weight}
Xslice_off pug_off pdg_off pad vddq vss bq_slice m={48-code}
.ends

* supplies and reference current
Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vdd}
Iref ibias 0 10u

* trim bits and cal, each through a source resistor
Vtrim0 trim0_src 0 {trim_b0*vdd}
Vtrim1 trim1_src 0 {trim_b1*vdd}
Vtrim2 trim2_src 0 {trim_b2*vdd}
Vtrim3 trim3_src 0 {trim_b3*vdd}
Vtrim4 trim4_src 0 {trim_b4*vdd}
Vtrim5 trim5_src 0 {trim_b5*vdd}
Rtrim0 trim0_src trim0 100
Rtrim1 trim1_src trim1 100
Rtrim2 trim2_src trim2 100
Rtrim3 trim3_src trim3 100
Rtrim4 trim4_src trim4 100
Rtrim5 trim5_src trim5 100
Rcal cal 0 100

* shared bias
Xbias vddq trim0 trim1 trim2 trim3 trim4 trim5 cal ibias vpd mid sense vdd 0 bq_bias

* static data and controls, each through a source resistor
Rhigh high vdd 100
Rlow low 0 100
Rmain_sel main_sel 0 100
Rpost_sel post_sel vdd 100
Ren en vdd 100
Roff off 0 100

* Hold one copy of the driver in each of the four bit pairs, so one operating point gives every
* level at a weight. The post tap carries the previous bit (dp), which its predrivers invert.

* one after a zero
Xfull_high high low main_sel post_sel en off pad_full_high vdd vddq vpd 0 deemph_driver code={code} weight={weight}
Rterm_full_high pad_full_high vddq 50

* one after a one
Xdeemph_high high high main_sel post_sel en off pad_deemph_high vdd vddq vpd 0 deemph_driver code={code} weight={weight}
Rterm_deemph_high pad_deemph_high vddq 50

* zero after a one
Xfull_low low high main_sel post_sel en off pad_full_low vdd vddq vpd 0 deemph_driver code={code} weight={weight}
Rterm_full_low pad_full_low vddq 50

* zero after a zero
Xdeemph_low low low main_sel post_sel en off pad_deemph_low vdd vddq vpd 0 deemph_driver code={code} weight={weight}
Rterm_deemph_low pad_deemph_low vddq 50

* last weight, read back in the loop
Vweight_last weight_last_value 0 {weight_last}

.control
* Define every vector before the first analysis, because ngspice drops those made after one.
let weight_now = 0
let weight_end = @vweight_last[dc]
let full_high = 0
let deemph_high = 0
let full_low = 0
let deemph_low = 0
let vpd_now = 0

* one operating point a weight
while weight_now <= weight_end
  alterparam weight = $&weight_now
  reset
  let vpd_now = -1
  op
  let full_high = v(pad_full_high)
  let deemph_high = v(pad_deemph_high)
  let full_low = v(pad_full_low)
  let deemph_low = v(pad_deemph_low)
  let vpd_now = v(vpd)
  if vpd_now <= 0
    echo "error: no operating point at weight $&weight_now"
    quit 1
  end
  echo "weight $&weight_now $&full_high $&deemph_high $&full_low $&deemph_low $&vpd_now"
  let weight_now = weight_now + 1
end

echo "deemph: done"
.endc
