SST driver bench, impedance code and de-emphasis at typical
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rspread=1 wscale=1
.param n=30 w=0

* VPD at which one slice pull-down equals its pull-up at VDDQ/2, typical
.param vpd_typ=0.480
.include ../spice/bq_slice.sp
.include ../spice/bq_predrv.sp
.option maxstep=1p

* bench buffer, two inverters
.subckt bench_buffer a y vdd vss
Nfirst_p mid a vdd vdd pmos_lvt l=20n nfin=4
Nfirst_n mid a vss vss nmos_lvt l=20n nfin=4
Nsecond_p y mid vdd vdd pmos_lvt l=20n nfin=16
Nsecond_n y mid vss vss nmos_lvt l=20n nfin=16
.ends

* one driver, three predriver and slice groups
.subckt bench_driver dm dp pad vdd vddq vpd vss params: n=30 w=0
Xpre_main dm dp vss vdd pug_main pdg_main vdd vpd vss bq_predrv m={n-w}
Xpre_post dm dp vdd vdd pug_post pdg_post vdd vpd vss bq_predrv m={w}
Xpre_off dm dp vss vss pug_off pdg_off vdd vpd vss bq_predrv m={48-n}
Xslice_main pug_main pdg_main pad vddq vss bq_slice m={n-w}
Xslice_post pug_post pdg_post pad vddq vss bq_slice m={w}
Xslice_off pug_off pdg_off pad vddq vss bq_slice m={48-n}
.ends

* supplies
Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vdd}
Vvpd vpd 0 {vpd_typ}
Vvpd_dc vpd_dc 0 {vpd_typ}

* DC copies with the pad held at VDDQ/2
Xdc_up vdd vdd pad_up vdd vddq vpd_dc 0 bench_driver n={n} w=0
Vpad_up pad_up 0 {vdd/2}
Xdc_down 0 0 pad_down vdd vddq vpd_dc 0 bench_driver n={n} w=0
Vpad_down pad_down 0 {vdd/2}

* PRBS7 (x^7 + x^6 + 1, seed all ones) after four zeros, 12 ps edges, first bit at 100 ps
Vmain_src main_src 0 pwl(
+ 0.000p 0 406.500p 0 418.500p {vdd} 953.375p {vdd} 965.375p 0 1422.125p 0
+ 1434.125p {vdd} 1500.250p {vdd} 1512.250p 0 1890.875p 0 1902.875p {vdd} 2047.125p {vdd}
+ 2059.125p 0 2359.625p 0 2371.625p {vdd} 2437.750p {vdd} 2449.750p 0 2515.875p 0
+ 2527.875p {vdd} 2594.000p {vdd} 2606.000p 0 2828.375p 0 2840.375p {vdd} 3140.875p {vdd}
+ 3152.875p 0 3297.125p 0 3309.125p {vdd} 3375.250p {vdd} 3387.250p 0 3609.625p 0
+ 3621.625p {vdd} 3687.750p {vdd} 3699.750p 0 3765.875p 0 3777.875p {vdd} 3922.125p {vdd}
+ 3934.125p 0 4078.375p 0 4090.375p {vdd} 4312.750p {vdd} 4324.750p 0 4390.875p 0
+ 4402.875p {vdd} 4469.000p {vdd} 4481.000p 0 4547.125p 0 4559.125p {vdd} 4625.250p {vdd}
+ 4637.250p 0 4781.500p 0 4793.500p {vdd} 5172.125p {vdd} 5184.125p 0 5250.250p 0
+ 5262.250p {vdd} 5328.375p {vdd} 5340.375p 0 5640.875p 0 5652.875p {vdd} 5875.250p {vdd}
+ 5887.250p 0 6109.625p 0 6121.625p {vdd} 6187.750p {vdd} 6199.750p 0 6344.000p 0
+ 6356.000p {vdd} 6422.125p {vdd} 6434.125p 0 6578.375p 0 6590.375p {vdd} 6734.625p {vdd}
+ 6746.625p 0 6812.750p 0 6824.750p {vdd} 6969.000p {vdd} 6981.000p 0 7047.125p 0
+ 7059.125p {vdd} 7125.250p {vdd} 7137.250p 0 7203.375p 0 7215.375p {vdd} 7359.625p {vdd}
+ 7371.625p 0 7437.750p 0 7449.750p {vdd} 7750.250p {vdd} 7762.250p 0 7828.375p 0
+ 7840.375p {vdd} 7984.625p {vdd} 7996.625p 0 8219.000p 0 8231.000p {vdd} 8375.250p {vdd}
+ 8387.250p 0 8453.375p 0 8465.375p {vdd} 8531.500p {vdd} 8543.500p 0 8687.750p 0
+ 8699.750p {vdd} 8765.875p {vdd} 8777.875p 0 8844.000p 0 8856.000p {vdd} 9078.375p {vdd}
+ 9090.375p 0 9156.500p 0 9168.500p {vdd} 9390.875p {vdd} 9402.875p 0 9547.125p 0
+ 9559.125p {vdd} 9703.375p {vdd} 9715.375p 0 9859.625p 0 9871.625p {vdd} 9937.750p {vdd}
+ 9949.750p 0 10015.875p 0 10027.875p {vdd} 10094.000p {vdd} 10106.000p 0 10172.125p 0
+ 10184.125p {vdd} 10250.250p {vdd} 10262.250p 0
+ )
Rmain_src main_src main_in 100
Xmain_buffer main_in dm vdd 0 bench_buffer

* post stream, the same bits one UI later
Vpost_src post_src 0 pwl(
+ 0.000p 0 484.625p 0 496.625p {vdd} 1031.500p {vdd} 1043.500p 0 1500.250p 0
+ 1512.250p {vdd} 1578.375p {vdd} 1590.375p 0 1969.000p 0 1981.000p {vdd} 2125.250p {vdd}
+ 2137.250p 0 2437.750p 0 2449.750p {vdd} 2515.875p {vdd} 2527.875p 0 2594.000p 0
+ 2606.000p {vdd} 2672.125p {vdd} 2684.125p 0 2906.500p 0 2918.500p {vdd} 3219.000p {vdd}
+ 3231.000p 0 3375.250p 0 3387.250p {vdd} 3453.375p {vdd} 3465.375p 0 3687.750p 0
+ 3699.750p {vdd} 3765.875p {vdd} 3777.875p 0 3844.000p 0 3856.000p {vdd} 4000.250p {vdd}
+ 4012.250p 0 4156.500p 0 4168.500p {vdd} 4390.875p {vdd} 4402.875p 0 4469.000p 0
+ 4481.000p {vdd} 4547.125p {vdd} 4559.125p 0 4625.250p 0 4637.250p {vdd} 4703.375p {vdd}
+ 4715.375p 0 4859.625p 0 4871.625p {vdd} 5250.250p {vdd} 5262.250p 0 5328.375p 0
+ 5340.375p {vdd} 5406.500p {vdd} 5418.500p 0 5719.000p 0 5731.000p {vdd} 5953.375p {vdd}
+ 5965.375p 0 6187.750p 0 6199.750p {vdd} 6265.875p {vdd} 6277.875p 0 6422.125p 0
+ 6434.125p {vdd} 6500.250p {vdd} 6512.250p 0 6656.500p 0 6668.500p {vdd} 6812.750p {vdd}
+ 6824.750p 0 6890.875p 0 6902.875p {vdd} 7047.125p {vdd} 7059.125p 0 7125.250p 0
+ 7137.250p {vdd} 7203.375p {vdd} 7215.375p 0 7281.500p 0 7293.500p {vdd} 7437.750p {vdd}
+ 7449.750p 0 7515.875p 0 7527.875p {vdd} 7828.375p {vdd} 7840.375p 0 7906.500p 0
+ 7918.500p {vdd} 8062.750p {vdd} 8074.750p 0 8297.125p 0 8309.125p {vdd} 8453.375p {vdd}
+ 8465.375p 0 8531.500p 0 8543.500p {vdd} 8609.625p {vdd} 8621.625p 0 8765.875p 0
+ 8777.875p {vdd} 8844.000p {vdd} 8856.000p 0 8922.125p 0 8934.125p {vdd} 9156.500p {vdd}
+ 9168.500p 0 9234.625p 0 9246.625p {vdd} 9469.000p {vdd} 9481.000p 0 9625.250p 0
+ 9637.250p {vdd} 9781.500p {vdd} 9793.500p 0 9937.750p 0 9949.750p {vdd} 10015.875p {vdd}
+ 10027.875p 0 10094.000p 0 10106.000p {vdd} 10172.125p {vdd} 10184.125p 0 10250.250p 0
+ 10262.250p {vdd} 10328.375p {vdd} 10340.375p 0
+ )
Rpost_src post_src post_in 100
Xpost_buffer post_in dp vdd 0 bench_buffer

* driver into pad and termination
Xdriver dm dp pad vdd vddq vpd 0 bench_driver n={n} w={w}
Cpad pad 0 200f
Rterm pad vddq 50
Cpin pad 0 250f

.control
let ui = 78.125e-12
let t_first = 100e-12
let t_stop = 10.4e-9
let t_start = t_first + 4*ui
let failures = 0
let best_n = 0
let best_error = 1e9
let code = 20
let weight = 0
let delay = 0
let deemph_zero = 0

* sweep the code at DC
echo "driver DC at VDDQ/2, VPD = 0.480 V"
echo "n   r_pu_ohm   r_pd_ohm"
while code <= 40
  alterparam n = $&code
  reset
  op
  let r_up = -1
  let r_down = -1
  let r_up = (vdd/2) / abs(i(vpad_up))
  let r_down = (vdd/2) / abs(i(vpad_down))
  if r_up < 0 | r_down < 0
    echo "error: no operating point at n = $&code"
    let failures = failures + 1
  end
  echo "$&code   $&r_up   $&r_down"
  if abs(r_up - 50) < best_error
    let best_error = abs(r_up - 50)
    let best_n = code
  end
  let code = code + 1
end
echo "code nearest 50 ohm: n = $&best_n"

* run the pattern at each post weight
alterparam n = $&best_n
while weight <= 8
  echo "transient at n = $&best_n, w = $&weight"
  alterparam w = $&weight
  reset
  tran 0.5p $&t_stop

  * check the end time
  let t_end = time[length(time) - 1]
  if t_end < t_stop - 1e-12
    echo "error: transient stopped at $&t_end s"
    let failures = failures + 1
  end

  * measure edges and VPD charge without post weight
  if weight = 0
    let t_cross = -1
    meas tran t_cross when v(pad)=0.525 rise=1
    let delay = t_cross - (t_first + 4*ui)
    let t_high = t_first + 10.5*ui + delay
    let t_low = t_first + 16.5*ui + delay
    meas tran v_high find v(pad) at=$&t_high
    meas tran v_low find v(pad) at=$&t_low
    let v20 = v_low + 0.2*(v_high - v_low)
    let v80 = v_low + 0.8*(v_high - v_low)
    let rise20 = -1
    let rise80 = -1
    let fall20 = -1
    let fall80 = -1
    meas tran rise20 when v(pad)=$&v20 rise=1
    meas tran rise80 when v(pad)=$&v80 rise=1
    meas tran fall80 when v(pad)=$&v80 fall=1
    meas tran fall20 when v(pad)=$&v20 fall=1
    if t_cross < 0 | rise20 < 0 | rise80 < 0 | fall20 < 0 | fall80 < 0
      echo "error: pad edge not found"
      let failures = failures + 1
    end
    let t_rise = rise80 - rise20
    let t_fall = fall20 - fall80
    echo "pad levels $&v_low V to $&v_high V, delay from source $&delay s"
    echo "pad rise 20-80 $&t_rise s, fall 80-20 $&t_fall s"

    * gate edges of the main group
    let pug_fall80 = -1
    let pug_fall20 = -1
    let pdg_rise20 = -1
    let pdg_rise80 = -1
    meas tran pug_fall80 when v(xdriver.pug_main)=0.56 fall=1
    meas tran pug_fall20 when v(xdriver.pug_main)=0.14 fall=1
    meas tran pdg_rise20 when v(xdriver.pdg_main)=0.096 rise=1
    meas tran pdg_rise80 when v(xdriver.pdg_main)=0.384 rise=1
    let t_pug = pug_fall20 - pug_fall80
    let t_pdg = pdg_rise80 - pdg_rise20
    echo "pug fall 80-20 $&t_pug s, pdg rise 20-80 $&t_pdg s"

    * VPD charge over the 127 pattern bits, which hold 32 falling data edges
    meas tran q_vpd integ i(vvpd) from=$&t_start to=$&t_stop
    let i_vpd = -q_vpd / (127*ui)
    let q_edge = -q_vpd / 32
    echo "VPD current $&i_vpd A, charge per pull-down gate rising edge $&q_edge C"
  end

  * sample late in the first bit after each edge and in the last bit of each run
  * Sample at 0.75 UI after the crossing, because the pad RC (450 fF, 25 ohm) has not settled at mid-bit.
  let t_trans_high = t_first + 4.75*ui + delay
  let t_steady_high = t_first + 10.75*ui + delay
  let t_trans_low = t_first + 11.75*ui + delay
  let t_steady_low = t_first + 16.75*ui + delay
  meas tran v_trans_high find v(pad) at=$&t_trans_high
  meas tran v_steady_high find v(pad) at=$&t_steady_high
  meas tran v_trans_low find v(pad) at=$&t_trans_low
  meas tran v_steady_low find v(pad) at=$&t_steady_low
  let deemph = 20*log10((v_trans_high - v_trans_low)/(v_steady_high - v_steady_low))
  if weight = 0
    let deemph_zero = deemph
  end
  let deemph_relative = deemph - deemph_zero
  let expected = 20*log10(best_n/(best_n - 2*weight))
  echo "w = $&weight   transition $&v_trans_low V to $&v_trans_high V   steady $&v_steady_low V to $&v_steady_high V"
  echo "w = $&weight   de-emphasis $&deemph dB, $&deemph_relative dB over w = 0, expected $&expected dB"
  if weight = 8
    meas tran q_vpd_post integ i(vvpd) from=$&t_start to=$&t_stop
    let i_vpd_post = -q_vpd_post / (127*ui)
    echo "VPD current at w = 8: $&i_vpd_post A"
  end
  let weight = weight + 2
end

* fail on any error above
if failures > 0
  echo "driver_tb: $&failures checks failed"
  quit 1
end
echo "driver_tb: done"
.endc
.end
