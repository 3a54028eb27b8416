* cb_varactor, band-select capacitance seen from the gates in both band states

* the varactor gates sit at mid-supply behind 1 Gohm, which stands in for Rg, the band pin holds
* the wells at 0 for the low band and at vdd for the high band, and the sides are driven in
* antiphase, as the tank drives them
vmid mid 0 {vdd / 2}
vlowp lowp 0 dc {vdd} ac 1
vlown lown 0 dc {vdd} ac 1 180
vlowband lowband 0 0
rlowp lowcbp mid 1g
rlown lowcbn mid 1g
xlow lowp lown lowcbp lowcbn lowband 0 cb_varactor
vhighp highp 0 dc {vdd} ac 1
vhighn highn 0 dc {vdd} ac 1 180
vhighband highband 0 {vdd}
rhighp highcbp mid 1g
rhighn highcbn mid 1g
xhigh highp highn highcbp highcbn highband 0 cb_varactor

* one kit finger in each band state
vflow flow 0 dc {vdd / 2} ac 1
xflow flow lowband 0 sky130_fd_pr__cap_var_lvt w=10 l=0.5
vfhigh fhigh 0 dc {vdd / 2} ac 1
xfhigh fhigh highband 0 sky130_fd_pr__cap_var_lvt w=10 l=0.5

* each figure is printed for gp and then for gn under one name, so one row judges both
.control
* capacitance at the 10 MHz of the device table
ac lin 1 10meg 10meg
let w = 2 * pi * 10e6
let yflow = -i(vflow)
let yfhigh = -i(vfhigh)
let ylow = -i(vlowp)
let yhigh = -i(vhighp)
let low_ff = 1e15 * imag(ylow) / w
let high_ff = 1e15 * imag(yhigh) / w
let ratio = low_ff / high_ff
let low_fingers = imag(ylow) / imag(yflow)
let high_fingers = imag(yhigh) / imag(yfhigh)
print low_ff high_ff ratio low_fingers high_fingers
let ylow = i(vlown)
let yhigh = i(vhighn)
let low_ff = 1e15 * imag(ylow) / w
let high_ff = 1e15 * imag(yhigh) / w
let ratio = low_ff / high_ff
let low_fingers = imag(ylow) / imag(yflow)
let high_fingers = imag(yhigh) / imag(yfhigh)
print low_ff high_ff ratio low_fingers high_fingers

* q at 2 GHz in both band states, and over that of the kit finger
ac lin 1 2g 2g
let yflow = -i(vflow)
let yfhigh = -i(vfhigh)
let qflow = imag(yflow) / real(yflow)
let qfhigh = imag(yfhigh) / real(yfhigh)
let ylow = -i(vlowp)
let yhigh = -i(vhighp)
let qlow = imag(ylow) / real(ylow)
let qhigh = imag(yhigh) / real(yhigh)
let qlow_rel = qlow / qflow
let qhigh_rel = qhigh / qfhigh
print qlow qhigh qlow_rel qhigh_rel
let ylow = i(vlown)
let yhigh = i(vhighn)
let qlow = imag(ylow) / real(ylow)
let qhigh = imag(yhigh) / real(yhigh)
let qlow_rel = qlow / qflow
let qhigh_rel = qhigh / qfhigh
print qlow qhigh qlow_rel qhigh_rel
.endc
