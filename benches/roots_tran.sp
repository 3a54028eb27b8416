* per-side circuit of the VCO as a linear network, kicked by a current pulse into out
* run.inc beside the deck sets the elements, the lossy inductor resistors and the run, and venro.analysis.roots writes it

.include run.inc

* tank and gds
l1 out l1s {l1}
rl1s l1s 0 {rl1s}
rl1p out 0 {rl1p}
c1 out 0 {c1}
l2 out l2s {l2}
rl2s l2s mid {rl2s}
rl2p out mid {rl2p}
c2 mid 0 {c2}
rds out 0 {rds}

* active network
gdevice 0 out gate out {gm}
cprime gate out {cprime}
lg gate lgs {lg}
rlgs lgs 0 {rlgs}
rlgp gate 0 {rlgp}
cbprime gate 0 {cbprime}

* kick
ikick 0 out pulse(0 1m 0 10p 10p 20p 1)

.csparam tstep={tstep}
.csparam tstop={tstop}

.control
set wr_vecnames=0
tran $&tstep $&tstop 0 $&tstep
wrdata out.txt v(out)
.endc

.end
