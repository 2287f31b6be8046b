v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Inverter on the rail} 20 -200 0 0 0.3 0.3 {}
T {L = 0.5 um keeps the off current of both devices in the picoamps at tt} 180 -130 0 0 0.2 0.2 {}
T {lvt and twice the nfet width, so that the output follows a rail still below 1 V during a cold start} 180 -70 0 0 0.2 0.2 {}
T {minimum width, so the input loads its driver with about 1 fF} 180 50 0 0 0.2 0.2 {}
C {iopin.sym} 120 -90 0 0 {name=p1 lab=vrail}
C {iopin.sym} 120 90 0 0 {name=p2 lab=vss}
C {iopin.sym} 80 -60 0 1 {name=p3 lab=in}
C {iopin.sym} 120 -30 0 0 {name=p4 lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -60 0 0 {name=M1 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -60 0 1 {name=l1 lab=vrail}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=M2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 60 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 80 60 0 0 {name=l3 lab=in}
C {lab_pin.sym} 120 30 0 1 {name=l4 lab=out}
