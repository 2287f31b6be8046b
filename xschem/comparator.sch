v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator with hysteresis} -260 -680 0 0 0.4 0.4 {}
T {Three fingers of the pair in series join
the inp side while out is high. A sixth of
the inp side lowers the falling threshold
by about 7 mV, 33 mV of rail at the
rail-good tap, and the fingers track the
pair over the corners. M6 switches them.} -260 -560 0 0 0.2 0.2 {}
T {Load diode and mirror. The load's share
of the offset falls as 1/L, but L = 10 um
made the rail-good edge about 30 ns slower.} 200 -560 0 0 0.2 0.2 {}
T {lvt, so that it still switches on a 1 V
rail. L = 2 um puts the trip far enough
below the rail that M14 stays saturated
at ff_hot, where L = 1 um moved both
thresholds up by 6 mV at the tap.} 760 -560 0 0 0.2 0.2 {}
T {Enable inverter, lvt
pull-up for a 1 V rail
at ss_cold} 1080 -560 0 0 0.2 0.2 {}
T {NOR. out is high only while o2 is low
and en is high. lvt pull-ups, because two
regular pfets in series barely conduct
at 1.1 V, ss_cold. lvt pull-downs, so that
they hold out low against the pull-ups'
leakage on a 0.45 V rail at ff_hot.} 1400 -560 0 0 0.2 0.2 {}
T {Natives, so that the 0.28 V common mode
leaves the tail its headroom. Two fingers
of 2.1/7.6 um a side, 32 um2 for about
1.5 mV of pair mismatch at the tap. The
shared drain keeps n1 and o1 small.} 300 -160 0 0 0.2 0.2 {}
T {Six nbias units, about 170 nA at tt.
0.42/1 um has the W/L of 0.84/2 um at
a quarter of the gate, so that nbias
settles within the start-up of the
reference.} 100 490 0 0 0.2 0.2 {}
T {One nbias unit, so that
o2 falls within about
0.1 us} 760 490 0 0 0.2 0.2 {}
T {M22 holds out low while
en is low or the rail is
too low.} 1640 490 0 0 0.2 0.2 {}
N -260 -400 170 -400 {lab=vrail}
N 170 -400 280 -400 {lab=vrail}
N 280 -400 620 -400 {lab=vrail}
N 620 -400 730 -400 {lab=vrail}
N 730 -400 900 -400 {lab=vrail}
N 900 -400 1010 -400 {lab=vrail}
N 1010 -400 1200 -400 {lab=vrail}
N 1200 -400 1310 -400 {lab=vrail}
N 1310 -400 1500 -400 {lab=vrail}
N 1500 -400 1610 -400 {lab=vrail}
N -260 440 150 440 {lab=vss}
N 150 440 240 440 {lab=vss}
N 240 440 350 440 {lab=vss}
N 350 440 390 440 {lab=vss}
N 390 440 620 440 {lab=vss}
N 620 440 730 440 {lab=vss}
N 730 440 900 440 {lab=vss}
N 900 440 1010 440 {lab=vss}
N 1010 440 1200 440 {lab=vss}
N 1200 440 1310 440 {lab=vss}
N 1310 440 1500 440 {lab=vss}
N 1500 440 1610 440 {lab=vss}
N 1610 440 1800 440 {lab=vss}
N 1800 440 1910 440 {lab=vss}
N 280 -400 280 -330 {lab=vrail}
N 280 -300 170 -300 {lab=vrail}
N 170 -300 170 -400 {lab=vrail}
N 620 -400 620 -330 {lab=vrail}
N 620 -300 730 -300 {lab=vrail}
N 730 -300 730 -400 {lab=vrail}
N 320 -300 340 -300 {lab=n1}
N 340 -300 580 -300 {lab=n1}
N 340 -300 340 -220 {lab=n1}
N 280 -270 280 -220 {lab=n1}
N 40 -220 280 -220 {lab=n1}
N 280 -220 340 -220 {lab=n1}
N 280 -220 280 130 {lab=n1}
N 40 -220 40 -170 {lab=n1}
N 620 -270 620 -200 {lab=o1}
N 620 -200 620 130 {lab=o1}
N 620 -200 860 -200 {lab=o1}
N -40 -140 0 -140 {lab=out}
N 40 -110 40 -70 {lab=hd}
N 40 -10 40 30 {lab=h1}
N 40 90 40 130 {lab=h2}
N 40 190 40 260 {lab=tail}
N 40 -140 150 -140 {lab=vss}
N 40 -40 150 -40 {lab=vss}
N 40 60 150 60 {lab=vss}
N 40 160 150 160 {lab=vss}
N 150 -140 150 -40 {lab=vss}
N 150 -40 150 60 {lab=vss}
N 150 60 150 160 {lab=vss}
N 150 160 150 440 {lab=vss}
N -200 -40 -40 -40 {lab=inp}
N -40 -40 0 -40 {lab=inp}
N -40 -40 -40 60 {lab=inp}
N -40 60 -40 160 {lab=inp}
N -40 160 -40 220 {lab=inp}
N -40 60 0 60 {lab=inp}
N -40 160 0 160 {lab=inp}
N -40 220 200 220 {lab=inp}
N 200 220 200 160 {lab=inp}
N 200 160 240 160 {lab=inp}
N 500 160 580 160 {lab=inn}
N 40 260 240 260 {lab=tail}
N 240 260 280 260 {lab=tail}
N 280 260 620 260 {lab=tail}
N 280 190 280 260 {lab=tail}
N 620 190 620 260 {lab=tail}
N 240 260 240 310 {lab=tail}
N 280 160 390 160 {lab=vss}
N 390 160 390 440 {lab=vss}
N 620 160 730 160 {lab=vss}
N 730 160 730 440 {lab=vss}
N -200 340 200 340 {lab=nbias}
N 240 370 240 440 {lab=vss}
N 240 340 350 340 {lab=vss}
N 350 340 350 440 {lab=vss}
N 900 -400 900 -230 {lab=vrail}
N 900 -200 1010 -200 {lab=vrail}
N 1010 -200 1010 -400 {lab=vrail}
N 900 -170 900 40 {lab=o2}
N 900 40 900 270 {lab=o2}
N 820 300 860 300 {lab=nbias}
N 900 330 900 440 {lab=vss}
N 900 300 1010 300 {lab=vss}
N 1010 300 1010 440 {lab=vss}
N 900 40 1380 40 {lab=o2}
N 1380 -200 1380 40 {lab=o2}
N 1380 40 1380 300 {lab=o2}
N 1380 -200 1460 -200 {lab=o2}
N 1380 300 1460 300 {lab=o2}
N 1060 120 1120 120 {lab=en}
N 1120 -200 1120 120 {lab=en}
N 1120 120 1120 300 {lab=en}
N 1120 -200 1160 -200 {lab=en}
N 1120 300 1160 300 {lab=en}
N 1200 -400 1200 -230 {lab=vrail}
N 1200 -200 1310 -200 {lab=vrail}
N 1310 -200 1310 -400 {lab=vrail}
N 1200 330 1200 440 {lab=vss}
N 1200 300 1310 300 {lab=vss}
N 1310 300 1310 440 {lab=vss}
N 1200 -170 1200 -80 {lab=enb}
N 1200 -80 1200 200 {lab=enb}
N 1200 200 1200 270 {lab=enb}
N 1200 -80 1460 -80 {lab=enb}
N 1200 200 1700 200 {lab=enb}
N 1700 200 1700 300 {lab=enb}
N 1700 300 1760 300 {lab=enb}
N 1500 -400 1500 -230 {lab=vrail}
N 1500 -200 1610 -200 {lab=vrail}
N 1610 -200 1610 -400 {lab=vrail}
N 1500 -80 1610 -80 {lab=vrail}
N 1610 -80 1610 -200 {lab=vrail}
N 1500 -170 1500 -110 {lab=nm}
N 1500 -50 1500 0 {lab=out}
N 1500 0 1500 270 {lab=out}
N 1500 0 1800 0 {lab=out}
N 1800 0 1980 0 {lab=out}
N 1800 0 1800 270 {lab=out}
N 1500 330 1500 440 {lab=vss}
N 1500 300 1610 300 {lab=vss}
N 1610 300 1610 440 {lab=vss}
N 1800 330 1800 440 {lab=vss}
N 1800 300 1910 300 {lab=vss}
N 1910 300 1910 440 {lab=vss}
C {iopin.sym} -260 -400 0 1 {name=p1 lab=vrail}
C {iopin.sym} -260 440 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -40 0 0 {name=p3 lab=inp}
C {ipin.sym} 500 160 0 0 {name=p4 lab=inn}
C {ipin.sym} -200 340 0 0 {name=p5 lab=nbias}
C {ipin.sym} 1060 120 0 0 {name=p6 lab=en}
C {opin.sym} 1980 0 0 0 {name=p7 lab=out}
C {lab_pin.sym} -40 -140 0 0 {name=l1 lab=out}
C {lab_pin.sym} 820 300 0 0 {name=l2 lab=nbias}
C {lab_wire.sym} 200 -220 0 0 {name=l3 lab=n1}
C {lab_wire.sym} 760 -200 0 0 {name=l4 lab=o1}
C {lab_wire.sym} 40 -90 3 0 {name=l5 lab=hd}
C {lab_wire.sym} 40 10 3 0 {name=l6 lab=h1}
C {lab_wire.sym} 40 110 3 0 {name=l7 lab=h2}
C {lab_wire.sym} 480 260 0 0 {name=l8 lab=tail}
C {lab_wire.sym} 1060 40 0 0 {name=l9 lab=o2}
C {lab_wire.sym} 1280 -80 0 0 {name=l10 lab=enb}
C {lab_wire.sym} 1500 -140 3 0 {name=l11 lab=nm}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 20 -40 0 0 {name=M3 W=2.1 L=7.6 nf=1 mult=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 nrd=0.1381 nrs=0.1381 sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 20 60 0 0 {name=M4 W=2.1 L=7.6 nf=1 mult=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 nrd=0.1381 nrs=0.1381 sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 20 160 0 0 {name=M5 W=2.1 L=7.6 nf=1 mult=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 nrd=0.1381 nrs=0.1381 sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 20 -140 0 0 {name=M6 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 340 0 0 {name=M7,M8,M9,M10,M11,M12 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 1 {name=M13 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=M14 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -200 0 0 {name=M15 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 300 0 0 {name=M16 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 -200 0 0 {name=M17 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 300 0 0 {name=M18 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 -200 0 0 {name=M19 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 -80 0 0 {name=M20 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 300 0 0 {name=M21 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1780 300 0 0 {name=M22 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 260 160 0 0 {name=M1 W=4.2 L=7.6 nf=2 mult=1 ad=0.609 as=1.218 pd=4.78 ps=9.56 nrd=0.069 nrs=0.069 sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 600 160 0 0 {name=M2 W=4.2 L=7.6 nf=2 mult=1 ad=0.609 as=1.218 pd=4.78 ps=9.56 nrd=0.069 nrs=0.069 sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
