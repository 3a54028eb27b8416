v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -440 -720 0 0 0.4 0.4 {}
T {inverters} 180 -720 0 0 0.4 0.4 {}
T {steering switches, one 3 um finger an LSB unit} 180 -420 0 0 0.4 0.4 {}
T {mirror units and dummy ring, 24 um by 1 um in four fingers} -20 -100 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -660 0 0 {name=p1 lab=ct}
C {devices/iopin.sym} -400 -640 0 0 {name=p2 lab=iref}
C {devices/iopin.sym} -400 -620 0 0 {name=p3 lab=code0}
C {devices/iopin.sym} -400 -600 0 0 {name=p4 lab=code1}
C {devices/iopin.sym} -400 -580 0 0 {name=p5 lab=code2}
C {devices/iopin.sym} -400 -560 0 0 {name=p6 lab=code3}
C {devices/iopin.sym} -400 -540 0 0 {name=p7 lab=code4}
C {devices/iopin.sym} -400 -520 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 -500 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mref
W=24
L=1
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=Munit0
W=24
L=1
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=x0}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=iref}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Munit1[1:0]
W=24
L=1
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=x1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=iref}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Munit2[3:0]
W=24
L=1
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=x2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=iref}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=Munit3[7:0]
W=24
L=1
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 lab=x3}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=iref}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=Munit4[15:0]
W=24
L=1
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l21 lab=x4}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=iref}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mdummy[27:0]
W=24
L=1
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=Mon0
W=3
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l29 lab=ct}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l30 lab=code0}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l31 lab=x0}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=Mon1
W=6
L=0.15
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l33 lab=ct}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l34 lab=code1}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l35 lab=x1}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=Mon2
W=12
L=0.15
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l37 lab=ct}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l38 lab=code2}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l39 lab=x2}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=Mon3
W=24
L=0.15
nf=8
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l41 lab=ct}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l42 lab=code3}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l43 lab=x3}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=Mon4
W=48
L=0.15
nf=16
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l45 lab=ct}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l46 lab=code4}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l47 lab=x4}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -340 0 0 {name=Mdump0
W=3
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 180 -340 0 0 {name=l50 lab=codeb0}
C {devices/lab_pin.sym} 220 -310 0 1 {name=l51 lab=x0}
C {devices/lab_pin.sym} 220 -340 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -340 0 0 {name=Mdump1
W=6
L=0.15
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 380 -340 0 0 {name=l54 lab=codeb1}
C {devices/lab_pin.sym} 420 -310 0 1 {name=l55 lab=x1}
C {devices/lab_pin.sym} 420 -340 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -340 0 0 {name=Mdump2
W=12
L=0.15
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 580 -340 0 0 {name=l58 lab=codeb2}
C {devices/lab_pin.sym} 620 -310 0 1 {name=l59 lab=x2}
C {devices/lab_pin.sym} 620 -340 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -340 0 0 {name=Mdump3
W=24
L=0.15
nf=8
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 780 -340 0 0 {name=l62 lab=codeb3}
C {devices/lab_pin.sym} 820 -310 0 1 {name=l63 lab=x3}
C {devices/lab_pin.sym} 820 -340 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -340 0 0 {name=Mdump4
W=48
L=0.15
nf=16
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 980 -340 0 0 {name=l66 lab=codeb4}
C {devices/lab_pin.sym} 1020 -310 0 1 {name=l67 lab=x4}
C {devices/lab_pin.sym} 1020 -340 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -640 0 0 {name=Mpinv0
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -670 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 180 -640 0 0 {name=l70 lab=code0}
C {devices/lab_pin.sym} 220 -610 0 1 {name=l71 lab=codeb0}
C {devices/lab_pin.sym} 220 -640 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -520 0 0 {name=Mninv0
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -550 0 1 {name=l73 lab=codeb0}
C {devices/lab_pin.sym} 180 -520 0 0 {name=l74 lab=code0}
C {devices/lab_pin.sym} 220 -490 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 220 -520 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -640 0 0 {name=Mpinv1
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -670 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 380 -640 0 0 {name=l78 lab=code1}
C {devices/lab_pin.sym} 420 -610 0 1 {name=l79 lab=codeb1}
C {devices/lab_pin.sym} 420 -640 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -520 0 0 {name=Mninv1
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -550 0 1 {name=l81 lab=codeb1}
C {devices/lab_pin.sym} 380 -520 0 0 {name=l82 lab=code1}
C {devices/lab_pin.sym} 420 -490 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 420 -520 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -640 0 0 {name=Mpinv2
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -670 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 580 -640 0 0 {name=l86 lab=code2}
C {devices/lab_pin.sym} 620 -610 0 1 {name=l87 lab=codeb2}
C {devices/lab_pin.sym} 620 -640 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -520 0 0 {name=Mninv2
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -550 0 1 {name=l89 lab=codeb2}
C {devices/lab_pin.sym} 580 -520 0 0 {name=l90 lab=code2}
C {devices/lab_pin.sym} 620 -490 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 620 -520 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -640 0 0 {name=Mpinv3
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -670 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 780 -640 0 0 {name=l94 lab=code3}
C {devices/lab_pin.sym} 820 -610 0 1 {name=l95 lab=codeb3}
C {devices/lab_pin.sym} 820 -640 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -520 0 0 {name=Mninv3
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -550 0 1 {name=l97 lab=codeb3}
C {devices/lab_pin.sym} 780 -520 0 0 {name=l98 lab=code3}
C {devices/lab_pin.sym} 820 -490 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 820 -520 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -640 0 0 {name=Mpinv4
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -670 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 980 -640 0 0 {name=l102 lab=code4}
C {devices/lab_pin.sym} 1020 -610 0 1 {name=l103 lab=codeb4}
C {devices/lab_pin.sym} 1020 -640 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -520 0 0 {name=Mninv4
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -550 0 1 {name=l105 lab=codeb4}
C {devices/lab_pin.sym} 980 -520 0 0 {name=l106 lab=code4}
C {devices/lab_pin.sym} 1020 -490 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1020 -520 0 1 {name=l108 lab=vss}
