v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -130 80 -130 {}
L 4 80 -130 80 130 {}
L 4 80 130 -80 130 {}
L 4 -80 130 -80 -130 {}
L 4 80 -100 100 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 80 100 100 100 {}
B 5 97.5 -102.5 102.5 -97.5 {name=top dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=botp[8:0] dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=botn[8:0] dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=bothp dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=bothn dir=in}
B 5 97.5 97.5 102.5 102.5 {name=vss dir=inout}
T {top} 75 -106 0 1 0.2 0.2 {}
T {botp[8:0]} -75 -66 0 0 0.2 0.2 {}
T {botn[8:0]} -75 -26 0 0 0.2 0.2 {}
T {bothp} -75 14 0 0 0.2 0.2 {}
T {bothn} -75 54 0 0 0.2 0.2 {}
T {vss} 75 94 0 1 0.2 0.2 {}
T {@symname} -40 -150 0 0 0.25 0.25 {}
T {@name} -40 135 0 0 0.25 0.25 {}
