v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Inverter on the rail} 0 -240 0 0 0.4 0.4 {}
T {L = 0.5 um keeps the off current
of both devices in the picoamps at tt} 60 -200 0 0 0.2 0.2 {}
T {lvt at twice the nfet's width,
so that out follows a rail still
below 1 V during a cold start} 340 -90 0 0 0.2 0.2 {}
T {Minimum width, so that in loads
its driver with about 1 fF} 340 30 0 0 0.2 0.2 {}
N 0 -120 220 -120 {lab=vrail}
N 220 -120 310 -120 {lab=vrail}
N 220 -120 220 -90 {lab=vrail}
N 220 -60 310 -60 {lab=vrail}
N 310 -60 310 -120 {lab=vrail}
N 60 0 140 0 {lab=in}
N 140 -60 140 0 {lab=in}
N 140 0 140 60 {lab=in}
N 140 -60 180 -60 {lab=in}
N 140 60 180 60 {lab=in}
N 220 -30 220 0 {lab=out}
N 220 0 220 30 {lab=out}
N 220 0 460 0 {lab=out}
N 220 90 220 120 {lab=vss}
N 0 120 220 120 {lab=vss}
N 220 120 310 120 {lab=vss}
N 220 60 310 60 {lab=vss}
N 310 60 310 120 {lab=vss}
C {iopin.sym} 0 -120 0 1 {name=p1 lab=vrail}
C {iopin.sym} 0 120 0 1 {name=p2 lab=vss}
C {ipin.sym} 60 0 0 0 {name=p3 lab=in}
C {opin.sym} 460 0 0 0 {name=p4 lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -60 0 0 {name=M1 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=M2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
