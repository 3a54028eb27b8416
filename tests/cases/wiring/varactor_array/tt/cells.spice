* The cells of bench varactor_array
* varactor_array, extracted by Magic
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
Cw0 c0a c0b 2.64052e-15
Cw1 c0a c1a 4.19635e-15
Cw2 c0a c1b 1.11452e-15
Cw3 c0a sub 3.23657e-15
Cw4 c0b c1a 1.68438e-15
Cw5 c0b c1b 3.61035e-15
Cw6 c0b sub 3.12936e-15
Cw7 c1a c1b 1.98823e-15
Cw8 c1a sub 1.64941e-14
Cw9 c1b sub 1.03169e-14
.ends varactor_array
