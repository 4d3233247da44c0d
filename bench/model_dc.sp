* Model DC tables of the driver

* The wrapper includes the corner header, the cells and the bias parent, sets wscale and the
* trim bits trim_b0 to trim_b5 (0 or 1), and sets the driver codes on the sources Vcode_first,
* Vcode_last and Vcode_step. A step of 0 skips the driver.

.param code=30

* supplies and reference current
Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vdd}
Vvdd_bias vdd_bias 0 {vdd}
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

* shared bias, which sets VPD for both drivers below
Xbias vddq trim0 trim1 trim2 trim3 trim4 trim5 cal ibias vpd mid sense vdd_bias 0 bq_bias

* ZQ leg slice, pull-up on and pull-down off, with the ZQ pin swept
Rzq_pug zq_pug 0 100
Rzq_pdg zq_pdg 0 100
Xzq_slice zq_pug zq_pdg zq vddq 0 bq_slice
Vzq zq 0 0

* static controls of the drivers
Rhigh_dm high vdd 100
Rlow_dm low 0 100
Rsel sel 0 100
Ren en vdd 100

* driver sending a one, pad held at VDDQ/2
Xup_main high high sel en pug_up pdg_up vdd vpd 0 bq_predrv m={code}
Xup_off high high sel 0 pug_up_off pdg_up_off vdd vpd 0 bq_predrv m={48-code}
Xup_slice pug_up pdg_up pad_up vddq 0 bq_slice m={code}
Xup_slice_off pug_up_off pdg_up_off pad_up vddq 0 bq_slice m={48-code}
Vpad_up pad_up 0 {vdd/2}

* driver sending a zero, pad held at VDDQ/2
Xdown_main low low sel en pug_down pdg_down vdd vpd 0 bq_predrv m={code}
Xdown_off low low sel 0 pug_down_off pdg_down_off vdd vpd 0 bq_predrv m={48-code}
Xdown_slice pug_down pdg_down pad_down vddq 0 bq_slice m={code}
Xdown_slice_off pug_down_off pdg_down_off pad_down vddq 0 bq_slice m={48-code}
Vpad_down pad_down 0 {vdd/2}

* ZQ pin from 0 V to VDDQ in 280 steps
.dc Vzq 0 {vdd} {vdd/280}

.control
* Define every vector before the first analysis, because ngspice drops those made after one.
let failures = 0
let code_now = @vcode_first[dc]
let code_end = @vcode_last[dc]
let code_step = @vcode_step[dc]
let r_up = 0
let r_down = 0
let vpd_now = 0

* slice current against the ZQ pin
run
wrdata model_slice.dat i(vzq)

* both drivers against code
* Each code is a new operating point of the whole bias after a reset, which is slow, so only a few are run.
if code_step <= 0
  let code_now = code_end + 1
end
while code_now <= code_end
  alterparam code = $&code_now
  reset
  let r_up = -1
  let r_down = -1
  op
  let r_up = v(pad_up) / i(vpad_up)
  let r_down = -v(pad_down) / i(vpad_down)
  let vpd_now = v(vpd)
  if r_up <= 0 | r_down <= 0
    echo "error: no operating point at code $&code_now"
    let failures = failures + 1
  end
  echo "driver $&code_now $&r_up $&r_down $&vpd_now"
  let code_now = code_now + code_step
end

if failures > 0
  echo "model_dc: $&failures codes failed"
  quit 1
end
echo "model_dc: done"
.endc
