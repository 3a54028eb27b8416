* res_bias_band, resistance between a and b

* a return of the band switch, both ends near vdd as the band pin and the off switch's terminals are in the macro
* 10 mV across the cell keeps the kit's voltage terms below 0.01 %
va a 0 {vdd}
vb b 0 {vdd - 0.01}
vsub sub 0 0
xdut a b sub t res_bias_band

* ngspice drops the temperature coefficients of the kit's xhigh_po body, whose value is an expression, so the deck
* applies them to the part from t to b alone: tc1 and tc2 of the model resbody in sky130_fd_pr__res_xhigh_po,
* about 25 C. The high_po trim from a to t is a plain resistor, which ngspice moves with temperature itself.
.param tcbody = {-1.47e-3 - 5e-7 * sw_sky130_fd_pr__res_xhigh_po_rs}
bbody factor 0 v = {1 + tcbody * (temper - 25) + 2.7e-6 * (temper - 25) * (temper - 25)}

.control
op
let band_flat_kohm = 0.01 / i(vb) / 1000
let band_trim_kohm = (v(a) - v(t)) / i(vb) / 1000
let band_body_kohm = (v(t) - v(b)) / i(vb) / 1000 * v(factor)
let band_kohm = band_body_kohm + band_trim_kohm
print band_kohm band_flat_kohm band_body_kohm band_trim_kohm
.endc
