* the kit-device instances of cb_varactor as extracted at tt, cut down to the lines that venro.analysis.parasitics reads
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
.ends
