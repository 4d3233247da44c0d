* Receiver amplifier input offset

* The wrapper includes the corner header and the cells, one of whose transistors may carry a
* threshold shift, and sets wscale. python -m bulrush.rx_amp writes one wrapper a shifted device,
* rx_amp_offset_NAME.sp in its run folder, and one with no shift.

.param common={0.75*vdd}
.csparam common={common}

* supplies, pad and VREF
Vvdd vdd 0 {vdd}
Vpad pad 0 {common}
Vref ref 0 {common}

* amplifier with its wire load; the slicers' gates carry no DC current
Xamp pad ref outp outn vdd 0 bq_rx_amp
Cwire_p outp 0 {1f*wscale}
Cwire_n outn 0 {1f*wscale}

.control
* find the pad voltage that balances the outputs
let low = common - 0.02
let high = common + 0.02
dc vpad $&low $&high 0.1m
let input = v(pad) - v(ref)
let output = v(outp) - v(outn)
meas dc balance find input when output=0
let offset_mv = balance * 1e3
echo "offset_mv = $&offset_mv"
quit 0
.endc
