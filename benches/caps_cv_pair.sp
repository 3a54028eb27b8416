* cv_pair, fine-tune varactors at the macro's operating points and in the flat states

* dc level of the outputs at full current
.param vout = 1.0

* the two sides are driven in antiphase, as the tank drives them, so a capacitance between them
* counts twice, as it does in the half circuit
vp0 p0 0 dc {vout} ac 1
vn0 n0 0 dc {vout} ac 1 180
vtune0 tune0 0 0
xtune0 p0 n0 tune0 0 cv_pair
vp1 p1 0 dc {vout} ac 1
vn1 n1 0 dc {vout} ac 1 180
vtune1 tune1 0 {vdd}
xtune1 p1 n1 tune1 0 cv_pair

* flat states
vp2 p2 0 dc {vdd} ac 1
vn2 n2 0 dc {vdd} ac 1 180
xmax p2 n2 0 0 cv_pair
vp3 p3 0 dc 0 ac 1
vn3 n3 0 dc 0 ac 1 180
vtune3 tune3 0 {vdd}
xmin p3 n3 tune3 0 cv_pair

* one kit finger at each of the four biases
vf0 f0 0 dc {vout} ac 1
xf0 f0 0 0 sky130_fd_pr__cap_var_lvt w=10 l=0.5
vf1 f1 0 dc {vout} ac 1
xf1 f1 tune1 0 sky130_fd_pr__cap_var_lvt w=10 l=0.5
vf2 f2 0 dc {vdd} ac 1
xf2 f2 0 0 sky130_fd_pr__cap_var_lvt w=10 l=0.5
vf3 f3 0 dc 0 ac 1
xf3 f3 tune3 0 sky130_fd_pr__cap_var_lvt w=10 l=0.5

* each figure is printed for outp and then for outn under one name, so one row judges both
.control
* capacitance at the 10 MHz of the device table
ac lin 1 10meg 10meg
let w = 2 * pi * 10e6
let yf0 = -i(vf0)
let yf1 = -i(vf1)
let yf2 = -i(vf2)
let yf3 = -i(vf3)
let y0 = -i(vp0)
let y1 = -i(vp1)
let y2 = -i(vp2)
let y3 = -i(vp3)
let vtune0_ff = 1e15 * imag(y0) / w
let vtune18_ff = 1e15 * imag(y1) / w
let cmax_ff = 1e15 * imag(y2) / w
let cmin_ff = 1e15 * imag(y3) / w
let ratio = cmax_ff / cmin_ff
let vtune0_fingers = imag(y0) / imag(yf0)
let vtune18_fingers = imag(y1) / imag(yf1)
let cmax_fingers = imag(y2) / imag(yf2)
let cmin_fingers = imag(y3) / imag(yf3)
print vtune0_ff vtune18_ff cmax_ff cmin_ff ratio vtune0_fingers vtune18_fingers cmax_fingers cmin_fingers
let y0 = i(vn0)
let y1 = i(vn1)
let y2 = i(vn2)
let y3 = i(vn3)
let vtune0_ff = 1e15 * imag(y0) / w
let vtune18_ff = 1e15 * imag(y1) / w
let cmax_ff = 1e15 * imag(y2) / w
let cmin_ff = 1e15 * imag(y3) / w
let ratio = cmax_ff / cmin_ff
let vtune0_fingers = imag(y0) / imag(yf0)
let vtune18_fingers = imag(y1) / imag(yf1)
let cmax_fingers = imag(y2) / imag(yf2)
let cmin_fingers = imag(y3) / imag(yf3)
print vtune0_ff vtune18_ff cmax_ff cmin_ff ratio vtune0_fingers vtune18_fingers cmax_fingers cmin_fingers

* q at 2 GHz in the flat states, and over that of the kit finger
ac lin 1 2g 2g
let yf2 = -i(vf2)
let yf3 = -i(vf3)
let qfmax = imag(yf2) / real(yf2)
let qfmin = imag(yf3) / real(yf3)
let y2 = -i(vp2)
let y3 = -i(vp3)
let qmax = imag(y2) / real(y2)
let qmin = imag(y3) / real(y3)
let qmax_rel = qmax / qfmax
let qmin_rel = qmin / qfmin
print qmax qmin qmax_rel qmin_rel
let y2 = i(vn2)
let y3 = i(vn3)
let qmax = imag(y2) / real(y2)
let qmin = imag(y3) / real(y3)
let qmax_rel = qmax / qfmax
let qmin_rel = qmin / qfmin
print qmax qmin qmax_rel qmin_rel
.endc
