* Pull-up and pull-down of one driver with a seed's bias

* The wrapper includes the corner header, a seed's cells, the seed's driver slice groups
* (bq_slice_main and bq_slice_off) and the bias parent. It sets wscale, the code and the trim
* bits found_b0 to found_b5 of the code that the trim search found.

* Both drivers below are the same driver, one sending a one and one sending a zero, so
* they instance the same slice groups and carry the same sample.

.param trimmed=0

* supplies and reference current
Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vdd}
Vvdd_bias vdd_bias 0 {vdd}
Iref ibias 0 10u

* trim bits at code 0, or at the code found, each through a source resistor
Vtrim0 trim0_src 0 {trimmed*found_b0*vdd}
Vtrim1 trim1_src 0 {trimmed*found_b1*vdd}
Vtrim2 trim2_src 0 {trimmed*found_b2*vdd}
Vtrim3 trim3_src 0 {trimmed*found_b3*vdd}
Vtrim4 trim4_src 0 {trimmed*found_b4*vdd}
Vtrim5 trim5_src 0 {trimmed*found_b5*vdd}
Rtrim0 trim0_src trim0 100
Rtrim1 trim1_src trim1 100
Rtrim2 trim2_src trim2 100
Rtrim3 trim3_src trim3 100
Rtrim4 trim4_src trim4 100
Rtrim5 trim5_src trim5 100
Rcal cal 0 100

* shared bias, which sets VPD for the driver below
Xbias vddq trim0 trim1 trim2 trim3 trim4 trim5 cal ibias vpd mid sense vdd_bias 0 bq_bias

* static controls of the driver
Rhigh_dm high vdd 100
Rlow_dm low 0 100
Rsel sel 0 100
Ren en vdd 100

* driver sending a one, pad held at VDDQ/2
Xup_main high high sel en pug_up pdg_up vdd vpd 0 bq_predrv m={code}
Xup_off high high sel 0 pug_up_off pdg_up_off vdd vpd 0 bq_predrv m={48-code}
Xup_slice pug_up pdg_up pad_up vddq 0 bq_slice_main m={code}
Xup_slice_off pug_up_off pdg_up_off pad_up vddq 0 bq_slice_off m={48-code}
Vpad_up pad_up 0 {vdd/2}

* driver sending a zero, pad held at VDDQ/2
Xdown_main low low sel en pug_down pdg_down vdd vpd 0 bq_predrv m={code}
Xdown_off low low sel 0 pug_down_off pdg_down_off vdd vpd 0 bq_predrv m={48-code}
Xdown_slice pug_down pdg_down pad_down vddq 0 bq_slice_main m={code}
Xdown_slice_off pug_down_off pdg_down_off pad_down vddq 0 bq_slice_off m={48-code}
Vpad_down pad_down 0 {vdd/2}

.control
* Define every vector before the first analysis, because ngspice drops those made after one.
let failures = 0
let r_up = 0
let r_down = 0
let vpd_now = 0

* untrimmed
op
let r_up = v(pad_up) / i(vpad_up)
let r_down = -v(pad_down) / i(vpad_down)
let vpd_now = v(vpd)
if r_up <= 0 | r_down <= 0
  echo "error: no operating point untrimmed"
  let failures = failures + 1
end
echo "driver untrimmed $&r_up $&r_down $&vpd_now"

* at the code found
alterparam trimmed = 1
reset
op
let r_up = v(pad_up) / i(vpad_up)
let r_down = -v(pad_down) / i(vpad_down)
let vpd_now = v(vpd)
if r_up <= 0 | r_down <= 0
  echo "error: no operating point trimmed"
  let failures = failures + 1
end
echo "driver trimmed $&r_up $&r_down $&vpd_now"

if failures > 0
  quit 1
end
echo "mismatch_driver: done"
.endc
