v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -60 70 -60 {}
L 4 70 -60 70 60 {}
L 4 70 60 -70 60 {}
L 4 -70 60 -70 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 70 -30 90 -30 {}
L 4 70 -10 90 -10 {}
L 4 70 10 90 10 {}
L 4 70 30 90 30 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vrail dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 87.5 -32.5 92.5 -27.5 {name=vref dir=out}
B 5 87.5 -12.5 92.5 -7.5 {name=nbias dir=out}
B 5 87.5 7.5 92.5 12.5 {name=pbias dir=out}
B 5 87.5 27.5 92.5 32.5 {name=ref_ok dir=out}
T {@symname} -60 -10 0 0 0.25 0.25 {}
T {@name} 75 -80 0 0 0.2 0.2 {}
T {vrail} 5 -57 0 0 0.15 0.15 {}
T {vss} 5 45 0 0 0.15 0.15 {}
T {vref} 65 -37 0 1 0.15 0.15 {}
T {nbias} 65 -17 0 1 0.15 0.15 {}
T {pbias} 65 3 0 1 0.15 0.15 {}
T {ref_ok} 65 23 0 1 0.15 0.15 {}
