* Op-amp input offset sensitivity to each device's threshold

* The wrapper includes the corner header and the cells, sets wscale, and names the op-amp's devices
* in the control variable opamp_devices (lower case, without the instance path). The offsets go to
* opamp_offset.txt in the working folder, because ngspice's notes on stderr can break lines in the log.

* supplies and reference current
Vvdd vdd 0 {vdd}
Iref ibias 0 10u

* inputs
* The output drives the inverting input, so the op-amp settles where out - inp is its input offset
* with out at about VDD/2, the level at which bench/model_opamp.sp reads the offset.
Vhalf half 0 {vdd/2}
Rhalf half inp 5k
Rfeedback out inn 200

* run mode and trim code 0, each through a source resistor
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
let sigma_fin = 26m
let fins = 0
let sigma = 0
let offset = 0

* offset with every device at its drawn threshold
op
let offset = v(out) - v(inp)
echo "offset_base $&offset" > opamp_offset.txt

* shift one device by its own sigma at a time
foreach device $opamp_devices
  let fins = @n.xopamp.{$device}[nfin]
  let sigma = sigma_fin / sqrt(fins)
  alter @n.xopamp.{$device}[delvtrand] = $&sigma
  op
  let offset = v(out) - v(inp)
  echo "offset_shift $device $&fins $&sigma $&offset" >> opamp_offset.txt
  alter @n.xopamp.{$device}[delvtrand] = 0
end
echo "opamp_offset: done"
.endc
