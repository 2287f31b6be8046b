v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 0 -80 0 -60 {}
L 4 -20 60 -20 80 {}
L 4 20 60 20 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=rf_p dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=rf_n dir=in}
B 5 -22.5 77.5 -17.5 82.5 {name=bot dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=top dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=vss dir=inout}
T {@symname} -45 -10 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
T {rf_p} -75 -28 0 0 0.15 0.15 {}
T {rf_n} -75 12 0 0 0.15 0.15 {}
T {top} 5 -57 0 0 0.15 0.15 {}
T {bot} -25 45 0 1 0.15 0.15 {}
T {vss} 25 45 0 0 0.15 0.15 {}
