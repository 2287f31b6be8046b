v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cross-connected bridge stage} 0 -340 0 0 0.4 0.4 {}
T {Coupling, about 1 pF, over ten times
the device capacitance at a and b.
Bottom plate (c1) on the driven RF side.} 20 -220 0 0 0.2 0.2 {}
T {As C1} 320 90 0 0 0.2 0.2 {}
T {Six times the width of M1,
because the pfet's threshold
and mobility limit conduction
at 0.3 V a stage. Four fingers.} 545 -225 0 0 0.2 0.2 {}
T {Least input Q at -12 dBm of
the sizes tried with M3, so the
least matching loss. Two fingers.} 545 95 0 0 0.2 0.2 {}
T {As M3} 885 -225 0 0 0.2 0.2 {}
T {As M1} 885 95 0 0 0.2 0.2 {}
T {Storage. The stages' pulses pass through
the stack, so it only smooths a tapped or
parked stage.} 1180 -20 0 0 0.2 0.2 {}
T {vss is the substrate.
No device of the stage
connects to it.} 140 300 0 0 0.2 0.2 {}
N 40 -60 130 -60 {lab=rf_p}
N 40 60 250 60 {lab=rf_n}
N 190 -60 440 -60 {lab=a}
N 440 -60 720 -60 {lab=a}
N 440 -130 440 -60 {lab=a}
N 440 -60 440 130 {lab=a}
N 720 -160 720 -60 {lab=a}
N 720 -60 720 160 {lab=a}
N 720 -160 740 -160 {lab=a}
N 720 160 740 160 {lab=a}
N 310 60 380 60 {lab=b}
N 380 60 780 60 {lab=b}
N 380 -160 380 60 {lab=b}
N 380 60 380 160 {lab=b}
N 380 -160 400 -160 {lab=b}
N 380 160 400 160 {lab=b}
N 780 -130 780 60 {lab=b}
N 780 60 780 130 {lab=b}
N 440 -240 530 -240 {lab=top}
N 530 -240 780 -240 {lab=top}
N 780 -240 870 -240 {lab=top}
N 870 -240 1080 -240 {lab=top}
N 1080 -240 1200 -240 {lab=top}
N 440 -240 440 -190 {lab=top}
N 440 -160 530 -160 {lab=top}
N 530 -160 530 -240 {lab=top}
N 780 -240 780 -190 {lab=top}
N 780 -160 870 -160 {lab=top}
N 870 -160 870 -240 {lab=top}
N 1080 -240 1080 -30 {lab=top}
N 40 240 440 240 {lab=bot}
N 440 240 530 240 {lab=bot}
N 530 240 780 240 {lab=bot}
N 780 240 870 240 {lab=bot}
N 870 240 1080 240 {lab=bot}
N 440 190 440 240 {lab=bot}
N 440 160 530 160 {lab=bot}
N 530 160 530 240 {lab=bot}
N 780 190 780 240 {lab=bot}
N 780 160 870 160 {lab=bot}
N 870 160 870 240 {lab=bot}
N 1080 30 1080 240 {lab=bot}
C {ipin.sym} 40 -60 0 0 {name=p1 lab=rf_p}
C {ipin.sym} 40 60 0 0 {name=p2 lab=rf_n}
C {iopin.sym} 40 240 0 1 {name=p3 lab=bot}
C {iopin.sym} 1200 -240 0 0 {name=p4 lab=top}
C {iopin.sym} 40 320 0 1 {name=p5 lab=vss}
C {lab_wire.sym} 330 -60 0 0 {name=l1 lab=a}
C {lab_wire.sym} 350 60 0 0 {name=l2 lab=b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -60 1 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 60 1 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 160 0 0 {name=M1 W=4 L=0.15 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 160 0 0 {name=M2 W=4 L=0.15 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 420 -160 0 0 {name=M3 W=24 L=0.15 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 760 -160 0 0 {name=M4 W=24 L=0.15 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 0 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
