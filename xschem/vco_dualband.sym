v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 120 -140 120 140 {}
L 4 120 140 -120 140 {}
L 4 -120 140 -120 -140 {}
L 7 0 -160 0 -140 {}
L 7 0 140 0 160 {}
L 7 120 -60 140 -60 {}
L 7 120 -40 140 -40 {}
L 7 120 -20 140 -20 {}
L 7 120 0 140 0 {}
L 7 120 20 140 20 {}
L 7 120 40 140 40 {}
L 7 120 60 140 60 {}
L 7 -140 -80 -120 -80 {}
L 7 -140 -60 -120 -60 {}
L 7 -140 -40 -120 -40 {}
L 7 -140 -20 -120 -20 {}
L 7 -140 0 -120 0 {}
L 7 -140 20 -120 20 {}
L 7 -140 40 -120 40 {}
L 7 -140 60 -120 60 {}
L 7 -140 80 -120 80 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout sim_pinnumber=2}
B 5 137.5 -62.5 142.5 -57.5 {name=outp dir=inout sim_pinnumber=3}
B 5 137.5 -42.5 142.5 -37.5 {name=outn dir=inout sim_pinnumber=4}
B 5 137.5 -22.5 142.5 -17.5 {name=ct dir=inout sim_pinnumber=5}
B 5 137.5 -2.5 142.5 2.5 {name=l2p dir=inout sim_pinnumber=6}
B 5 137.5 17.5 142.5 22.5 {name=l2n dir=inout sim_pinnumber=7}
B 5 137.5 37.5 142.5 42.5 {name=gp dir=inout sim_pinnumber=8}
B 5 137.5 57.5 142.5 62.5 {name=gn dir=inout sim_pinnumber=9}
B 5 -142.5 -82.5 -137.5 -77.5 {name=vtune dir=inout sim_pinnumber=10}
B 5 -142.5 -62.5 -137.5 -57.5 {name=band dir=inout sim_pinnumber=11}
B 5 -142.5 -42.5 -137.5 -37.5 {name=code4 dir=inout sim_pinnumber=12}
B 5 -142.5 -22.5 -137.5 -17.5 {name=code3 dir=inout sim_pinnumber=13}
B 5 -142.5 -2.5 -137.5 2.5 {name=code2 dir=inout sim_pinnumber=14}
B 5 -142.5 17.5 -137.5 22.5 {name=code1 dir=inout sim_pinnumber=15}
B 5 -142.5 37.5 -137.5 42.5 {name=code0 dir=inout sim_pinnumber=16}
B 5 -142.5 57.5 -137.5 62.5 {name=iref dir=inout sim_pinnumber=17}
B 5 -142.5 77.5 -137.5 82.5 {name=vb dir=inout sim_pinnumber=18}
T {vdd} 5 -135 0 0 0.2 0.2 {}
T {vss} 5 120 0 0 0.2 0.2 {}
T {outp} 115 -65 0 1 0.2 0.2 {}
T {outn} 115 -45 0 1 0.2 0.2 {}
T {ct} 115 -25 0 1 0.2 0.2 {}
T {l2p} 115 -5 0 1 0.2 0.2 {}
T {l2n} 115 15 0 1 0.2 0.2 {}
T {gp} 115 35 0 1 0.2 0.2 {}
T {gn} 115 55 0 1 0.2 0.2 {}
T {vtune} -115 -85 0 0 0.2 0.2 {}
T {band} -115 -65 0 0 0.2 0.2 {}
T {code4} -115 -45 0 0 0.2 0.2 {}
T {code3} -115 -25 0 0 0.2 0.2 {}
T {code2} -115 -5 0 0 0.2 0.2 {}
T {code1} -115 15 0 0 0.2 0.2 {}
T {code0} -115 35 0 0 0.2 0.2 {}
T {iref} -115 55 0 0 0.2 0.2 {}
T {vb} -115 75 0 0 0.2 0.2 {}
T {@symname} -60 -180 0 0 0.25 0.25 {}
T {@name} 20 145 0 0 0.25 0.25 {}
