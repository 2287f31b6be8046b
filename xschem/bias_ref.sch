v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Self-biased reference} -100 -900 0 0 0.4 0.4 {}
T {Current loop. PMOS units of 0.84/2 um, short, so that pg carries little
gate charge and the loop settles within 1 us. NMOS units of 0.42/1 um,
the W/L of 0.84/2 um at a quarter of the gate, which takes about 0.1 us
off the settling at ss_cold. M4, M5, M39 and M40 make K = 4, which has
loop gain 4 at low current and settles about twice as fast as K = 2.
M6 and M41 are natives in strong inversion under vref. Together they set
about 40 nA from 45 mV, independent of the rail.} -100 -800 0 0 0.2 0.2 {}
T {vref, a native over a regular device in one current.
M30 is 1.5 units, about 50 nA, so that vref settles
in about 0.2 us. The natives are 2 x 40 um2 for about
0.7 mV of mismatch. The regular halves are 2 x 5 um2.
At this density and L = 2.5 um vref drifts under
0.3 mV over 0 to 70 C and moves 5 mV from ss to ff,
against 7.6 mV with L = 4 um.} 480 -800 0 0 0.2 0.2 {}
T {One unit into a separate diode,
so that the tails on nbias do not
load the loop. The diode is the
0.42/1 um unit of the comparator
tails.} 960 -800 0 0 0.2 0.2 {}
T {pbias, the same pair at equal density. M35 is
a half unit, since pbias only biases the clamp.
M36, a native at zero gate drive, starts pbias
before the loop runs, so that the clamp trigger
is never unbiased. M38 is regular at the
native's density, so pbias rises about 0.3 mV/K.} 1300 -800 0 0 0.2 0.2 {}
T {Start-up. The L = 16 um limiters M7 and M9 hold the injection into nb
and av to a few hundred nA. The switches are small, so that their gate
charge hardly kicks nb when start falls. M42 also charges nbias, which
carries the gates of fourteen tail units and would otherwise slew for
microseconds. av must be up before M6 can carry the loop. M11 pulls pg,
so that every PMOS copy starts at once, through the 0.42/3 um limiters
M12 and M13. A pull this strong brings the loop up before av, where
L = 16 um left it to crawl at ss_cold.} 1860 -800 0 0 0.2 0.2 {}
T {av detector. M18 is a quarter unit. M19 is lvt and
halved with M18, so it sinks far more than M18 once
av is near 0.5 V and nothing at 0.3 V. C1 couples apn
up with the rail ramp, 9 fF against its 3 fF of gates.
Without it start fell, rose again and overdrove the
loop at ss_cold. Bottom plate (c1) on the rail.} 2940 -800 0 0 0.2 0.2 {}
T {Running detector. One PMOS unit against an
eighth NMOS unit, so lp is high whenever the
loop runs. A quarter unit drew 16 nA against
the 0.42/1 um NMOS unit. The native leaker
M17 holds lp low against PMOS leakage while
the loop is off, even at ss_cold, and stays
far below one PMOS unit at ff_hot.} 3540 -800 0 0 0.2 0.2 {}
T {NAND. start stays high until the loop
runs and av is up. lvt pull-ups, so
that start reaches the rail at ss_cold
on a 1 V rail.} 4080 -800 0 0 0.2 0.2 {}
T {Headroom detector. The loop runs from
about 0.35 V of rail, where nbias sits
within 50 mV of the rail and the
comparators cannot resolve. hd rises
once vd and an lvt drop fit under the
rail, about 0.86 V at ss_cold and 0.6 V
at ff_hot. M44 copies the vref branch's
current from av, because a gate on nbias
slowed nbias's settling by 0.1 us.} 4860 -800 0 0 0.2 0.2 {}
T {vd, the pbias pair again at a
half unit. With M43's gate on vref,
a rail step coupled into vref and
slowed the POR's falling edge from
0.35 to 0.53 us at tt. A native at
zero gate drive charged ad too
slowly at ss_cold, and M43 held
vd up from the rail.} 4560 -800 0 0 0.2 0.2 {}
T {ref_ok is high only while
start is low and hd is high.} 5460 -800 0 0 0.2 0.2 {}
N -100 -500 5720 -500 {lab=vrail}
N -100 400 5720 400 {lab=vss}
N 120 -500 120 -430 {lab=vrail}
N 120 -400 230 -400 {lab=vrail}
N 230 -400 230 -460 {lab=vrail}
N 230 -460 120 -460 {lab=vrail}
N 80 -400 60 -400 {lab=pg}
N 60 -400 60 -320 {lab=pg}
N 60 -320 1360 -320 {lab=pg}
N 120 -370 120 -320 {lab=pg}
N 120 -320 120 -150 {lab=pg}
N 120 -120 10 -120 {lab=vss}
N 10 -120 10 400 {lab=vss}
N 120 -90 120 -10 {lab=x}
N 120 20 10 20 {lab=vss}
N 120 50 120 110 {lab=r1}
N 120 140 10 140 {lab=vss}
N 120 170 120 400 {lab=vss}
N 160 20 190 20 {lab=vref}
N 160 140 190 140 {lab=vref}
N 190 -40 190 140 {lab=vref}
N 190 -40 620 -40 {lab=vref}
N 620 -40 800 -40 {lab=vref}
N 320 -500 320 -430 {lab=vrail}
N 320 -400 430 -400 {lab=vrail}
N 430 -400 430 -460 {lab=vrail}
N 430 -460 320 -460 {lab=vrail}
N 280 -400 260 -400 {lab=pg}
N 260 -400 260 -320 {lab=pg}
N 320 -370 320 -150 {lab=nb}
N 160 -120 280 -120 {lab=nb}
N 260 -120 260 -200 {lab=nb}
N 260 -200 320 -200 {lab=nb}
N 320 -90 320 400 {lab=vss}
N 320 -120 430 -120 {lab=vss}
N 430 -120 430 -60 {lab=vss}
N 430 -60 320 -60 {lab=vss}
N 620 -500 620 -430 {lab=vrail}
N 620 -400 730 -400 {lab=vrail}
N 730 -400 730 -460 {lab=vrail}
N 730 -460 620 -460 {lab=vrail}
N 580 -400 560 -400 {lab=pg}
N 560 -400 560 -320 {lab=pg}
N 620 -370 620 -130 {lab=av}
N 620 -100 510 -100 {lab=vss}
N 510 -100 510 400 {lab=vss}
N 660 -100 680 -100 {lab=av}
N 680 -170 680 20 {lab=av}
N 680 -170 620 -170 {lab=av}
N 660 20 680 20 {lab=av}
N 620 -70 620 -10 {lab=vref}
N 620 20 510 20 {lab=vss}
N 620 50 620 400 {lab=vss}
N 1020 -500 1020 -430 {lab=vrail}
N 1020 -400 1130 -400 {lab=vrail}
N 1130 -400 1130 -460 {lab=vrail}
N 1130 -460 1020 -460 {lab=vrail}
N 980 -400 960 -400 {lab=pg}
N 960 -400 960 -320 {lab=pg}
N 1020 -370 1020 -130 {lab=nbias}
N 980 -100 960 -100 {lab=nbias}
N 960 -100 960 -170 {lab=nbias}
N 960 -170 1020 -170 {lab=nbias}
N 1020 -170 1160 -170 {lab=nbias}
N 1020 -70 1020 400 {lab=vss}
N 1020 -100 1130 -100 {lab=vss}
N 1130 -100 1130 -40 {lab=vss}
N 1130 -40 1020 -40 {lab=vss}
N 1420 -500 1420 -430 {lab=vrail}
N 1420 -400 1530 -400 {lab=vrail}
N 1530 -400 1530 -460 {lab=vrail}
N 1530 -460 1420 -460 {lab=vrail}
N 1380 -400 1360 -400 {lab=pg}
N 1360 -400 1360 -320 {lab=pg}
N 1420 -370 1420 -90 {lab=ap}
N 1380 -60 1340 -60 {lab=ap}
N 1360 -60 1360 -130 {lab=ap}
N 1360 -130 1420 -130 {lab=ap}
N 1340 -60 1340 60 {lab=ap}
N 1340 60 1380 60 {lab=ap}
N 1420 -30 1420 30 {lab=pbias}
N 1420 0 1600 0 {lab=pbias}
N 1420 90 1420 400 {lab=vss}
N 1420 60 1530 60 {lab=vss}
N 1530 60 1530 120 {lab=vss}
N 1530 120 1420 120 {lab=vss}
N 1420 -60 1530 -60 {lab=vss}
N 1530 -60 1530 60 {lab=vss}
N 1620 -500 1620 -230 {lab=vrail}
N 1620 -170 1620 -130 {lab=ap}
N 1420 -130 1620 -130 {lab=ap}
N 1580 -200 1560 -200 {lab=ap}
N 1560 -200 1560 -130 {lab=ap}
N 1620 -200 1730 -200 {lab=vss}
N 1730 -200 1730 400 {lab=vss}
N 2120 -500 2120 -430 {lab=vrail}
N 2080 -400 2060 -400 {lab=vrail}
N 2060 -400 2060 -460 {lab=vrail}
N 2060 -460 2120 -460 {lab=vrail}
N 2120 -370 2120 -250 {lab=s1}
N 2120 -300 1960 -300 {lab=s1}
N 1960 -300 1960 -250 {lab=s1}
N 2120 -400 2230 -400 {lab=vss}
N 2230 -400 2230 400 {lab=vss}
N 2120 -220 2230 -220 {lab=vss}
N 2000 -220 2080 -220 {lab=start}
N 2120 -190 2120 -150 {lab=nb}
N 1960 -220 1850 -220 {lab=vss}
N 1850 -220 1850 400 {lab=vss}
N 1960 -190 1960 -150 {lab=nbias}
N 2420 -500 2420 -430 {lab=vrail}
N 2380 -400 2360 -400 {lab=vrail}
N 2360 -400 2360 -460 {lab=vrail}
N 2360 -460 2420 -460 {lab=vrail}
N 2420 -370 2420 -250 {lab=s2}
N 2420 -400 2530 -400 {lab=vss}
N 2530 -400 2530 400 {lab=vss}
N 2420 -220 2530 -220 {lab=vss}
N 2360 -220 2380 -220 {lab=start}
N 2420 -190 2420 -150 {lab=av}
N 2720 -250 2720 -290 {lab=pg}
N 2660 -220 2680 -220 {lab=start}
N 2720 -190 2720 -30 {lab=s3}
N 2720 -220 2830 -220 {lab=vss}
N 2830 -220 2830 400 {lab=vss}
N 2720 0 2610 0 {lab=vss}
N 2610 0 2610 400 {lab=vss}
N 2720 30 2720 90 {lab=s4}
N 2720 120 2610 120 {lab=vss}
N 2720 150 2720 400 {lab=vss}
N 2780 -500 2780 120 {lab=vrail}
N 2760 0 2780 0 {lab=vrail}
N 2760 120 2780 120 {lab=vrail}
N 3020 -500 3020 -430 {lab=vrail}
N 3020 -400 3130 -400 {lab=vrail}
N 3130 -400 3130 -460 {lab=vrail}
N 3130 -460 3020 -460 {lab=vrail}
N 2960 -400 2980 -400 {lab=pg}
N 3020 -370 3020 -130 {lab=apn}
N 3020 -300 3200 -300 {lab=apn}
N 3200 -300 3300 -300 {lab=apn}
N 2960 -100 2980 -100 {lab=av}
N 3020 -70 3020 400 {lab=vss}
N 3020 -100 3130 -100 {lab=vss}
N 3130 -100 3130 -40 {lab=vss}
N 3130 -40 3020 -40 {lab=vss}
N 3200 -500 3200 -360 {lab=vrail}
N 3380 -500 3380 -430 {lab=vrail}
N 3380 -400 3490 -400 {lab=vrail}
N 3490 -400 3490 -460 {lab=vrail}
N 3490 -460 3380 -460 {lab=vrail}
N 3300 -400 3300 -100 {lab=apn}
N 3300 -400 3340 -400 {lab=apn}
N 3300 -100 3340 -100 {lab=apn}
N 3380 -370 3380 -130 {lab=apnb}
N 3380 -70 3380 400 {lab=vss}
N 3380 -100 3490 -100 {lab=vss}
N 3490 -100 3490 -40 {lab=vss}
N 3490 -40 3380 -40 {lab=vss}
N 3380 -200 4040 -200 {lab=apnb}
N 3620 -500 3620 -430 {lab=vrail}
N 3620 -400 3730 -400 {lab=vrail}
N 3730 -400 3730 -460 {lab=vrail}
N 3730 -460 3620 -460 {lab=vrail}
N 3560 -400 3580 -400 {lab=pg}
N 3620 -370 3620 -130 {lab=lp}
N 3620 -240 4060 -240 {lab=lp}
N 3580 -100 3560 -100 {lab=nb}
N 3560 -100 3560 20 {lab=nb}
N 3560 20 3580 20 {lab=nb}
N 3540 -40 3560 -40 {lab=nb}
N 3620 -70 3620 -10 {lab=d2}
N 3620 50 3620 400 {lab=vss}
N 3620 20 3730 20 {lab=vss}
N 3730 20 3730 80 {lab=vss}
N 3730 80 3620 80 {lab=vss}
N 3620 -100 3730 -100 {lab=vss}
N 3730 -100 3730 20 {lab=vss}
N 3820 -190 3820 -240 {lab=lp}
N 3780 -160 3760 -160 {lab=vss}
N 3760 -160 3760 -100 {lab=vss}
N 3760 -100 3820 -100 {lab=vss}
N 3820 -130 3820 400 {lab=vss}
N 3820 -160 3930 -160 {lab=vss}
N 3930 -160 3930 -100 {lab=vss}
N 3930 -100 3820 -100 {lab=vss}
N 4120 -500 4120 -430 {lab=vrail}
N 4120 -400 4230 -400 {lab=vrail}
N 4230 -400 4230 -460 {lab=vrail}
N 4230 -460 4120 -460 {lab=vrail}
N 4040 -400 4080 -400 {lab=apnb}
N 4320 -500 4320 -430 {lab=vrail}
N 4320 -400 4430 -400 {lab=vrail}
N 4430 -400 4430 -460 {lab=vrail}
N 4430 -460 4320 -460 {lab=vrail}
N 4260 -400 4280 -400 {lab=lp}
N 4260 -320 4260 -400 {lab=lp}
N 4060 -320 4260 -320 {lab=lp}
N 4040 -400 4040 -40 {lab=apnb}
N 4040 -40 4080 -40 {lab=apnb}
N 4060 -320 4060 -160 {lab=lp}
N 4060 -160 4080 -160 {lab=lp}
N 4120 -370 4120 -190 {lab=start}
N 4320 -370 4320 -250 {lab=start}
N 4120 -250 4480 -250 {lab=start}
N 4620 -500 4620 -430 {lab=vrail}
N 4540 -400 4580 -400 {lab=pg}
N 4620 -400 4730 -400 {lab=vrail}
N 4730 -400 4730 -460 {lab=vrail}
N 4730 -460 4620 -460 {lab=vrail}
N 4620 -370 4620 -300 {lab=ad}
N 4620 -300 4620 -270 {lab=ad}
N 4560 -300 4620 -300 {lab=ad}
N 4560 -300 4560 -240 {lab=ad}
N 4560 -240 4580 -240 {lab=ad}
N 4560 -240 4560 -100 {lab=ad}
N 4560 -100 4580 -100 {lab=ad}
N 4620 -240 4680 -240 {lab=vss}
N 4620 -210 4620 -170 {lab=vd}
N 4620 -170 4620 -130 {lab=vd}
N 4620 -170 4780 -170 {lab=vd}
N 4780 -170 4780 -400 {lab=vd}
N 4620 -70 4620 400 {lab=vss}
N 4620 -100 4730 -100 {lab=vss}
N 4730 -100 4730 -40 {lab=vss}
N 4730 -40 4620 -40 {lab=vss}
N 4120 -130 4120 -70 {lab=g3}
N 4120 -10 4120 400 {lab=vss}
N 4120 -40 4230 -40 {lab=vss}
N 4230 -40 4230 20 {lab=vss}
N 4230 20 4120 20 {lab=vss}
N 4120 -160 4230 -160 {lab=vss}
N 4230 -160 4230 -40 {lab=vss}
N 4920 -500 4920 -430 {lab=vrail}
N 4920 -400 5030 -400 {lab=vrail}
N 5030 -400 5030 -460 {lab=vrail}
N 5030 -460 4920 -460 {lab=vrail}
N 4780 -400 4880 -400 {lab=vd}
N 4840 -100 4880 -100 {lab=av}
N 4920 -370 4920 -130 {lab=hd}
N 4920 -250 5140 -250 {lab=hd}
N 5140 -400 5140 -100 {lab=hd}
N 5140 -400 5180 -400 {lab=hd}
N 5140 -100 5180 -100 {lab=hd}
N 5220 -500 5220 -430 {lab=vrail}
N 5220 -400 5330 -400 {lab=vrail}
N 5330 -400 5330 -460 {lab=vrail}
N 5330 -460 5220 -460 {lab=vrail}
N 5220 -370 5220 -130 {lab=hdb}
N 5220 -250 5360 -250 {lab=hdb}
N 5220 -70 5220 400 {lab=vss}
N 5220 -100 5330 -100 {lab=vss}
N 5330 -100 5330 -40 {lab=vss}
N 5330 -40 5220 -40 {lab=vss}
N 5520 -500 5520 -430 {lab=vrail}
N 5520 -400 5630 -400 {lab=vrail}
N 5630 -300 5630 -460 {lab=vrail}
N 5630 -460 5520 -460 {lab=vrail}
N 5520 -300 5630 -300 {lab=vrail}
N 5520 -370 5520 -330 {lab=rn}
N 5440 -400 5480 -400 {lab=start}
N 5440 -300 5480 -300 {lab=hdb}
N 5520 -270 5520 -130 {lab=ref_ok}
N 5520 -190 5720 -190 {lab=ref_ok}
N 5720 -190 5720 -130 {lab=ref_ok}
N 5720 -190 5860 -190 {lab=ref_ok}
N 5440 -100 5480 -100 {lab=start}
N 5640 -100 5680 -100 {lab=hdb}
N 5520 -70 5520 400 {lab=vss}
N 5520 -100 5610 -100 {lab=vss}
N 5610 -100 5610 -40 {lab=vss}
N 5610 -40 5520 -40 {lab=vss}
N 5720 -70 5720 400 {lab=vss}
N 5720 -100 5810 -100 {lab=vss}
N 5810 -100 5810 -40 {lab=vss}
N 5810 -40 5720 -40 {lab=vss}
N 4920 -70 4920 400 {lab=vss}
N 4920 -100 5030 -100 {lab=vss}
N 5030 -100 5030 -40 {lab=vss}
N 5030 -40 4920 -40 {lab=vss}
C {iopin.sym} -100 -500 0 1 {name=p1 lab=vrail}
C {iopin.sym} -100 400 0 1 {name=p2 lab=vss}
C {opin.sym} 800 -40 0 0 {name=p3 lab=vref}
C {opin.sym} 1160 -170 0 0 {name=p4 lab=nbias}
C {opin.sym} 1600 0 0 0 {name=p5 lab=pbias}
C {opin.sym} 5860 -190 0 0 {name=p6 lab=ref_ok}
C {lab_wire.sym} 200 -320 0 0 {name=l1 lab=pg}
C {lab_wire.sym} 300 -200 0 0 {name=l2 lab=nb}
C {lab_wire.sym} 120 -50 3 0 {name=l3 lab=x}
C {lab_wire.sym} 120 80 3 0 {name=l4 lab=r1}
C {lab_wire.sym} 660 -170 0 0 {name=l5 lab=av}
C {lab_wire.sym} 1500 -130 0 0 {name=l6 lab=ap}
C {lab_wire.sym} 2060 -300 0 0 {name=l7 lab=s1}
C {lab_wire.sym} 2040 -220 0 0 {name=l8 lab=start}
C {lab_pin.sym} 2120 -150 0 1 {name=l9 lab=nb}
C {lab_pin.sym} 1960 -150 0 0 {name=l10 lab=nbias}
C {lab_wire.sym} 2420 -300 3 0 {name=l11 lab=s2}
C {lab_pin.sym} 2360 -220 0 0 {name=l12 lab=start}
C {lab_pin.sym} 2420 -150 0 1 {name=l13 lab=av}
C {lab_pin.sym} 2720 -290 0 1 {name=l14 lab=pg}
C {lab_pin.sym} 2660 -220 0 0 {name=l15 lab=start}
C {lab_wire.sym} 2720 -100 3 0 {name=l16 lab=s3}
C {lab_wire.sym} 2720 60 3 0 {name=l17 lab=s4}
C {lab_pin.sym} 2960 -400 0 0 {name=l18 lab=pg}
C {lab_pin.sym} 2960 -100 0 0 {name=l19 lab=av}
C {lab_wire.sym} 3120 -300 0 0 {name=l20 lab=apn}
C {lab_wire.sym} 3480 -200 0 0 {name=l21 lab=apnb}
C {lab_pin.sym} 3560 -400 0 0 {name=l22 lab=pg}
C {lab_wire.sym} 3720 -240 0 0 {name=l23 lab=lp}
C {lab_pin.sym} 3540 -40 0 0 {name=l24 lab=nb}
C {lab_wire.sym} 3620 -40 3 0 {name=l25 lab=d2}
C {lab_wire.sym} 4120 -100 3 0 {name=l26 lab=g3}
C {lab_wire.sym} 4460 -250 0 0 {name=l27 lab=start}
C {lab_pin.sym} 4540 -400 0 0 {name=l37 lab=pg}
C {lab_pin.sym} 4680 -240 0 1 {name=l38 lab=vss}
C {lab_wire.sym} 4620 -320 3 0 {name=l39 lab=ad}
C {lab_wire.sym} 4700 -170 0 0 {name=l40 lab=vd}
C {lab_pin.sym} 4840 -100 0 0 {name=l29 lab=av}
C {lab_wire.sym} 5040 -250 0 0 {name=l30 lab=hd}
C {lab_wire.sym} 5360 -250 0 1 {name=l31 lab=hdb}
C {lab_pin.sym} 5440 -400 0 0 {name=l32 lab=start}
C {lab_pin.sym} 5440 -300 0 0 {name=l33 lab=hdb}
C {lab_pin.sym} 5440 -100 0 0 {name=l34 lab=start}
C {lab_pin.sym} 5640 -100 0 0 {name=l35 lab=hdb}
C {lab_wire.sym} 5520 -350 3 0 {name=l36 lab=rn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -400 0 0 {name=M1 W=0.84 L=2 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -400 0 0 {name=M2 W=0.84 L=2 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -120 0 0 {name=M3 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 140 -120 0 1 {name=M4,M5,M39,M40 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 140 20 0 1 {name=M6 W=1 L=14 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 140 140 0 1 {name=M41 W=1 L=14 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -400 0 0 {name=M30 W=1.26 L=2 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 640 -100 0 1 {name=M31,M32 W=2.5 L=16 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 20 0 1 {name=M33,M34 W=2.05 L=2.5 nf=1 mult=1 ad=0.5945 as=0.5945 pd=4.68 ps=4.68 nrd=0.1415 nrs=0.1415 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -400 0 0 {name=M28 W=0.84 L=2 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=M29 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -400 0 0 {name=M35 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1400 -60 0 0 {name=M37 W=1 L=8 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 60 0 0 {name=M38 W=1 L=8 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1600 -200 0 0 {name=M36 W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -400 0 0 {name=M7 W=0.42 L=16 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -220 0 0 {name=M8 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -220 0 1 {name=M42 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -400 0 0 {name=M9 W=0.42 L=16 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -220 0 0 {name=M10 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -220 0 0 {name=M11 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2740 0 0 1 {name=M12 W=0.42 L=3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2740 120 0 1 {name=M13 W=0.42 L=3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 -400 0 0 {name=M14 W=0.84 L=2 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -100 0 0 {name=M15 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3600 20 0 0 {name=M16 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 3800 -160 0 0 {name=M17 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -400 0 0 {name=M18 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -100 0 0 {name=M19 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 -330 2 0 {name=C1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 -400 0 0 {name=M20 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3360 -100 0 0 {name=M21 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4100 -400 0 0 {name=M23 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4300 -400 0 0 {name=M22 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4100 -160 0 0 {name=M24 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4100 -40 0 0 {name=M25 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4600 -400 0 0 {name=M49 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 4600 -240 0 0 {name=M50 W=1 L=8 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4600 -100 0 0 {name=M51 W=1 L=8 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4900 -400 0 0 {name=M43 W=0.42 L=3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4900 -100 0 0 {name=M44 W=0.84 L=1.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5200 -400 0 0 {name=M45 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5200 -100 0 0 {name=M46 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5500 -400 0 0 {name=M26 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5500 -300 0 0 {name=M47 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5500 -100 0 0 {name=M27 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5700 -100 0 0 {name=M48 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
