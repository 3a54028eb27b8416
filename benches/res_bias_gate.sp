* res_bias_gate, resistance between the heads

* the gate bias Rg, both heads near vdd as vb and the gates are in the macro
* 10 mV across the heads keeps the kit's voltage terms below 0.01 %
va a 0 {vdd}
vb b 0 {vdd - 0.01}
vsub sub 0 0
xdut a b sub res_bias_gate

* ngspice drops the temperature coefficients of the kit's body resistor, whose value is an expression, so the
* deck applies them: tc1 and tc2 of the model resbody in sky130_fd_pr__res_xhigh_po, about 25 C
.param tcbody = {-1.47e-3 - 5e-7 * sw_sky130_fd_pr__res_xhigh_po_rs}
bbody factor 0 v = {1 + tcbody * (temper - 25) + 2.7e-6 * (temper - 25) * (temper - 25)}

.control
op
let gate_flat_kohm = 0.01 / i(vb) / 1000
let gate_kohm = gate_flat_kohm * v(factor)
print gate_kohm gate_flat_kohm
.endc
