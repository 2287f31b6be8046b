v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Shunt clamp} -300 -680 0 0 0.4 0.4 {}
T {Trigger. Three lvt diodes, each in its own p-well,
over a PTAT pull-down at pbias. t follows the rail
once the diodes carry the pull-down current.
The diodes run at about a 26th of the pull-down's
density, so each drops well above pbias and the
knee gains a positive drift that offsets the
threshold of M6.} -300 -600 0 0 0.2 0.2 {}
T {About 0.13 pF across the diodes. t
follows the rail above their pole,
which lifts the 10 pF margin from
30 to 57 deg.} 400 -560 0 0 0.2 0.2 {}
T {Small, so that
a stays fast} 700 -560 0 0 0.2 0.2 {}
T {Eight mirror units} 1000 -560 0 0 0.2 0.2 {}
T {Pull-down. W sets the knee, 1.5 V
at 1 uA at ff_hot and 1.7 V at
0.6 mA at ss_cold.} 0 450 0 0 0.2 0.2 {}
T {80 um in all, in weak inversion up to
about 7 uA, so that the shunt current
rises tenfold per 90 mV of rail. Every
node from here on carries a fixed share
of the shunt current, so its pole rises
with the current and stays above the
loop's crossover.} 400 450 0 0 0.2 0.2 {}
T {Diode. A ratio of fourteen
keeps the w pole above the
crossover on 10 pF and holds
0 dBm below 1.8 V at ff_hot.} 1040 450 0 0 0.2 0.2 {}
T {Fourteen shunt units,
43 uA each at 0.6 mA} 1500 450 0 0 0.2 0.2 {}
N -300 -400 200 -400 {lab=vrail}
N 200 -400 500 -400 {lab=vrail}
N 500 -400 610 -400 {lab=vrail}
N 610 -400 700 -400 {lab=vrail}
N 700 -400 810 -400 {lab=vrail}
N 810 -400 1010 -400 {lab=vrail}
N 1010 -400 1100 -400 {lab=vrail}
N 1100 -400 1210 -400 {lab=vrail}
N 1210 -400 1660 -400 {lab=vrail}
N -300 400 200 400 {lab=vss}
N 200 400 310 400 {lab=vss}
N 310 400 700 400 {lab=vss}
N 700 400 810 400 {lab=vss}
N 810 400 1100 400 {lab=vss}
N 1100 400 1210 400 {lab=vss}
N 1210 400 1660 400 {lab=vss}
N 1660 400 1770 400 {lab=vss}
N 200 -400 200 -320 {lab=vrail}
N 200 -320 200 -290 {lab=vrail}
N 160 -260 140 -260 {lab=vrail}
N 140 -260 140 -320 {lab=vrail}
N 140 -320 200 -320 {lab=vrail}
N 200 -230 200 -200 {lab=d1}
N 200 -200 200 -170 {lab=d1}
N 200 -260 310 -260 {lab=d1}
N 310 -260 310 -200 {lab=d1}
N 310 -200 200 -200 {lab=d1}
N 160 -140 140 -140 {lab=d1}
N 140 -140 140 -200 {lab=d1}
N 140 -200 200 -200 {lab=d1}
N 200 -110 200 -80 {lab=d2}
N 200 -80 200 -50 {lab=d2}
N 200 -140 310 -140 {lab=d2}
N 310 -140 310 -80 {lab=d2}
N 310 -80 200 -80 {lab=d2}
N 160 -20 140 -20 {lab=d2}
N 140 -20 140 -80 {lab=d2}
N 140 -80 200 -80 {lab=d2}
N 200 10 200 40 {lab=t}
N 200 40 200 70 {lab=t}
N 200 70 200 110 {lab=t}
N 200 -20 310 -20 {lab=t}
N 310 -20 310 40 {lab=t}
N 310 40 200 40 {lab=t}
N 200 70 420 70 {lab=t}
N 420 70 600 70 {lab=t}
N 420 -200 420 70 {lab=t}
N 420 -200 460 -200 {lab=t}
N 600 70 600 200 {lab=t}
N 600 200 660 200 {lab=t}
N 0 140 160 140 {lab=pbias}
N 200 170 200 400 {lab=vss}
N 200 140 310 140 {lab=vss}
N 310 140 310 400 {lab=vss}
N 500 -400 500 -230 {lab=vrail}
N 500 -200 610 -200 {lab=vrail}
N 610 -200 610 -400 {lab=vrail}
N 500 -170 500 -140 {lab=vrail}
N 500 -140 610 -140 {lab=vrail}
N 610 -140 610 -200 {lab=vrail}
N 700 -400 700 -230 {lab=vrail}
N 700 -200 810 -200 {lab=vrail}
N 810 -200 810 -400 {lab=vrail}
N 700 -170 700 -120 {lab=a}
N 700 -120 700 170 {lab=a}
N 660 -200 640 -200 {lab=a}
N 640 -200 640 -120 {lab=a}
N 640 -120 700 -120 {lab=a}
N 700 -120 1020 -120 {lab=a}
N 1020 -120 1020 -200 {lab=a}
N 1020 -200 1060 -200 {lab=a}
N 700 230 700 400 {lab=vss}
N 700 200 810 200 {lab=vss}
N 810 200 810 400 {lab=vss}
N 1100 -400 1100 -230 {lab=vrail}
N 1100 -200 1210 -200 {lab=vrail}
N 1210 -200 1210 -400 {lab=vrail}
N 1100 -170 1100 120 {lab=w}
N 1100 120 1100 170 {lab=w}
N 1060 200 1040 200 {lab=w}
N 1040 200 1040 120 {lab=w}
N 1040 120 1100 120 {lab=w}
N 1100 120 1280 120 {lab=w}
N 1280 120 1280 200 {lab=w}
N 1280 200 1620 200 {lab=w}
N 1100 230 1100 400 {lab=vss}
N 1100 200 1210 200 {lab=vss}
N 1210 200 1210 400 {lab=vss}
N 1660 -400 1660 170 {lab=vrail}
N 1660 230 1660 400 {lab=vss}
N 1660 200 1770 200 {lab=vss}
N 1770 200 1770 400 {lab=vss}
C {iopin.sym} -300 -400 0 1 {name=p1 lab=vrail}
C {iopin.sym} -300 400 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 140 0 0 {name=p3 lab=pbias}
C {lab_wire.sym} 270 -200 0 0 {name=l1 lab=d1}
C {lab_wire.sym} 270 -80 0 0 {name=l2 lab=d2}
C {lab_wire.sym} 360 70 0 0 {name=l3 lab=t}
C {lab_wire.sym} 700 60 3 0 {name=l4 lab=a}
C {lab_wire.sym} 1100 40 3 0 {name=l5 lab=w}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 -260 0 0 {name=M1 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 -140 0 0 {name=M2 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 -20 0 0 {name=M3 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 140 0 0 {name=M4 W=5.5 L=1 nf=1 mult=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 nrd=0.0527 nrs=0.0527 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 -200 0 0 {name=M5 W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 200 0 0 {name=M6,M7,M8,M9 W=20 L=1 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 680 -200 0 0 {name=M10 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -200 0 0 {name=M11,M12,M13,M14,M15,M16,M17,M18 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 200 0 0 {name=M19 W=10 L=0.5 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1640 200 0 0 {name=M20,M21,M22,M23,M24,M25,M26,M27,M28,M29,M30,M31,M32,M33 W=10 L=0.5 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
