* res_bias_mid, resistance between the heads

* a leg of the dividers that hold cbp and cbn, both heads at mid-supply as the divider's tap is in the macro
* 10 mV across the heads keeps the kit's voltage terms below 0.01 %
va a 0 {vdd / 2}
vb b 0 {vdd / 2 - 0.01}
vsub sub 0 0
xdut a b sub res_bias_mid

* ngspice drops the temperature coefficients of the kit's body resistor, whose value is an expression, so the
* deck applies them: tc1 and tc2 of the model resbody in sky130_fd_pr__res_xhigh_po, about 25 C
.param tcbody = {-1.47e-3 - 5e-7 * sw_sky130_fd_pr__res_xhigh_po_rs}
bbody factor 0 v = {1 + tcbody * (temper - 25) + 2.7e-6 * (temper - 25) * (temper - 25)}

.control
op
let mid_flat_kohm = 0.01 / i(vb) / 1000
let mid_kohm = mid_flat_kohm * v(factor)
print mid_kohm mid_flat_kohm
.endc
