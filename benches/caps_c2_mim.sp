* c2_mim, capacitance between the plates

* the current that returns through the bottom plate leaves out each plate's capacitance to the substrate
vtop top 0 dc 0 ac 1
vbot bot 0 0
xdut top bot c2_mim

.control
ac lin 1 10meg 10meg
let c2_ff = 1e15 * imag(i(vbot)) / (2 * pi * 10e6)
print c2_ff
.endc
