v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -160 120 -160 {}
L 4 120 -160 120 160 {}
L 4 120 160 -120 160 {}
L 4 -120 160 -120 -160 {}
L 4 0 -180 0 -160 {}
L 4 0 160 0 180 {}
L 4 -140 -130 -120 -130 {}
L 4 -140 -110 -120 -110 {}
L 4 -140 -90 -120 -90 {}
L 4 -140 -70 -120 -70 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 0 -120 0 {}
L 4 -140 30 -120 30 {}
L 4 -140 50 -120 50 {}
L 4 -140 70 -120 70 {}
L 4 -140 100 -120 100 {}
L 4 -140 120 -120 120 {}
L 4 -140 140 -120 140 {}
L 4 120 -120 140 -120 {}
L 4 120 -100 140 -100 {}
L 4 120 -80 140 -80 {}
L 4 120 -60 140 -60 {}
L 4 120 -20 140 -20 {}
L 4 120 0 140 0 {}
L 4 120 20 140 20 {}
B 5 137.5 -122.5 142.5 -117.5 {name=out1 dir=inout}
B 5 137.5 -102.5 142.5 -97.5 {name=out2 dir=inout}
B 5 137.5 -82.5 142.5 -77.5 {name=out3 dir=inout}
B 5 137.5 -62.5 142.5 -57.5 {name=out4 dir=inout}
B 5 137.5 -22.5 142.5 -17.5 {name=bot2 dir=inout}
B 5 137.5 -2.5 142.5 2.5 {name=bot3 dir=inout}
B 5 137.5 17.5 142.5 22.5 {name=bot4 dir=inout}
B 5 -2.5 -182.5 2.5 -177.5 {name=vrail dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
B 5 -142.5 -132.5 -137.5 -127.5 {name=gs1 dir=in}
B 5 -142.5 -112.5 -137.5 -107.5 {name=gs2 dir=in}
B 5 -142.5 -92.5 -137.5 -87.5 {name=gs3 dir=in}
B 5 -142.5 -72.5 -137.5 -67.5 {name=gs4 dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=gcn2 dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=gcn3 dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=gcn4 dir=in}
B 5 -142.5 27.5 -137.5 32.5 {name=gcp2 dir=in}
B 5 -142.5 47.5 -137.5 52.5 {name=gcp3 dir=in}
B 5 -142.5 67.5 -137.5 72.5 {name=gcp4 dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=gg2 dir=in}
B 5 -142.5 117.5 -137.5 122.5 {name=gg3 dir=in}
B 5 -142.5 137.5 -137.5 142.5 {name=gg4 dir=in}
T {@symname} -50 -10 0 0 0.25 0.25 {}
T {@name} 125 -180 0 0 0.2 0.2 {}
T {vrail} 5 -157 0 0 0.15 0.15 {}
T {vss} 5 145 0 0 0.15 0.15 {}
T {gs1} -115 -137 0 0 0.15 0.15 {}
T {gs2} -115 -117 0 0 0.15 0.15 {}
T {gs3} -115 -97 0 0 0.15 0.15 {}
T {gs4} -115 -77 0 0 0.15 0.15 {}
T {gcn2} -115 -47 0 0 0.15 0.15 {}
T {gcn3} -115 -27 0 0 0.15 0.15 {}
T {gcn4} -115 -7 0 0 0.15 0.15 {}
T {gcp2} -115 23 0 0 0.15 0.15 {}
T {gcp3} -115 43 0 0 0.15 0.15 {}
T {gcp4} -115 63 0 0 0.15 0.15 {}
T {gg2} -115 93 0 0 0.15 0.15 {}
T {gg3} -115 113 0 0 0.15 0.15 {}
T {gg4} -115 133 0 0 0.15 0.15 {}
T {out1} 115 -127 0 1 0.15 0.15 {}
T {out2} 115 -107 0 1 0.15 0.15 {}
T {out3} 115 -87 0 1 0.15 0.15 {}
T {out4} 115 -67 0 1 0.15 0.15 {}
T {bot2} 115 -27 0 1 0.15 0.15 {}
T {bot3} 115 -7 0 1 0.15 0.15 {}
T {bot4} 115 13 0 1 0.15 0.15 {}
