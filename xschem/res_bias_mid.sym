v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -8 -20 8 -20 {}
L 4 8 -20 8 20 {}
L 4 8 20 -8 20 {}
L 4 -8 20 -8 -20 {}
L 7 0 -40 0 -20 {}
L 7 0 20 0 40 {}
L 7 8 0 40 0 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=a dir=inout sim_pinnumber=1}
B 5 -2.5 37.5 2.5 42.5 {name=b dir=inout sim_pinnumber=2}
B 5 37.5 -2.5 42.5 2.5 {name=sub dir=inout sim_pinnumber=3}
T {a} 5 -37 0 0 0.2 0.2 {}
T {b} 5 24 0 0 0.2 0.2 {}
T {sub} 15 -15 0 0 0.2 0.2 {}
T {@symname} -15 -15 0 1 0.25 0.25 {}
T {@name} -15 5 0 1 0.25 0.25 {}
