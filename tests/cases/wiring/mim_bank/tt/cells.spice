* the kit-device instances of mim_bank as extracted at tt, cut down to the lines that venro.analysis.parasitics reads
.subckt mim_bank top b0 b1 vss
X0 vss b1 bot1 vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X1 bot1 b1 vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X2 bot1 b1 vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X3 vss b0 bot0 vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X4 top top sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 top top sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X6 vss b0 bot0 vss sky130_fd_pr__nfet_01v8 ad=1.425 pd=10.57 as=0.7 ps=5.28 w=5 l=0.15
X7 bot0 b0 vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X8 top top sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X9 top top sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X10 top bot0 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X11 vss b1 bot1 vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X12 bot0 b0 vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X13 bot1 b1 vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X14 bot0 b0 vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X15 vss b0 bot0 vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X16 bot0 b0 vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X17 vss b1 bot1 vss sky130_fd_pr__nfet_01v8 ad=1.425 pd=10.57 as=0.7 ps=5.28 w=5 l=0.15
X18 vss b1 bot1 vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X19 bot1 b1 vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X20 bot0 b0 vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X21 vss b1 bot1 vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X22 bot1 b1 vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X23 vss b1 bot1 vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X24 vss b1 bot1 vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X25 vss b1 bot1 vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X26 bot1 b1 vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X27 vss b1 bot1 vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X28 bot1 b1 vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X29 bot0 b0 vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X30 vss b0 bot0 vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X31 vss b0 bot0 vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X32 bot1 b1 vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=1.425 ps=10.57 w=5 l=0.15
X33 bot0 b0 vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X34 top top sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X35 vss b1 bot1 vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X36 vss b0 bot0 vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X37 top top sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X38 bot1 b1 vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X39 vss b1 bot1 vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X40 bot1 b1 vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X41 vss b0 bot0 vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X42 top top sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X43 top top sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X44 bot1 b1 vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X45 vss b1 bot1 vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X46 bot1 b1 vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X47 vss b0 bot0 vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X48 bot1 b1 vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X49 bot0 b0 vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X50 vss b0 bot0 vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X51 bot0 b0 vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X52 bot1 b1 vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X53 vss b1 bot1 vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X54 bot1 b1 vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X55 vss b1 bot1 vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X56 vss b0 bot0 vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X57 bot0 b0 vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X58 top top sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X59 vss b0 bot0 vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X60 bot0 b0 vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=1.425 ps=10.57 w=5 l=0.15
X61 bot1 b1 vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X62 vss b1 bot1 vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X63 bot1 b1 vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X64 vss b1 bot1 vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X65 bot1 b1 vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X66 vss b1 bot1 vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X67 bot1 b1 vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X68 vss b1 bot1 vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X69 bot1 b1 vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X70 top top sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X71 vss b1 bot1 vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X72 vss b1 bot1 vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X73 vss b1 bot1 vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X74 vss b0 bot0 vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X75 vss b1 bot1 vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X76 top top sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X77 bot0 b0 vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X78 bot1 b1 vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X79 vss b1 bot1 vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X80 bot0 b0 vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X81 top bot1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X82 vss b1 bot1 vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X83 bot0 b0 vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X84 bot1 b1 vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X85 vss b1 bot1 vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X86 bot1 b1 vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X87 vss b1 bot1 vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X88 vss b0 bot0 vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X89 bot1 b1 vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X90 vss b1 bot1 vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X91 bot1 b1 vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X92 top bot1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X93 vss b0 bot0 vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X94 bot1 b1 vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X95 bot1 b1 vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X96 top top sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X97 vss b1 bot1 vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X98 bot1 b1 vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
.ends
