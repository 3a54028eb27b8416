* vco core at transistor level with the tank band switch and an ideal tail, kicked differentially
* run.inc beside the deck holds the models, the corner, the element values, the capacitor arrays and the run, pair_nr.spice
* the pair at the sizing's width, and venro.analysis.transient writes both

.include run.inc
.include pair_nr.spice

* supplies and control pins
vdd vdd 0 {vdd}
vmid mid 0 {vmid}
vtune tune 0 {vtune}
vband band 0 pwl(0 {band_from} {tchange - 0.5n} {band_from} {tchange + 0.5n} {band_to})

* pair, drains and deep n-well at vdd
xpair vdd gp gn outp outn vdd pair_nr

* l1 halves to the centre tap
l1p outp l1ps {l1}
rl1ps l1ps ct {rl1s}
rl1pp outp ct {rl1p}
l1n outn l1ns {l1}
rl1ns l1ns ct {rl1s}
rl1np outn ct {rl1p}

* tail, 50 % point of the ramp at t0
* it sinks nothing once ct reaches ground, as the dac's mirror would not, so that the step cannot pull
* the outputs below ground
vtailon tailon 0 pulse(0 1 {t0 - 0.5n} 1n 1n 1 2)
btail ct 0 i = {itail} * v(tailon) * (1 - exp(-uramp(v(ct)) / {vknee}))

* series branches l2-c2
l2p outp l2ps {l2}
rl2ps l2ps l2pm {rl2s}
rl2pp outp l2pm {rl2p}
xc2p l2pm 0 c2_side
l2n outn l2ns {l2}
rl2ns l2ns l2nm {rl2s}
rl2np outn l2nm {rl2p}
xc2n l2nm 0 c2_side

* c1 and fine-tune varactors
xc1p outp 0 c1_side
xc1n outn 0 c1_side
xcvp outp tune 0 cv_side
xcvn outn tune 0 cv_side

* band switch, on in the low band
xcbandp outp termp cband_side
xcbandn outn termn cband_side
xswitch termp bandgate termn 0 sky130_fd_pr__nfet_01v8 w={wswitch} l=0.15 nf={nfswitch}
+ ad={adswitch} pd={pdswitch} as={asswitch} ps={psswitch}
rreturnp termp band {rreturn}
rreturnn termn band {rreturn}

* band inverter driving the switch gate
xinvn bandgate band 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xinvp bandgate band vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15

* lg halves, their centre biased from vdd through rg
lgp gp lgps {lg}
rlgps lgps gc {rlgs}
rlgpp gp gc {rlgp}
lgn gn lgns {lg}
rlgns lgns gc {rlgs}
rlgnp gn gc {rlgp}
rg gc vdd {rg}

* cn from each gate to its own source
xcnp gp outp cn_side
xcnn gn outn cn_side

* band-select capacitance behind its dc block
xcdcp gp cbp cdc_side
xcbp cbp band 0 cb_side
rcbp cbp mid {rbias}
xcdcn gn cbn cdc_side
xcbn cbn band 0 cb_side
rcbn cbn mid {rbias}

* extracted wiring of each side
cwvp outp 0 {cwv}
cwvn outn 0 {cwv}
cwtp outp 0 {cwt}
cwtn outn 0 {cwt}
cwgp gp 0 {cwg}
cwgn gn 0 {cwg}
cwmp cbp 0 {cwm}
cwmn cbn 0 {cwm}
cwnp gp outp {cwn}
cwnn gn outn {cwn}
cwsp termp 0 {cws}
cwsn termn 0 {cws}

* kick, charge into outp and out of outn
ikick outn outp pulse(0 {ikick} {tkick} 5p 5p 10p 1 2)

.csparam tstep={tstep}
.csparam tstop={tstop}

.control
set wr_singlescale
set wr_vecnames
tran $&tstep $&tstop 0 $&tstep
wrdata wave.txt v(outp,outn) v(outp) v(outn) v(ct) v(termp) v(termn) i(vdd)
.endc

.end
