* varactor_array, both halves in the flat states

* the halves are driven in antiphase, as the macro drives its two sides, so a capacitance between
* them counts twice, as it does in the half circuit
vamax amax 0 dc {vdd} ac 1
vbmax bmax 0 dc {vdd} ac 1 180
xmax amax bmax 0 0 0 varactor_array
vamin amin 0 dc 0 ac 1
vbmin bmin 0 dc 0 ac 1 180
vwell well 0 {vdd}
xmin amin bmin well well 0 varactor_array

* one kit finger in each state
vfmax fmax 0 dc {vdd} ac 1
xfmax fmax 0 0 sky130_fd_pr__cap_var_lvt w=10 l=0.5
vfmin fmin 0 dc 0 ac 1
xfmin fmin well 0 sky130_fd_pr__cap_var_lvt w=10 l=0.5

* each figure is printed for half a and then for half b under one name, so one row judges both
.control
* capacitance at the 10 MHz of the device table
ac lin 1 10meg 10meg
let w = 2 * pi * 10e6
let yfmax = -i(vfmax)
let yfmin = -i(vfmin)
let ymax = -i(vamax)
let ymin = -i(vamin)
let cmax_ff = 1e15 * imag(ymax) / w
let cmin_ff = 1e15 * imag(ymin) / w
let ratio = cmax_ff / cmin_ff
let cmax_fingers = imag(ymax) / imag(yfmax)
let cmin_fingers = imag(ymin) / imag(yfmin)
print cmax_ff cmin_ff ratio cmax_fingers cmin_fingers
let ymax = i(vbmax)
let ymin = i(vbmin)
let cmax_ff = 1e15 * imag(ymax) / w
let cmin_ff = 1e15 * imag(ymin) / w
let ratio = cmax_ff / cmin_ff
let cmax_fingers = imag(ymax) / imag(yfmax)
let cmin_fingers = imag(ymin) / imag(yfmin)
print cmax_ff cmin_ff ratio cmax_fingers cmin_fingers

* q at 2 GHz, and over that of the kit finger
ac lin 1 2g 2g
let yfmax = -i(vfmax)
let yfmin = -i(vfmin)
let qfmax = imag(yfmax) / real(yfmax)
let qfmin = imag(yfmin) / real(yfmin)
let ymax = -i(vamax)
let ymin = -i(vamin)
let qmax = imag(ymax) / real(ymax)
let qmin = imag(ymin) / real(ymin)
let qmax_rel = qmax / qfmax
let qmin_rel = qmin / qfmin
print qmax qmin qmax_rel qmin_rel
let ymax = i(vbmax)
let ymin = i(vbmin)
let qmax = imag(ymax) / real(ymax)
let qmin = imag(ymin) / real(ymin)
let qmax_rel = qmax / qfmax
let qmin_rel = qmin / qfmin
print qmax qmin qmax_rel qmin_rel
.endc
