v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}

L 4 -80 -20 80 -20 {}
L 4 80 -20 80 320 {}
L 4 80 320 -80 320 {}
L 4 -80 320 -80 -20 {}
L 4 -80 20 -100 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ctlp[8:0] dir=in}
T {ctlp[8:0]} -75 16 0 0 0.2 0.2 {}
L 4 -80 60 -100 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=ctln[8:0] dir=in}
T {ctln[8:0]} -75 56 0 0 0.2 0.2 {}
L 4 -80 100 -100 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=ctlhp dir=in}
T {ctlhp} -75 96 0 0 0.2 0.2 {}
L 4 -80 140 -100 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=ctlhn dir=in}
T {ctlhn} -75 136 0 0 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=botp[8:0] dir=out}
T {botp[8:0]} 75 16 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=botn[8:0] dir=out}
T {botn[8:0]} 75 56 0 1 0.2 0.2 {}
L 4 80 100 100 100 {}
B 5 97.5 97.5 102.5 102.5 {name=bothp dir=out}
T {bothp} 75 96 0 1 0.2 0.2 {}
L 4 80 140 100 140 {}
B 5 97.5 137.5 102.5 142.5 {name=bothn dir=out}
T {bothn} 75 136 0 1 0.2 0.2 {}
L 4 80 180 100 180 {}
B 5 97.5 177.5 102.5 182.5 {name=vref dir=inout}
T {vref} 75 176 0 1 0.2 0.2 {}
L 4 80 220 100 220 {}
B 5 97.5 217.5 102.5 222.5 {name=vdd dir=inout}
T {vdd} 75 216 0 1 0.2 0.2 {}
L 4 80 260 100 260 {}
B 5 97.5 257.5 102.5 262.5 {name=vss dir=inout}
T {vss} 75 256 0 1 0.2 0.2 {}
T {@symname} -40 -40 0 0 0.25 0.25 {}
T {@name} -40 325 0 0 0.25 0.25 {}
