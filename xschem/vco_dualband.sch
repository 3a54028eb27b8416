v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -1400 -960 0 0 0.4 0.4 {}
T {core pair} -900 -880 0 0 0.4 0.4 {}
T {tail DAC} -900 -480 0 0 0.4 0.4 {}
T {tank} -440 -880 0 0 0.4 0.4 {}
T {gate network} 140 -880 0 0 0.4 0.4 {}
T {band select} 660 -880 0 0 0.4 0.4 {}
T {bias} 1140 -880 0 0 0.4 0.4 {}
C {devices/iopin.sym} -1360 -900 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -1360 -880 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -1360 -860 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -1360 -840 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -1360 -820 0 0 {name=p5 lab=ct}
C {devices/iopin.sym} -1360 -800 0 0 {name=p6 lab=l2p}
C {devices/iopin.sym} -1360 -780 0 0 {name=p7 lab=l2n}
C {devices/iopin.sym} -1360 -760 0 0 {name=p8 lab=gp}
C {devices/iopin.sym} -1360 -740 0 0 {name=p9 lab=gn}
C {devices/iopin.sym} -1360 -720 0 0 {name=p10 lab=vtune}
C {devices/iopin.sym} -1360 -700 0 0 {name=p11 lab=band}
C {devices/iopin.sym} -1360 -680 0 0 {name=p12 lab=code4}
C {devices/iopin.sym} -1360 -660 0 0 {name=p13 lab=code3}
C {devices/iopin.sym} -1360 -640 0 0 {name=p14 lab=code2}
C {devices/iopin.sym} -1360 -620 0 0 {name=p15 lab=code1}
C {devices/iopin.sym} -1360 -600 0 0 {name=p16 lab=code0}
C {devices/iopin.sym} -1360 -580 0 0 {name=p17 lab=iref}
C {devices/iopin.sym} -1360 -560 0 0 {name=p18 lab=vb}
C {pair_nr.sym} -800 -700 0 0 {name=xpair}
C {devices/lab_pin.sym} -800 -800 1 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -900 -720 0 0 {name=l2 lab=gp}
C {devices/lab_pin.sym} -900 -680 0 0 {name=l3 lab=gn}
C {devices/lab_pin.sym} -700 -720 0 1 {name=l4 lab=outp}
C {devices/lab_pin.sym} -700 -680 0 1 {name=l5 lab=outn}
C {devices/lab_pin.sym} -800 -600 3 0 {name=l6 lab=vdd}
C {tail_dac.sym} -800 -300 0 0 {name=xdac}
C {devices/lab_pin.sym} -700 -340 0 1 {name=l7 lab=ct}
C {devices/lab_pin.sym} -900 -340 0 0 {name=l8 lab=iref}
C {devices/lab_pin.sym} -900 -320 0 0 {name=l9 lab=code0}
C {devices/lab_pin.sym} -900 -300 0 0 {name=l10 lab=code1}
C {devices/lab_pin.sym} -900 -280 0 0 {name=l11 lab=code2}
C {devices/lab_pin.sym} -900 -260 0 0 {name=l12 lab=code3}
C {devices/lab_pin.sym} -900 -240 0 0 {name=l13 lab=code4}
C {devices/lab_pin.sym} -800 -400 1 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} -800 -200 3 0 {name=l15 lab=vss}
C {cv_pair.sym} -300 -700 0 0 {name=xcv}
C {devices/lab_pin.sym} -400 -720 0 0 {name=l16 lab=outp}
C {devices/lab_pin.sym} -400 -680 0 0 {name=l17 lab=outn}
C {devices/lab_pin.sym} -200 -700 0 1 {name=l18 lab=vtune}
C {devices/lab_pin.sym} -300 -600 3 0 {name=l19 lab=vss}
C {cb_varactor.sym} 800 -700 0 0 {name=xcb}
C {devices/lab_pin.sym} 700 -720 0 0 {name=l20 lab=gp}
C {devices/lab_pin.sym} 700 -680 0 0 {name=l21 lab=gn}
C {devices/lab_pin.sym} 900 -720 0 1 {name=l22 lab=cbp}
C {devices/lab_pin.sym} 900 -680 0 1 {name=l23 lab=cbn}
C {devices/lab_pin.sym} 800 -800 1 0 {name=l24 lab=band}
C {devices/lab_pin.sym} 800 -600 3 0 {name=l25 lab=vss}
C {band_switch.sym} 800 -350 0 0 {name=xswitch}
C {devices/lab_pin.sym} 700 -370 0 0 {name=l26 lab=outp}
C {devices/lab_pin.sym} 700 -330 0 0 {name=l27 lab=outn}
C {devices/lab_pin.sym} 900 -350 0 1 {name=l28 lab=band}
C {devices/lab_pin.sym} 800 -450 1 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 800 -250 3 0 {name=l30 lab=vss}
C {cn_mim.sym} 200 -700 0 0 {name=xcnp}
C {devices/lab_pin.sym} 200 -740 1 0 {name=l31 lab=gp}
C {devices/lab_pin.sym} 200 -660 3 0 {name=l32 lab=outp}
C {cn_mim.sym} 360 -700 0 0 {name=xcnn}
C {devices/lab_pin.sym} 360 -740 1 0 {name=l33 lab=gn}
C {devices/lab_pin.sym} 360 -660 3 0 {name=l34 lab=outn}
C {c1_mim.sym} -400 -400 0 0 {name=xc1p}
C {devices/lab_pin.sym} -400 -440 1 0 {name=l35 lab=outp}
C {devices/lab_pin.sym} -400 -360 3 0 {name=l36 lab=vss}
C {c1_mim.sym} -260 -400 0 0 {name=xc1n}
C {devices/lab_pin.sym} -260 -440 1 0 {name=l37 lab=outn}
C {devices/lab_pin.sym} -260 -360 3 0 {name=l38 lab=vss}
C {c2_mim.sym} -120 -400 0 0 {name=xc2p}
C {devices/lab_pin.sym} -120 -440 1 0 {name=l39 lab=l2p}
C {devices/lab_pin.sym} -120 -360 3 0 {name=l40 lab=vss}
C {c2_mim.sym} 20 -400 0 0 {name=xc2n}
C {devices/lab_pin.sym} 20 -440 1 0 {name=l41 lab=l2n}
C {devices/lab_pin.sym} 20 -360 3 0 {name=l42 lab=vss}
C {res_bias_mid.sym} 200 -450 0 0 {name=xrgp}
C {devices/lab_pin.sym} 200 -490 1 0 {name=l43 lab=vb}
C {devices/lab_pin.sym} 200 -410 3 0 {name=l44 lab=gp}
C {devices/lab_pin.sym} 240 -450 0 1 {name=l45 lab=vss}
C {res_bias_mid.sym} 360 -450 0 0 {name=xrgn}
C {devices/lab_pin.sym} 360 -490 1 0 {name=l46 lab=vb}
C {devices/lab_pin.sym} 360 -410 3 0 {name=l47 lab=gn}
C {devices/lab_pin.sym} 400 -450 0 1 {name=l48 lab=vss}
C {res_bias_mid.sym} 1200 -700 0 0 {name=xrmtp}
C {devices/lab_pin.sym} 1200 -740 1 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1200 -660 3 0 {name=l50 lab=cbp}
C {devices/lab_pin.sym} 1240 -700 0 1 {name=l51 lab=vss}
C {res_bias_mid.sym} 1200 -520 0 0 {name=xrmbp}
C {devices/lab_pin.sym} 1200 -560 1 0 {name=l52 lab=cbp}
C {devices/lab_pin.sym} 1200 -480 3 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1240 -520 0 1 {name=l54 lab=vss}
C {res_bias_mid.sym} 1400 -700 0 0 {name=xrmtn}
C {devices/lab_pin.sym} 1400 -740 1 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1400 -660 3 0 {name=l56 lab=cbn}
C {devices/lab_pin.sym} 1440 -700 0 1 {name=l57 lab=vss}
C {res_bias_mid.sym} 1400 -520 0 0 {name=xrmbn}
C {devices/lab_pin.sym} 1400 -560 1 0 {name=l58 lab=cbn}
C {devices/lab_pin.sym} 1400 -480 3 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1440 -520 0 1 {name=l60 lab=vss}
