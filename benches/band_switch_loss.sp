* band_switch off, mean power into each side at the design swing

* outputs in antiphase about their level in the macro, at the design swing
vp outp 0 dc 1.0 sin(1.0 0.9 2.6g)
vn outn 0 dc 1.0 sin(1.0 -0.9 2.6g)
vband band 0 {vdd}
vsupply vdd 0 {vdd}
xdut outp outn band vdd 0 band_switch

.control
* The run starts from the operating point, where the returns hold the terminals at the divider's tap, and the mean
* power of each side is taken in the last two spans of 26 cycles. The energy is integrated rather than
* averaged, since meas avg moves the ends of its span to time points, and 1 ps of the reactive power
* there is about 1 % of the loss.
tran 5p 100n 0 5p
let power_p = -v(outp) * i(vp)
let power_n = -v(outn) * i(vn)
meas tran energy_p_0 integ power_p from=80n to=90n
meas tran energy_p_1 integ power_p from=90n to=100n
meas tran energy_n_0 integ power_n from=80n to=90n
meas tran energy_n_1 integ power_n from=90n to=100n
let power_p_0 = energy_p_0 / 10e-9
let power_p_1 = energy_p_1 / 10e-9
let power_n_0 = energy_n_0 / 10e-9
let power_n_1 = energy_n_1 / 10e-9
print power_p_0 power_p_1 power_n_0 power_n_1
.endc
