v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Rail divider} -100 -620 0 0 0.4 0.4 {}
T {POR divider. lvt diode units of 1.7/6 um, 10 um2, each with
its body at its source in its own p-well. Five units at the
bottom and seven in each position above put tap_por
0.75 nUt ln(7/5) above a quarter of the rail. One unit
carries 16 nA at 1.2 V, tt.} -100 -540 0 0 0.2 0.2 {}
T {Rail-good divider. Five lvt diodes, so that tap_good
is a fifth of the rail. 120 um2 each for about 0.5 mV of
mismatch. L = 4 um halves the current of L = 2 um,
7 nA at 1.2 V, tt.} 800 -540 0 0 0.2 0.2 {}
T {12 fF. With fewer units at the bottom, the divider's own
capacitance puts tap_por 9% above its ratio on a fast
rail edge, which could release the POR early. C1 brings
it 2 to 5% under the ratio at every corner. More than
about 15 fF delays the POR at ss_cold so long that it
switches while the reference is still settling.} 300 400 0 0 0.2 0.2 {}
T {10 fF speed-up. It offsets the
comparator's input capacitance on
tap_good, so that the tap follows
a burst droop and rail-good reacts
sooner. Kept just under the ratio,
so that a fast dip cannot trip it
early. Bottom plate (c1) on the rail.} 1320 -260 0 0 0.2 0.2 {}
N -100 -360 320 -360 {lab=vrail}
N 320 -360 1020 -360 {lab=vrail}
N 1020 -360 1260 -360 {lab=vrail}
N -100 360 320 360 {lab=vss}
N 320 360 560 360 {lab=vss}
N 560 360 1020 360 {lab=vss}
N 320 -360 320 -300 {lab=vrail}
N 320 -300 320 -270 {lab=vrail}
N 280 -240 140 -240 {lab=vrail}
N 140 -240 140 -300 {lab=vrail}
N 140 -300 320 -300 {lab=vrail}
N 320 -210 320 -180 {lab=a3}
N 320 -180 320 -150 {lab=a3}
N 320 -240 430 -240 {lab=a3}
N 430 -240 430 -180 {lab=a3}
N 430 -180 320 -180 {lab=a3}
N 280 -120 140 -120 {lab=a3}
N 140 -120 140 -180 {lab=a3}
N 140 -180 320 -180 {lab=a3}
N 320 -90 320 -60 {lab=a2}
N 320 -60 320 -30 {lab=a2}
N 320 -120 430 -120 {lab=a2}
N 430 -120 430 -60 {lab=a2}
N 430 -60 320 -60 {lab=a2}
N 280 0 140 0 {lab=a2}
N 140 0 140 -60 {lab=a2}
N 140 -60 320 -60 {lab=a2}
N 320 30 320 60 {lab=tap_por}
N 320 60 320 90 {lab=tap_por}
N 320 0 430 0 {lab=tap_por}
N 430 0 430 60 {lab=tap_por}
N 430 60 320 60 {lab=tap_por}
N 280 120 140 120 {lab=tap_por}
N 140 120 140 60 {lab=tap_por}
N 140 60 320 60 {lab=tap_por}
N 430 60 560 60 {lab=tap_por}
N 560 60 700 60 {lab=tap_por}
N 560 60 560 90 {lab=tap_por}
N 560 150 560 360 {lab=vss}
N 320 150 320 180 {lab=vss}
N 320 180 320 360 {lab=vss}
N 320 120 430 120 {lab=vss}
N 430 120 430 180 {lab=vss}
N 430 180 320 180 {lab=vss}
N 1020 -360 1020 -300 {lab=vrail}
N 1020 -300 1020 -270 {lab=vrail}
N 980 -240 960 -240 {lab=vrail}
N 960 -240 960 -300 {lab=vrail}
N 960 -300 1020 -300 {lab=vrail}
N 1020 -210 1020 -180 {lab=g4}
N 1020 -180 1020 -150 {lab=g4}
N 1020 -240 1130 -240 {lab=g4}
N 1130 -240 1130 -180 {lab=g4}
N 1130 -180 1020 -180 {lab=g4}
N 980 -120 960 -120 {lab=g4}
N 960 -120 960 -180 {lab=g4}
N 960 -180 1020 -180 {lab=g4}
N 1020 -90 1020 -60 {lab=g3}
N 1020 -60 1020 -30 {lab=g3}
N 1020 -120 1130 -120 {lab=g3}
N 1130 -120 1130 -60 {lab=g3}
N 1130 -60 1020 -60 {lab=g3}
N 980 0 960 0 {lab=g3}
N 960 0 960 -60 {lab=g3}
N 960 -60 1020 -60 {lab=g3}
N 1020 30 1020 60 {lab=g2}
N 1020 60 1020 90 {lab=g2}
N 1020 0 1130 0 {lab=g2}
N 1130 0 1130 60 {lab=g2}
N 1130 60 1020 60 {lab=g2}
N 980 120 960 120 {lab=g2}
N 960 120 960 60 {lab=g2}
N 960 60 1020 60 {lab=g2}
N 1020 150 1020 180 {lab=tap_good}
N 1020 180 1020 210 {lab=tap_good}
N 1020 120 1130 120 {lab=tap_good}
N 1130 120 1130 180 {lab=tap_good}
N 1130 180 1020 180 {lab=tap_good}
N 980 240 960 240 {lab=tap_good}
N 960 240 960 180 {lab=tap_good}
N 960 180 1020 180 {lab=tap_good}
N 1130 180 1260 180 {lab=tap_good}
N 1260 180 1400 180 {lab=tap_good}
N 1260 150 1260 180 {lab=tap_good}
N 1260 -360 1260 90 {lab=vrail}
N 1020 270 1020 300 {lab=vss}
N 1020 300 1020 360 {lab=vss}
N 1020 240 1130 240 {lab=vss}
N 1130 240 1130 300 {lab=vss}
N 1130 300 1020 300 {lab=vss}
C {iopin.sym} -100 -360 0 1 {name=p1 lab=vrail}
C {iopin.sym} -100 360 0 1 {name=p2 lab=vss}
C {opin.sym} 700 60 0 0 {name=p3 lab=tap_por}
C {opin.sym} 1400 180 0 0 {name=p4 lab=tap_good}
C {lab_wire.sym} 390 -180 0 0 {name=l1 lab=a3}
C {lab_wire.sym} 390 -60 0 0 {name=l2 lab=a2}
C {lab_wire.sym} 1090 -180 0 0 {name=l3 lab=g4}
C {lab_wire.sym} 1090 -60 0 0 {name=l4 lab=g3}
C {lab_wire.sym} 1090 60 0 0 {name=l5 lab=g2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 120 0 0 {name=M1,M2,M3,M4,M5 W=1.7 L=6 nf=1 mult=1 ad=0.493 as=0.493 pd=3.98 ps=3.98 nrd=0.1706 nrs=0.1706 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M6,M7,M8,M9,M10,M11,M12 W=1.7 L=6 nf=1 mult=1 ad=0.493 as=0.493 pd=3.98 ps=3.98 nrd=0.1706 nrs=0.1706 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -120 0 0 {name=M13,M14,M15,M16,M17,M18,M19 W=1.7 L=6 nf=1 mult=1 ad=0.493 as=0.493 pd=3.98 ps=3.98 nrd=0.1706 nrs=0.1706 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -240 0 0 {name=M20,M21,M22,M23,M24,M25,M26 W=1.7 L=6 nf=1 mult=1 ad=0.493 as=0.493 pd=3.98 ps=3.98 nrd=0.1706 nrs=0.1706 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 240 0 0 {name=M27 W=30 L=4 nf=1 mult=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.0097 nrs=0.0097 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 120 0 0 {name=M28 W=30 L=4 nf=1 mult=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.0097 nrs=0.0097 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=M29 W=30 L=4 nf=1 mult=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.0097 nrs=0.0097 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -120 0 0 {name=M30 W=30 L=4 nf=1 mult=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.0097 nrs=0.0097 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -240 0 0 {name=M31 W=30 L=4 nf=1 mult=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.0097 nrs=0.0097 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 120 0 0 {name=C1 model=cap_mim_m3_1 W=2.3 L=2.3 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 120 2 0 {name=C2 model=cap_mim_m3_1 W=2.09 L=2.09 MF=1 spiceprefix=X}
