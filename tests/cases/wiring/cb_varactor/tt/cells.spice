* The cells of bench cb_varactor
* cb_varactor, extracted by Magic
.subckt cb_varactor gp gn cbp cbn band sub
X0 cbp band sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X1 band band sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X2 cbp band sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X3 cbn gn sky130_fd_pr__cap_mim_m3_1 l=8.34 w=8.34
X4 cbn gn sky130_fd_pr__cap_mim_m3_1 l=8.34 w=8.34
X5 cbn band sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X6 cbn band sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X7 cbp band sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X8 cbp band sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X9 cbn band sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X10 cbp band sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X11 cbn band sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X12 cbn band sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X13 cbp gp sky130_fd_pr__cap_mim_m3_1 l=8.34 w=8.34
X14 cbn band sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X15 cbp band sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X16 cbp band sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X17 cbn band sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X18 cbn band sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X19 cbp gp sky130_fd_pr__cap_mim_m3_1 l=8.34 w=8.34
X20 cbp band sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X21 cbp gp sky130_fd_pr__cap_mim_m3_1 l=8.34 w=8.34
X22 band band sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X23 cbp band sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X24 cbp band sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X25 cbn band sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X26 cbn gn sky130_fd_pr__cap_mim_m3_1 l=8.34 w=8.34
X27 cbn band sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X28 cbp band sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X29 cbp band sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X30 cbn band sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X31 cbn band sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X32 cbp band sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X33 cbp band sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X34 cbn band sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X35 cbn band sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
Cw0 band cbn 1.91065e-14
Cw1 band cbp 1.91551e-14
Cw2 band gn 1.46e-18
Cw3 band sub 4.62852e-14
Cw4 cbn cbp 5.91362e-15
Cw5 cbn gn 2.04541e-14
Cw6 cbn sub 8.07939e-15
Cw7 cbp gp 2.04541e-14
Cw8 cbp sub 8.0962e-15
Cw9 gn sub 9.54034e-15
Cw10 gp sub 9.54164e-15
.ends cb_varactor
