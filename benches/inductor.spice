* lumped model of the inductors L1, L2 and Lg, which the macro does not draw
* Rs = 0.668e9 * L in series with L, and Rp = L / 3.62e-12 across the whole, give Q = 10.0 at 1.8 GHz and
* at 2.6 GHz and at most 10.2 between them
* element  per side  Rs         Rp
* L1       4.138 nH  2.764 Ohm  1.143 kOhm
* L2       14.83 nH  9.906 Ohm  4.097 kOhm
* Lg       15.13 nH  10.11 Ohm  4.180 kOhm

.subckt inductor a b l=1n
lcoil a coil {l}
rseries coil b {0.668e9 * l}
rshunt a b {l / 3.62e-12}
.ends inductor
