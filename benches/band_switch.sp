* band_switch, each side with the switch on and off, and the gate threshold

* outputs in antiphase about their level in the macro
vp outp 0 dc 1.0 ac 1
vn outn 0 dc 1.0 ac 1 180
vband band 0 0
vsupply vdd 0 {vdd}
xdut outp outn band vdd 0 band_switch

.csparam supply={vdd}
.csparam half={vdd/2}

.control
* switch on, each side as a capacitance in series with a resistance at 1.8 GHz
ac lin 1 1.8g 1.8g
let w = 2 * pi * 1.8e9
let zp = v(outp) / -i(vp)
let zn = v(outn) / -i(vn)
let c_on_ff = -1e15 / (w * imag(zp))
let q_on = -imag(zp) / real(zp)
let rs_on_ohm = real(zp)
print c_on_ff q_on rs_on_ohm
let c_on_ff = -1e15 / (w * imag(zn))
let q_on = -imag(zn) / real(zn)
let rs_on_ohm = real(zn)
print c_on_ff q_on rs_on_ohm

* switch off, each side as a capacitance at the output at 2.6 GHz
alter vband dc = $&supply
ac lin 1 2.6g 2.6g
let w = 2 * pi * 2.6e9
let c_off_ff = 1e15 * imag(-i(vp) / v(outp)) / w
print c_off_ff
let c_off_ff = 1e15 * imag(-i(vn) / v(outn)) / w
print c_off_ff

* band voltage at which the switch gate crosses half the supply
dc vband 0 $&supply 1m
meas dc threshold_v find v(band) when v(xdut.gate)=$&half
.endc
