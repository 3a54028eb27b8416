* vco_dualband band change at vtune 0.9 V and code 31, oscillating and settled in one band when the band pin changes

.include inductor.spice

* start is the band before the change, 0 low and 1 high. kick is about the settled differential amplitude of that
* band at vtune 0.9 V, from the osc bench at tt, and cnode is the node capacitance that it charges, from
* venro.analysis.transient.elements() at tt for the chosen sizing
.param start=0 kick=0.6 cnode=2.713p
.param t0=5n change=300n

* supplies and pins, code 31 from the start. The run that ends in the high band then holds vtune at 0 V and at
* 1.8 V for 150 ns each, and the other run stops before the first of those steps.
vdd vdd 0 {vdd}
iref vdd iref 153.7u
vvtune vtune 0 pwl(0 0.9 650n 0.9 651n 0 800n 0 801n 1.8)
vband band 0 pwl(0 {start * vdd} {change - 0.5n} {start * vdd} {change + 0.5n} {(1 - start) * vdd})

xdut vdd 0 outp outn ct l2p l2n gp gn vtune band vdd vdd vdd vdd vdd iref vdd vco_dualband

* inductors
xl1p outp ct inductor l=4.138n
xl1n outn ct inductor l=4.138n
xl2p outp l2p inductor l=14.83n
xl2n outn l2n inductor l=14.83n
xlgp gp gc inductor l=15.13n
xlgn gn gc inductor l=15.13n

* kick at t0, a differential step of kick volts, the two outputs in series
vkick kickshape 0 pulse(0 1 {t0} 5p 5p 10p 1 2)
bkick outn outp i = {kick * cnode / 2 / 15p} * v(kickshape)

.save v(outp) v(outn) i(vdd) v(xdut.xswitch.ta) v(xdut.xswitch.gate) v(xdut.xswitch.tb)

.control
set wr_singlescale
set wr_vecnames

tran 10p 950n 0 10p
wrdata switch_to_high.txt v(outp,outn) i(vdd) v(xdut.xswitch.ta) v(xdut.xswitch.gate) v(xdut.xswitch.tb)
destroy all

alterparam start=1
alterparam kick=1.1
alterparam cnode=0.607p
reset
tran 10p 650n 0 10p
wrdata switch_to_low.txt v(outp,outn) i(vdd) v(xdut.xswitch.ta) v(xdut.xswitch.gate) v(xdut.xswitch.tb)
destroy all
.endc

.end
