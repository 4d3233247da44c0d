* Trim search on the bias in cal

* The wrapper includes the corner header, a seed's cells, the bias parent, and sets wscale.

.param trim_b0=0 trim_b1=0 trim_b2=0 trim_b3=0 trim_b4=0 trim_b5=0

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
Vcal cal_src 0 {vdd}
Rcal cal_src cal 100

* shared bias in cal
Xbias vddq trim0 trim1 trim2 trim3 trim4 trim5 cal ibias vpd mid sense vdd 0 bq_bias

.control
* Define every vector before the first analysis, because ngspice drops those made after one.
let half_vdd = @vvdd[dc] / 2
let sense_high = 0
let sign = 0
let magnitude = 0
let trial_bit = 16
let further = 0
let out_of_range = 0
let step = 0
let rest = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let b4 = 0
let code = 0

* sign at code 0
op
let sense_high = v(sense) gt half_vdd
let sign = 1 - sense_high
let magnitude = 16
echo "trim_step $&step 0 $&sense_high"

* magnitude from the top bit, as the logic runs it
while trial_bit >= 1
  let step = step + 1
  let b4 = magnitude ge 16
  let rest = magnitude - 16*b4
  let b3 = rest ge 8
  let rest = rest - 8*b3
  let b2 = rest ge 4
  let rest = rest - 4*b2
  let b1 = rest ge 2
  let b0 = rest - 2*b1
  alterparam trim_b0 = $&b0
  alterparam trim_b1 = $&b1
  alterparam trim_b2 = $&b2
  alterparam trim_b3 = $&b3
  alterparam trim_b4 = $&b4
  alterparam trim_b5 = $&sign
  reset
  op
  let sense_high = v(sense) gt half_vdd
  let code = magnitude * (1 - 2*sign)
  echo "trim_step $&step $&code $&sense_high"

  * A negative code goes further while sense is low
  let further = abs(sense_high - sign)
  if trial_bit = 1 & magnitude = 31 & further = 1
    let out_of_range = 1
  end
  if further = 0
    let magnitude = magnitude - trial_bit
  end
  let trial_bit = floor(trial_bit / 2)
  let magnitude = magnitude + trial_bit
end

let code = magnitude * (1 - 2*sign)
echo "trim_range $&out_of_range"
echo "trim_code $&code"
echo "mismatch_trim: done"
.endc
