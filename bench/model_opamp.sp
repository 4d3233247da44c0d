* Model op-amp offset against trim code

* The wrapper includes the corner header and the cells, and sets wscale and the first and last
* trim codes of the run (code_first and code_last, within -31 to 31).

* supplies and reference current
Vvdd vdd 0 {vdd}
Iref ibias 0 10u

* Give every node 1 Tohm to ground, because the bias diode's node found no operating point at trim
* code 20 at ff models, -40 C and slow resistors without it.
.option rshunt=1e12

* inputs
* inp sits on VDDQ/2 through the divider's 5 kohm and inn is swept about it through the replica's mid impedance.
Vhalf half 0 {vdd/2}
Rhalf half inp 5k
Vdiff inn_src half 0
Rmid inn_src inn 200

* run mode and trim bits, each through a source resistor
Vcal cal_src 0 0
Rcal cal_src cal 100
Vtrim0 trim0_src 0 0
Vtrim1 trim1_src 0 0
Vtrim2 trim2_src 0 0
Vtrim3 trim3_src 0 0
Vtrim4 trim4_src 0 0
Vtrim5 trim5_src 0 0
Rtrim0 trim0_src trim0 100
Rtrim1 trim1_src trim1 100
Rtrim2 trim2_src trim2 100
Rtrim3 trim3_src trim3 100
Rtrim4 trim4_src trim4 100
Rtrim5 trim5_src trim5 100

* op-amp under test
Xopamp inp inn trim0 trim1 trim2 trim3 trim4 trim5 cal ibias out sense vdd 0 bq_opamp
Cout out 0 15f $ pass gate behind the regulator's gate switch

* trim codes of the run, read back in the loop
Vcode_first code_first_value 0 {code_first}
Vcode_last code_last_value 0 {code_last}

.control
* Define every vector before the first analysis, because ngspice drops those made after one.
let code = @vcode_first[dc]
let code_end = @vcode_last[dc]
let failures = 0
let magnitude = 0
let rest = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let b4 = 0
let b5 = 0
let out_low = 0
let out_high = 0
let coarse = 0
let start = 0
let stop = 0
let fine_low = 0
let fine_high = 0
let crossing = 0
let level = 0
let previous = 0
let before = 0
let known = 0
let supply = @vvdd[dc]
let half_vdd = supply / 2

* sweep each signed code
while code <= code_end
  let magnitude = abs(code)
  let b4 = magnitude ge 16
  let rest = magnitude - 16*b4
  let b3 = rest ge 8
  let rest = rest - 8*b3
  let b2 = rest ge 4
  let rest = rest - 4*b2
  let b1 = rest ge 2
  let b0 = rest - 2*b1
  let b5 = code lt 0
  let level = b0 * supply
  alter vtrim0 dc = $&level
  let level = b1 * supply
  alter vtrim1 dc = $&level
  let level = b2 * supply
  alter vtrim2 dc = $&level
  let level = b3 * supply
  alter vtrim3 dc = $&level
  let level = b4 * supply
  alter vtrim4 dc = $&level
  let level = b5 * supply
  alter vtrim5 dc = $&level

  * Sweep 3 mV about the crossing that the last two codes predict, and fall back to a coarse
  * sweep over the whole range when the crossing is not inside.
  let crossing = 1
  if known >= 2
    let start = 2*previous - before - 1.5m
    let stop = start + 3m
    dc vdiff $&start $&stop 0.1m
    let fine_low = vecmin(v(out))
    let fine_high = vecmax(v(out))
    if fine_low < half_vdd & fine_high > half_vdd
      meas dc crossing when v(out)=$&half_vdd cross=1
    end
  end

  * coarse sweep, then 3 mV about its crossing
  if crossing > 0.5
    dc vdiff -80m 80m 2m
    let out_low = vecmin(v(out))
    let out_high = vecmax(v(out))
    let coarse = 1
    meas dc coarse when v(out)=$&half_vdd cross=1
    let start = coarse - 1.5m
    let stop = coarse + 1.5m
    dc vdiff $&start $&stop 0.1m
    let fine_low = vecmin(v(out))
    let fine_high = vecmax(v(out))
    if out_low < half_vdd & out_high > half_vdd & coarse < 0.5 & fine_low < half_vdd & fine_high > half_vdd
      meas dc crossing when v(out)=$&half_vdd cross=1
    end
  end
  if crossing > 0.5
    echo "error: no output crossing at trim code $&code"
    let failures = failures + 1
  end
  let before = previous
  let previous = crossing
  let known = known + 1
  echo "trim_offset $&code $&crossing"
  let code = code + 1
end
if failures > 0
  echo "model_opamp: $&failures codes failed"
  quit 1
end
echo "model_opamp: done"
.endc
