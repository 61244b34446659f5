v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
L 4 -100 -60 -80 -60 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 80 60 100 60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vref dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=vcm dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=top dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=pd dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=vdd dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=vss dir=inout}
T {vref} -75 -66 0 0 0.2 0.2 {}
T {vcm} 75 -66 0 1 0.2 0.2 {}
T {top} 75 -26 0 1 0.2 0.2 {}
T {pd} -75 14 0 0 0.2 0.2 {}
T {vdd} -75 54 0 0 0.2 0.2 {}
T {vss} 75 54 0 1 0.2 0.2 {}
T {@symname} -40 -110 0 0 0.25 0.25 {}
T {@name} -40 95 0 0 0.25 0.25 {}
