* Untrimmed op-amp offset of one seed

* The wrapper includes the corner header and a seed's cells, and sets wscale.

* supplies and reference current
Vvdd vdd 0 {vdd}
Iref ibias 0 10u

* inputs
* inp sits on VDDQ/2 through the divider's 5 kohm and inn is swept about it through the replica's mid impedance.
Vhalf half 0 {vdd/2}
Rhalf half inp 5k
Vdiff inn_src half 0
Rmid inn_src inn 200

* run mode at trim code 0, each control through a source resistor
Rcal cal 0 100
Rtrim0 trim0 0 100
Rtrim1 trim1 0 100
Rtrim2 trim2 0 100
Rtrim3 trim3 0 100
Rtrim4 trim4 0 100
Rtrim5 trim5 0 100

* op-amp under test
Xopamp inp inn trim0 trim1 trim2 trim3 trim4 trim5 cal ibias out sense vdd 0 bq_opamp
Cout out 0 15f $ pass gate behind the regulator's gate switch

.control
* Define every vector before the first analysis, because ngspice drops those made after one.
let half_vdd = @vvdd[dc] / 2
let out_low = 0
let out_high = 0
let coarse = 1
let crossing = 1
let start = 0
let stop = 0

* coarse sweep over the whole range, then 3 mV about its crossing
dc vdiff -150m 150m 2m
let out_low = vecmin(v(out))
let out_high = vecmax(v(out))
if out_low < half_vdd & out_high > half_vdd
  meas dc coarse when v(out)=$&half_vdd cross=1
end
if coarse < 0.5
  let start = coarse - 3m
  let stop = coarse + 3m
  dc vdiff $&start $&stop 0.05m
  let out_low = vecmin(v(out))
  let out_high = vecmax(v(out))
  if out_low < half_vdd & out_high > half_vdd
    meas dc crossing when v(out)=$&half_vdd cross=1
  end
end
if crossing > 0.5
  echo "error: no output crossing within 150 mV"
  quit 1
end
echo "opamp_offset $&crossing"
echo "mismatch_opamp: done"
.endc
