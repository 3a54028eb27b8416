v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 7 80 -40 100 -40 {}
L 7 -100 -40 -80 -40 {}
L 7 -100 -20 -80 -20 {}
L 7 -100 0 -80 0 {}
L 7 -100 20 -80 20 {}
L 7 -100 40 -80 40 {}
L 7 -100 60 -80 60 {}
L 7 0 -100 0 -80 {}
L 7 0 80 0 100 {}
B 5 97.5 -42.5 102.5 -37.5 {name=ct dir=inout sim_pinnumber=1}
B 5 -102.5 -42.5 -97.5 -37.5 {name=iref dir=inout sim_pinnumber=2}
B 5 -102.5 -22.5 -97.5 -17.5 {name=code0 dir=inout sim_pinnumber=3}
B 5 -102.5 -2.5 -97.5 2.5 {name=code1 dir=inout sim_pinnumber=4}
B 5 -102.5 17.5 -97.5 22.5 {name=code2 dir=inout sim_pinnumber=5}
B 5 -102.5 37.5 -97.5 42.5 {name=code3 dir=inout sim_pinnumber=6}
B 5 -102.5 57.5 -97.5 62.5 {name=code4 dir=inout sim_pinnumber=7}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout sim_pinnumber=8}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout sim_pinnumber=9}
T {ct} 75 -45 0 1 0.2 0.2 {}
T {iref} -75 -45 0 0 0.2 0.2 {}
T {code0} -75 -25 0 0 0.2 0.2 {}
T {code1} -75 -5 0 0 0.2 0.2 {}
T {code2} -75 15 0 0 0.2 0.2 {}
T {code3} -75 35 0 0 0.2 0.2 {}
T {code4} -75 55 0 0 0.2 0.2 {}
T {vdd} 5 -75 0 0 0.2 0.2 {}
T {vss} 5 60 0 0 0.2 0.2 {}
T {@symname} -40 -120 0 0 0.25 0.25 {}
T {@name} 20 85 0 0 0.25 0.25 {}
