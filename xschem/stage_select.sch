v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Stage-select switches} -120 -620 0 0 0.4 0.4 {}
T {Stage k of rect_core sits between botk and outk. A tap switch S puts outk on the rail, a chain switch C
joins outk-1 to botk, and a ground switch G puts botk on vss.} -120 -560 0 0 0.25 0.25 {}
T {Drops 37 mV at 0.6 mA on a 1.6 V
rail, ss_cold} 150 -370 0 0 0.2 0.2 {}
T {MCN2 carries the chain low in the stack.
It drops 4 mV at 3 uA with 0.6 V of drive
and 36 mV at 0.6 mA with 0.8 V, ss_cold.
MCP2 carries it high in the stack and drops
40 mV at 0.6 mA with 1.07 V of drive, ss_cold.
Both are drawn as fingers.} 450 -170 0 0 0.2 0.2 {}
T {Drops 29 mV at 0.6 mA on a 1.6 V
rail, ss_cold} 150 100 0 0 0.2 0.2 {}
T {As MS1} 1050 -370 0 0 0.2 0.2 {}
T {As MCN2 and MCP2} 1350 -170 0 0 0.2 0.2 {}
T {As MG2} 1050 100 0 0 0.2 0.2 {}
T {As MS1} 1950 -370 0 0 0.2 0.2 {}
T {As MCN2 and MCP2} 2250 -170 0 0 0.2 0.2 {}
T {As MG2} 1950 100 0 0 0.2 0.2 {}
T {As MS1} 2850 -370 0 0 0.2 0.2 {}
N -120 -440 20 -440 {lab=vrail}
N 20 -440 130 -440 {lab=vrail}
N 130 -440 920 -440 {lab=vrail}
N 920 -440 1030 -440 {lab=vrail}
N 1030 -440 1820 -440 {lab=vrail}
N 1820 -440 1930 -440 {lab=vrail}
N 1930 -440 2720 -440 {lab=vrail}
N 2720 -440 2830 -440 {lab=vrail}
N -120 240 20 240 {lab=vss}
N 20 240 130 240 {lab=vss}
N 130 240 920 240 {lab=vss}
N 920 240 1030 240 {lab=vss}
N 1030 240 1820 240 {lab=vss}
N 1820 240 1930 240 {lab=vss}
N 20 -440 20 -350 {lab=vrail}
N 20 -320 130 -320 {lab=vrail}
N 130 -320 130 -440 {lab=vrail}
N -80 -320 -20 -320 {lab=gs1}
N 20 -290 20 -200 {lab=out1}
N 20 -200 20 -130 {lab=out1}
N 20 -200 320 -200 {lab=out1}
N 320 -200 430 -200 {lab=out1}
N 430 -200 480 -200 {lab=out1}
N 320 -200 320 -130 {lab=out1}
N 320 -100 430 -100 {lab=out1}
N 430 -100 430 -200 {lab=out1}
N -80 -100 -20 -100 {lab=gcn2}
N 220 -100 280 -100 {lab=gcp2}
N 20 -70 20 0 {lab=bot2}
N 320 -70 320 0 {lab=bot2}
N 20 0 130 0 {lab=bot2}
N 130 0 320 0 {lab=bot2}
N 320 0 480 0 {lab=bot2}
N 20 -100 130 -100 {lab=bot2}
N 130 -100 130 0 {lab=bot2}
N 20 0 20 90 {lab=bot2}
N -80 120 -20 120 {lab=gg2}
N 20 150 20 240 {lab=vss}
N 20 120 130 120 {lab=vss}
N 130 120 130 240 {lab=vss}
N 920 -440 920 -350 {lab=vrail}
N 920 -320 1030 -320 {lab=vrail}
N 1030 -320 1030 -440 {lab=vrail}
N 820 -320 880 -320 {lab=gs2}
N 920 -290 920 -200 {lab=out2}
N 920 -200 920 -130 {lab=out2}
N 920 -200 1220 -200 {lab=out2}
N 1220 -200 1330 -200 {lab=out2}
N 1330 -200 1380 -200 {lab=out2}
N 1220 -200 1220 -130 {lab=out2}
N 1220 -100 1330 -100 {lab=out2}
N 1330 -100 1330 -200 {lab=out2}
N 820 -100 880 -100 {lab=gcn3}
N 1120 -100 1180 -100 {lab=gcp3}
N 920 -70 920 0 {lab=bot3}
N 1220 -70 1220 0 {lab=bot3}
N 920 0 1030 0 {lab=bot3}
N 1030 0 1220 0 {lab=bot3}
N 1220 0 1380 0 {lab=bot3}
N 920 -100 1030 -100 {lab=bot3}
N 1030 -100 1030 0 {lab=bot3}
N 920 0 920 90 {lab=bot3}
N 820 120 880 120 {lab=gg3}
N 920 150 920 240 {lab=vss}
N 920 120 1030 120 {lab=vss}
N 1030 120 1030 240 {lab=vss}
N 1820 -440 1820 -350 {lab=vrail}
N 1820 -320 1930 -320 {lab=vrail}
N 1930 -320 1930 -440 {lab=vrail}
N 1720 -320 1780 -320 {lab=gs3}
N 1820 -290 1820 -200 {lab=out3}
N 1820 -200 1820 -130 {lab=out3}
N 1820 -200 2120 -200 {lab=out3}
N 2120 -200 2230 -200 {lab=out3}
N 2230 -200 2280 -200 {lab=out3}
N 2120 -200 2120 -130 {lab=out3}
N 2120 -100 2230 -100 {lab=out3}
N 2230 -100 2230 -200 {lab=out3}
N 1720 -100 1780 -100 {lab=gcn4}
N 2020 -100 2080 -100 {lab=gcp4}
N 1820 -70 1820 0 {lab=bot4}
N 2120 -70 2120 0 {lab=bot4}
N 1820 0 1930 0 {lab=bot4}
N 1930 0 2120 0 {lab=bot4}
N 2120 0 2280 0 {lab=bot4}
N 1820 -100 1930 -100 {lab=bot4}
N 1930 -100 1930 0 {lab=bot4}
N 1820 0 1820 90 {lab=bot4}
N 1720 120 1780 120 {lab=gg4}
N 1820 150 1820 240 {lab=vss}
N 1820 120 1930 120 {lab=vss}
N 1930 120 1930 240 {lab=vss}
N 2720 -440 2720 -350 {lab=vrail}
N 2720 -320 2830 -320 {lab=vrail}
N 2830 -320 2830 -440 {lab=vrail}
N 2620 -320 2680 -320 {lab=gs4}
N 2720 -290 2720 -200 {lab=out4}
N 2720 -200 3180 -200 {lab=out4}
C {iopin.sym} 480 -200 0 0 {name=p1 lab=out1}
C {iopin.sym} 1380 -200 0 0 {name=p2 lab=out2}
C {iopin.sym} 2280 -200 0 0 {name=p3 lab=out3}
C {iopin.sym} 3180 -200 0 0 {name=p4 lab=out4}
C {iopin.sym} 480 0 0 0 {name=p5 lab=bot2}
C {iopin.sym} 1380 0 0 0 {name=p6 lab=bot3}
C {iopin.sym} 2280 0 0 0 {name=p7 lab=bot4}
C {iopin.sym} -120 -440 0 1 {name=p8 lab=vrail}
C {iopin.sym} -120 240 0 1 {name=p9 lab=vss}
C {ipin.sym} -80 -320 0 0 {name=p10 lab=gs1}
C {ipin.sym} 820 -320 0 0 {name=p11 lab=gs2}
C {ipin.sym} 1720 -320 0 0 {name=p12 lab=gs3}
C {ipin.sym} 2620 -320 0 0 {name=p13 lab=gs4}
C {ipin.sym} -80 -100 0 0 {name=p14 lab=gcn2}
C {ipin.sym} 820 -100 0 0 {name=p15 lab=gcn3}
C {ipin.sym} 1720 -100 0 0 {name=p16 lab=gcn4}
C {ipin.sym} 220 -100 0 0 {name=p17 lab=gcp2}
C {ipin.sym} 1120 -100 0 0 {name=p18 lab=gcp3}
C {ipin.sym} 2020 -100 0 0 {name=p19 lab=gcp4}
C {ipin.sym} -80 120 0 0 {name=p20 lab=gg2}
C {ipin.sym} 820 120 0 0 {name=p21 lab=gg3}
C {ipin.sym} 1720 120 0 0 {name=p22 lab=gg4}
C {sky130_fd_pr/pfet_01v8.sym} 0 -320 2 1 {name=MS1 W=60 L=0.15 nf=6 mult=1 ad=8.7 as=11.6 pd=61.74 ps=82.32 nrd=0.0048 nrs=0.0048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 -320 2 1 {name=MS2 W=60 L=0.15 nf=6 mult=1 ad=8.7 as=11.6 pd=61.74 ps=82.32 nrd=0.0048 nrs=0.0048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -320 2 1 {name=MS3 W=60 L=0.15 nf=6 mult=1 ad=8.7 as=11.6 pd=61.74 ps=82.32 nrd=0.0048 nrs=0.0048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -320 2 1 {name=MS4 W=60 L=0.15 nf=6 mult=1 ad=8.7 as=11.6 pd=61.74 ps=82.32 nrd=0.0048 nrs=0.0048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=MCN2 W=80 L=0.15 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.0036 nrs=0.0036 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MCP2 W=200 L=0.15 nf=20 mult=1 ad=29 as=31.9 pd=205.8 ps=226.38 nrd=0.0014 nrs=0.0014 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -100 0 0 {name=MCN3 W=80 L=0.15 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.0036 nrs=0.0036 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MCP3 W=200 L=0.15 nf=20 mult=1 ad=29 as=31.9 pd=205.8 ps=226.38 nrd=0.0014 nrs=0.0014 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -100 0 0 {name=MCN4 W=80 L=0.15 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.0036 nrs=0.0036 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -100 0 0 {name=MCP4 W=200 L=0.15 nf=20 mult=1 ad=29 as=31.9 pd=205.8 ps=226.38 nrd=0.0014 nrs=0.0014 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MG2 W=15 L=0.15 nf=2 mult=1 ad=2.175 as=4.35 pd=15.58 ps=31.16 nrd=0.0193 nrs=0.0193 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 120 0 0 {name=MG3 W=15 L=0.15 nf=2 mult=1 ad=2.175 as=4.35 pd=15.58 ps=31.16 nrd=0.0193 nrs=0.0193 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 120 0 0 {name=MG4 W=15 L=0.15 nf=2 mult=1 ad=2.175 as=4.35 pd=15.58 ps=31.16 nrd=0.0193 nrs=0.0193 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
