* vco_dualband fine tuning at code 31, each band kicked near its settled state and vtune stepped from 0 to 1.8 V

.include inductor.spice

* kick is about the settled differential amplitude at vtune 0, from the osc bench at tt, and cnode is the node
* capacitance that it charges, from venro.analysis.transient.elements() at tt for the chosen sizing
.param band=0 kick=0.5 cnode=3.708p
.param t0=5n

* supplies and pins, code 31 from the start
vdd vdd 0 {vdd}
iref vdd iref 153.7u
vband band 0 {band * vdd}

* vtune steps of 0.2 V, the first after 300 ns and each later one 120 ns after the one before
vvtune vtune 0 pwl(0 0 300n 0 301n 0.2 420n 0.2 421n 0.4 540n 0.4 541n 0.6 660n 0.6 661n 0.8 780n 0.8 781n 1.0
+ 900n 1.0 901n 1.2 1020n 1.2 1021n 1.4 1140n 1.4 1141n 1.6 1260n 1.6 1261n 1.8)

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

.save v(outp) v(outn) i(vdd)

.control
set wr_singlescale
set wr_vecnames

tran 10p 1380n 0 10p
wrdata tune_low.txt v(outp,outn) i(vdd)
destroy all

alterparam band=1
alterparam kick=0.95
alterparam cnode=1.602p
reset
tran 10p 1380n 0 10p
wrdata tune_high.txt v(outp,outn) i(vdd)
destroy all
.endc

.end
