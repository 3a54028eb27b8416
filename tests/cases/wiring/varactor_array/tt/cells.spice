* the kit-device instances of varactor_array as extracted at tt, cut down to the lines that venro.analysis.parasitics reads
.subckt varactor_array c0a c0b c1a c1b sub
X0 c1a c1a sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X1 c0a c1a sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X2 c0b c1b sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X3 c0b c1b sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X4 c0a c1a sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X5 c1a c1a sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X6 c0b c1b sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X7 c0a c1a sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X8 c0a c1a sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
X9 c0b c1b sub sky130_fd_pr__cap_var_lvt w=10 l=0.5
.ends
