* mirror_cc with one unit's current into the diode-connected reference and every output drain at 0.9 V

vdd vdd 0 {vdd}
iref vdd d0 153.7u
xdut d0 d1 d2 d3 d4 d5 d0 s sub mirror_cc
vs s 0 0
vsub sub 0 0

* outputs held where the tail node ct leaves them, 1.0 V less the drop of a steering switch
vd1 d1 0 0.9
vd2 d2 0 0.9
vd3 d3 0 0.9
vd4 d4 0 0.9
vd5 d5 0 0.9

.control
op

* group currents per unit, against the mean unit of the 31 output units
let unit = (-i(vd1) - i(vd2) - i(vd3) - i(vd4) - i(vd5)) / 31
let share1 = -i(vd1) / unit
let share2 = -i(vd2) / (2 * unit)
let share3 = -i(vd3) / (4 * unit)
let share4 = -i(vd4) / (8 * unit)
let share5 = -i(vd5) / (16 * unit)
let err1_pct = 100 * (share1 - 1)
let err2_pct = 100 * (share2 - 1)
let err3_pct = 100 * (share3 - 1)
let err4_pct = 100 * (share4 - 1)
let err5_pct = 100 * (share5 - 1)
compose errors values err1_pct err2_pct err3_pct err4_pct err5_pct

let lsb_share = share1
let ratio_err_pct = vecmax(abs(errors))
let gain = unit / 153.7u
let vgs_v = v(d0)
print lsb_share ratio_err_pct err1_pct err2_pct err3_pct err4_pct err5_pct gain vgs_v

* the MSB group's current with its drain at 0.3 V, where ct at 0.4 V leaves it behind a 0.1 V switch drop
dc vd5 0.3 0.9 0.6
let droop_pct = 100 * (1 - i(vd5)[0] / i(vd5)[1])
print droop_pct
.endc
