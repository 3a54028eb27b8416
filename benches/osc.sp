* vco_dualband start-up from the code step with a kT/C kick, each band at vtune 0, 0.9 and 1.8 V

.include inductor.spice

* one side's tank capacitance ctank and the node capacitance cnode that the kick charges, per band and vtune,
* are those of venro.analysis.transient.elements() at tt for the chosen sizing (venro/analysis/data/sizing.toml)
.param band=0 vtune=0 ctank=3.564p cnode=3.708p
.param t0=5n

* supplies and pins
vdd vdd 0 {vdd}
iref vdd iref 153.7u
vvtune vtune 0 {vtune}
vband band 0 {band * vdd}
vcode code 0 pulse(0 {vdd} {t0 - 0.5n} 1n 1n 1 2)

xdut vdd 0 outp outn ct l2p l2n gp gn vtune band code code code code code iref vdd vco_dualband

* inductors
xl1p outp ct inductor l=4.138n
xl1n outn ct inductor l=4.138n
xl2p outp l2p inductor l=14.83n
xl2n outn l2n inductor l=14.83n
xlgp gp gc inductor l=15.13n
xlgn gn gc inductor l=15.13n

* kick at t0, a differential step of sqrt(k T / ctank) at the run's temperature, the two outputs in series
vkick kickshape 0 pulse(0 1 {t0} 5p 5p 10p 1 2)
bkick outn outp i = sqrt(1.380649e-23 * (temper + 273.15) / {ctank}) * {cnode} / 2 / 15p * v(kickshape)

* the band switch's terminals are saved for their lowest value after the code step in the high band
.save v(outp) v(outn) i(vdd) v(xdut.xswitch.ta) v(xdut.xswitch.tb)

.control
set wr_singlescale
set wr_vecnames

tran 10p 1005n 0 10p
wrdata osc_low_0.0.txt v(outp,outn) i(vdd)
destroy all

alterparam vtune=0.9
alterparam ctank=2.569p
alterparam cnode=2.713p
reset
tran 10p 1005n 0 10p
wrdata osc_low_0.9.txt v(outp,outn) i(vdd)
destroy all

alterparam vtune=1.8
alterparam ctank=2.496p
alterparam cnode=2.639p
reset
tran 10p 1005n 0 10p
wrdata osc_low_1.8.txt v(outp,outn) i(vdd)
destroy all

alterparam band=1
alterparam vtune=0
alterparam ctank=1.526p
alterparam cnode=1.602p
reset
tran 10p 1005n 0 10p
wrdata osc_high_0.0.txt v(outp,outn) i(vdd)
meas tran switch_low_v min v(xdut.xswitch.ta)
meas tran switch_low_v min v(xdut.xswitch.tb)
destroy all

alterparam vtune=0.9
alterparam ctank=0.530p
alterparam cnode=0.607p
reset
tran 10p 1005n 0 10p
wrdata osc_high_0.9.txt v(outp,outn) i(vdd)
meas tran switch_low_v min v(xdut.xswitch.ta)
meas tran switch_low_v min v(xdut.xswitch.tb)
destroy all

alterparam vtune=1.8
alterparam ctank=0.457p
alterparam cnode=0.533p
reset
tran 10p 1005n 0 10p
wrdata osc_high_1.8.txt v(outp,outn) i(vdd)
meas tran switch_low_v min v(xdut.xswitch.ta)
meas tran switch_low_v min v(xdut.xswitch.tb)
destroy all
.endc

.end
