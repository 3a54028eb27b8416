# sizing of the switched variant from the first short sweep of the band switch, a pointer only, with a switch of 800 um
variant = "switched"
status = "pointer"

[sizing]
L1 = 3.85e-09
C1_mim = 1.16e-13
L2 = 7.63e-09
C2 = 1.1e-13
Lg = 1.25e-08
Cn = 5.74e-13
Cdc = 1.98e-11
Cb_fingers = 6
Cv_fingers = 32
width = 0.0002
current = 0.00232
Cband = 2.66e-12
switch_width = 0.0008
