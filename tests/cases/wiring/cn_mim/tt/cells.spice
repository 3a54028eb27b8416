* the kit-device instances of cn_mim as extracted at tt, cut down to the lines that venro.analysis.parasitics reads
.subckt cn_mim top bot
X0 top bot sky130_fd_pr__cap_mim_m3_1 l=9.08 w=9.08
.ends
