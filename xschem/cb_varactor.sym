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
L 7 -100 -20 -80 -20 {}
L 7 -100 20 -80 20 {}
L 7 80 -20 100 -20 {}
L 7 80 20 100 20 {}
L 7 0 -100 0 -80 {}
L 7 0 80 0 100 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=gp dir=inout sim_pinnumber=1}
B 5 -102.5 17.5 -97.5 22.5 {name=gn dir=inout sim_pinnumber=2}
B 5 97.5 -22.5 102.5 -17.5 {name=cbp dir=inout sim_pinnumber=3}
B 5 97.5 17.5 102.5 22.5 {name=cbn dir=inout sim_pinnumber=4}
B 5 -2.5 -102.5 2.5 -97.5 {name=band dir=inout sim_pinnumber=5}
B 5 -2.5 97.5 2.5 102.5 {name=sub dir=inout sim_pinnumber=6}
T {gp} -75 -25 0 0 0.2 0.2 {}
T {gn} -75 15 0 0 0.2 0.2 {}
T {cbp} 75 -25 0 1 0.2 0.2 {}
T {cbn} 75 15 0 1 0.2 0.2 {}
T {band} 5 -75 0 0 0.2 0.2 {}
T {sub} 5 60 0 0 0.2 0.2 {}
T {@symname} -40 -120 0 0 0.25 0.25 {}
T {@name} 20 85 0 0 0.25 0.25 {}
