* The cells of bench cn_mim
* cn_mim, extracted by Magic
.subckt cn_mim top bot
X0 top bot sky130_fd_pr__cap_mim_m3_1 l=9.08 w=9.08
Cw0 bot top 7.86473e-15
Cw1 bot untied_substrate 3.8529e-15
Cw2 top untied_substrate 1.76642e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends cn_mim
