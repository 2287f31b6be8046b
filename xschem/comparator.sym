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
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vrail dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inn dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=nbias dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=en dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
T {vrail} 5 -57 0 0 0.15 0.15 {}
T {vss} 5 45 0 0 0.15 0.15 {}
T {inp} -75 -47 0 0 0.15 0.15 {}
T {inn} -75 -27 0 0 0.15 0.15 {}
T {nbias} -75 13 0 0 0.15 0.15 {}
T {en} -75 33 0 0 0.15 0.15 {}
T {out} 75 -7 0 1 0.15 0.15 {}
