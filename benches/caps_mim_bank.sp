* mim_bank, capacitance at each code and Q with both switches on

* one bank for each code, b1 b0 = 00, 01, 10, 11
von on 0 {vdd}
vtop0 top0 0 dc 0 ac 1
vtop1 top1 0 dc 0 ac 1
vtop2 top2 0 dc 0 ac 1
vtop3 top3 0 dc 0 ac 1
xcode0 top0 0 0 0 mim_bank
xcode1 top1 on 0 0 mim_bank
xcode2 top2 0 on 0 mim_bank
xcode3 top3 on on 0 mim_bank

.control
* capacitance at the 10 MHz of the device table
ac lin 1 10meg 10meg
let w = 2 * pi * 10e6
let c00_ff = 1e15 * imag(-i(vtop0)) / w
let c01_ff = 1e15 * imag(-i(vtop1)) / w
let c10_ff = 1e15 * imag(-i(vtop2)) / w
let c11_ff = 1e15 * imag(-i(vtop3)) / w
print c00_ff c01_ff c10_ff c11_ff

* least and greatest step between neighbouring codes
let step_a = c01_ff - c00_ff
let step_b = c10_ff - c01_ff
let step_c = c11_ff - c10_ff
let step_min_ff = step_a
let step_max_ff = step_a
if step_b < step_min_ff
  let step_min_ff = step_b
end
if step_c < step_min_ff
  let step_min_ff = step_c
end
if step_b > step_max_ff
  let step_max_ff = step_b
end
if step_c > step_max_ff
  let step_max_ff = step_c
end
print step_min_ff step_max_ff

* q at 2.6 GHz with both switches on
ac lin 1 2.6g 2.6g
let y = -i(vtop3)
let q_on = imag(y) / real(y)
print q_on
.endc
