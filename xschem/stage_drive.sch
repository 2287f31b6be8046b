v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Stage-select drivers} -300 -640 0 0 0.4 0.4 {}
T {vhigh, the higher of the rail and out4, and the no-supply detector} -300 -560 0 0 0.3 0.3 {}
T {MH1 passes the rail while
out4 is parked below it.} 60 -450 0 0 0.2 0.2 {}
T {MH2 passes out4 while S4 is on. lvt and
gated by the gate of S4, so that it already
conducts with out4 at 0.6 V during a cold
start, when the rail lags the stack.} 360 -450 0 0 0.2 0.2 {}
T {MH3 holds vhigh at the
rail while MH1 and MH2
are both off.} 660 -350 0 0 0.2 0.2 {}
T {CH, about 0.2 pF, so that
charging a chain switch gate
does not collapse vhigh.} 940 120 0 0 0.2 0.2 {}
T {MA is off whenever out4 is within
an lvt threshold of the rail. MB is
long, so that MA wins while the
rail lags the stack. nsup is high
while out4 is above the rail.} 1060 -450 0 0 0.2 0.2 {}
T {Tap switch drivers} -300 410 0 0 0.3 0.3 {}
T {lvt pull-ups, so that the drivers switch on a rail
still below 1 V. The last stage runs on vhigh, so
that S1 to S3 stay off while the stack is above
the rail. The MD devices hold a gate or driver
node low during a cold start, which gives the
four-stage state. MKS and MIS4 pull down through
0.8 um, so that a tap switch turns on over several
ns and the output it moves does not kick the other
switch gates past the rails. MKS1 to MKS3 pull up
through 2 um to hold an off tap gate at vhigh while
the output under it jumps.} 1700 590 0 0 0.2 0.2 {}
T {Chain switch drivers} -300 2510 0 0 0.3 0.3 {}
T {MIC has a 4 um pull-up, so that the chain switch
turns off within about 2 ns, and a 0.5 um long
pull-down, so that it turns on over several ns and
the stage that it joins does not kick its free end
past the rail. MIN runs on vhigh, so that the nfet
side conducts high in the stack during a cold start.
MIN is 2 um each side, because a tap turning on moves
the chain switch's channel by half a volt within ns
and kicked a 0.84 um driver's output 0.27 V past the rail.} 1700 2690 0 0 0.2 0.2 {}
T {Ground switch drivers} -300 4110 0 0 0.3 0.3 {}
T {MJG is a minimum inverter. A long pull-up coupled
its gate edge into the lightly loaded ground switch
gate and kicked it about 0.13 V past the rails. The
search moves one switch a clock, so the ground switch
no longer needs a slow turn-on. Its pull-up is a
regular pfet, because a short lvt one leaked 0.17 uA
a driver at ff_hot.} 1700 4290 0 0 0.2 0.2 {}
N -250 -170 1330 -170 {lab=vrail}
N -300 250 1330 250 {lab=vss}
N -60 -110 1120 -110 {lab=out4}
N -200 0 1230 0 {lab=vhigh}
N 120 -90 120 -170 {lab=vrail}
N 80 -60 60 -60 {lab=out4}
N 60 -60 60 -110 {lab=out4}
N 120 -30 120 0 {lab=vhigh}
N 120 -60 230 -60 {lab=vhigh}
N 230 -60 230 0 {lab=vhigh}
N 420 -90 420 -110 {lab=out4}
N 420 -30 420 0 {lab=vhigh}
N 420 -60 530 -60 {lab=vhigh}
N 530 -60 530 0 {lab=vhigh}
N 720 -90 720 -170 {lab=vrail}
N 680 -60 660 -60 {lab=vss}
N 660 -60 660 250 {lab=vss}
N 720 -30 720 0 {lab=vhigh}
N 720 -60 830 -60 {lab=vhigh}
N 830 -60 830 0 {lab=vhigh}
N 900 30 900 0 {lab=vhigh}
N 900 90 900 250 {lab=vss}
N 1120 -90 1120 -110 {lab=out4}
N 1120 -30 1120 90 {lab=nsup}
N 1120 -60 1230 -60 {lab=vhigh}
N 1230 -60 1230 0 {lab=vhigh}
N 1060 -170 1060 120 {lab=vrail}
N 1060 -60 1080 -60 {lab=vrail}
N 1060 120 1080 120 {lab=vrail}
N 1120 150 1120 250 {lab=vss}
N 1120 120 1230 120 {lab=vss}
N 1230 120 1230 180 {lab=vss}
N 1230 180 1120 180 {lab=vss}
N 1120 30 1300 30 {lab=nsup}
N -250 570 1330 570 {lab=vrail}
N -300 910 1330 910 {lab=vss}
N -200 530 1330 530 {lab=vhigh}
N -60 740 60 740 {lab=en_s1}
N 60 680 60 800 {lab=en_s1}
N 60 680 80 680 {lab=en_s1}
N 60 800 80 800 {lab=en_s1}
N 120 710 120 770 {lab=as1}
N 120 650 120 570 {lab=vrail}
N 120 680 230 680 {lab=vrail}
N 230 680 230 620 {lab=vrail}
N 230 620 120 620 {lab=vrail}
N 120 830 120 910 {lab=vss}
N 120 800 230 800 {lab=vss}
N 230 800 230 860 {lab=vss}
N 230 860 120 860 {lab=vss}
N 120 740 560 740 {lab=as1}
N 560 680 560 800 {lab=as1}
N 560 680 580 680 {lab=as1}
N 560 800 580 800 {lab=as1}
N 620 710 620 770 {lab=bs1}
N 620 650 620 570 {lab=vrail}
N 620 680 730 680 {lab=vrail}
N 730 680 730 620 {lab=vrail}
N 730 620 620 620 {lab=vrail}
N 620 830 620 910 {lab=vss}
N 620 800 730 800 {lab=vss}
N 730 800 730 860 {lab=vss}
N 730 860 620 860 {lab=vss}
N 620 740 1060 740 {lab=bs1}
N 870 770 870 740 {lab=bs1}
N 870 830 870 910 {lab=vss}
N 870 800 980 800 {lab=vss}
N 980 800 980 860 {lab=vss}
N 980 860 870 860 {lab=vss}
N 1060 680 1060 800 {lab=bs1}
N 1060 680 1080 680 {lab=bs1}
N 1060 800 1080 800 {lab=bs1}
N 1120 710 1120 770 {lab=gs1}
N 1120 650 1120 530 {lab=vhigh}
N 1120 680 1230 680 {lab=vhigh}
N 1230 680 1230 620 {lab=vhigh}
N 1230 620 1120 620 {lab=vhigh}
N 1120 830 1120 910 {lab=vss}
N 1120 800 1230 800 {lab=vss}
N 1230 800 1230 860 {lab=vss}
N 1230 860 1120 860 {lab=vss}
N 1120 740 1500 740 {lab=gs1}
N -250 1070 1330 1070 {lab=vrail}
N -300 1410 1330 1410 {lab=vss}
N -200 1030 1330 1030 {lab=vhigh}
N -60 1240 60 1240 {lab=en_s2}
N 60 1180 60 1300 {lab=en_s2}
N 60 1180 80 1180 {lab=en_s2}
N 60 1300 80 1300 {lab=en_s2}
N 120 1210 120 1270 {lab=as2}
N 120 1150 120 1070 {lab=vrail}
N 120 1180 230 1180 {lab=vrail}
N 230 1180 230 1120 {lab=vrail}
N 230 1120 120 1120 {lab=vrail}
N 120 1330 120 1410 {lab=vss}
N 120 1300 230 1300 {lab=vss}
N 230 1300 230 1360 {lab=vss}
N 230 1360 120 1360 {lab=vss}
N 120 1240 560 1240 {lab=as2}
N 560 1180 560 1300 {lab=as2}
N 560 1180 580 1180 {lab=as2}
N 560 1300 580 1300 {lab=as2}
N 620 1210 620 1270 {lab=bs2}
N 620 1150 620 1070 {lab=vrail}
N 620 1180 730 1180 {lab=vrail}
N 730 1180 730 1120 {lab=vrail}
N 730 1120 620 1120 {lab=vrail}
N 620 1330 620 1410 {lab=vss}
N 620 1300 730 1300 {lab=vss}
N 730 1300 730 1360 {lab=vss}
N 730 1360 620 1360 {lab=vss}
N 620 1240 1060 1240 {lab=bs2}
N 870 1270 870 1240 {lab=bs2}
N 870 1330 870 1410 {lab=vss}
N 870 1300 980 1300 {lab=vss}
N 980 1300 980 1360 {lab=vss}
N 980 1360 870 1360 {lab=vss}
N 1060 1180 1060 1300 {lab=bs2}
N 1060 1180 1080 1180 {lab=bs2}
N 1060 1300 1080 1300 {lab=bs2}
N 1120 1210 1120 1270 {lab=gs2}
N 1120 1150 1120 1030 {lab=vhigh}
N 1120 1180 1230 1180 {lab=vhigh}
N 1230 1180 1230 1120 {lab=vhigh}
N 1230 1120 1120 1120 {lab=vhigh}
N 1120 1330 1120 1410 {lab=vss}
N 1120 1300 1230 1300 {lab=vss}
N 1230 1300 1230 1360 {lab=vss}
N 1230 1360 1120 1360 {lab=vss}
N 1120 1240 1500 1240 {lab=gs2}
N -250 1570 1330 1570 {lab=vrail}
N -300 1910 1330 1910 {lab=vss}
N -200 1530 1330 1530 {lab=vhigh}
N -60 1740 60 1740 {lab=en_s3}
N 60 1680 60 1800 {lab=en_s3}
N 60 1680 80 1680 {lab=en_s3}
N 60 1800 80 1800 {lab=en_s3}
N 120 1710 120 1770 {lab=as3}
N 120 1650 120 1570 {lab=vrail}
N 120 1680 230 1680 {lab=vrail}
N 230 1680 230 1620 {lab=vrail}
N 230 1620 120 1620 {lab=vrail}
N 120 1830 120 1910 {lab=vss}
N 120 1800 230 1800 {lab=vss}
N 230 1800 230 1860 {lab=vss}
N 230 1860 120 1860 {lab=vss}
N 120 1740 560 1740 {lab=as3}
N 560 1680 560 1800 {lab=as3}
N 560 1680 580 1680 {lab=as3}
N 560 1800 580 1800 {lab=as3}
N 620 1710 620 1770 {lab=bs3}
N 620 1650 620 1570 {lab=vrail}
N 620 1680 730 1680 {lab=vrail}
N 730 1680 730 1620 {lab=vrail}
N 730 1620 620 1620 {lab=vrail}
N 620 1830 620 1910 {lab=vss}
N 620 1800 730 1800 {lab=vss}
N 730 1800 730 1860 {lab=vss}
N 730 1860 620 1860 {lab=vss}
N 620 1740 1060 1740 {lab=bs3}
N 870 1770 870 1740 {lab=bs3}
N 870 1830 870 1910 {lab=vss}
N 870 1800 980 1800 {lab=vss}
N 980 1800 980 1860 {lab=vss}
N 980 1860 870 1860 {lab=vss}
N 1060 1680 1060 1800 {lab=bs3}
N 1060 1680 1080 1680 {lab=bs3}
N 1060 1800 1080 1800 {lab=bs3}
N 1120 1710 1120 1770 {lab=gs3}
N 1120 1650 1120 1530 {lab=vhigh}
N 1120 1680 1230 1680 {lab=vhigh}
N 1230 1680 1230 1620 {lab=vhigh}
N 1230 1620 1120 1620 {lab=vhigh}
N 1120 1830 1120 1910 {lab=vss}
N 1120 1800 1230 1800 {lab=vss}
N 1230 1800 1230 1860 {lab=vss}
N 1230 1860 1120 1860 {lab=vss}
N 1120 1740 1500 1740 {lab=gs3}
N -250 2070 1330 2070 {lab=vrail}
N -300 2410 1330 2410 {lab=vss}
N -60 2240 60 2240 {lab=en_s4}
N 60 2180 60 2300 {lab=en_s4}
N 60 2180 80 2180 {lab=en_s4}
N 60 2300 80 2300 {lab=en_s4}
N 120 2210 120 2270 {lab=gs4}
N 120 2150 120 2070 {lab=vrail}
N 120 2180 230 2180 {lab=vrail}
N 230 2180 230 2120 {lab=vrail}
N 230 2120 120 2120 {lab=vrail}
N 120 2330 120 2410 {lab=vss}
N 120 2300 230 2300 {lab=vss}
N 230 2300 230 2360 {lab=vss}
N 230 2360 120 2360 {lab=vss}
N 120 2240 1500 2240 {lab=gs4}
N 370 2270 370 2240 {lab=gs4}
N 370 2330 370 2410 {lab=vss}
N 370 2300 480 2300 {lab=vss}
N 480 2300 480 2360 {lab=vss}
N 480 2360 370 2360 {lab=vss}
N -250 2670 1330 2670 {lab=vrail}
N -300 3010 1330 3010 {lab=vss}
N -200 2630 1330 2630 {lab=vhigh}
N -60 2840 60 2840 {lab=en_c2}
N 60 2780 60 2900 {lab=en_c2}
N 60 2780 80 2780 {lab=en_c2}
N 60 2900 80 2900 {lab=en_c2}
N 120 2810 120 2870 {lab=gcp2}
N 120 2750 120 2670 {lab=vrail}
N 120 2780 230 2780 {lab=vrail}
N 230 2780 230 2720 {lab=vrail}
N 230 2720 120 2720 {lab=vrail}
N 120 2930 120 3010 {lab=vss}
N 120 2900 230 2900 {lab=vss}
N 230 2900 230 2960 {lab=vss}
N 230 2960 120 2960 {lab=vss}
N 120 2840 520 2840 {lab=gcp2}
N 520 2840 560 2840 {lab=gcp2}
N 370 2870 370 2840 {lab=gcp2}
N 370 2930 370 3010 {lab=vss}
N 370 2900 480 2900 {lab=vss}
N 480 2900 480 2960 {lab=vss}
N 480 2960 370 2960 {lab=vss}
N 520 2840 520 2700 {lab=gcp2}
N 520 2700 1500 2700 {lab=gcp2}
N 560 2780 560 2900 {lab=gcp2}
N 560 2780 580 2780 {lab=gcp2}
N 560 2900 580 2900 {lab=gcp2}
N 620 2810 620 2870 {lab=gcn2}
N 620 2750 620 2630 {lab=vhigh}
N 620 2780 730 2780 {lab=vhigh}
N 730 2780 730 2720 {lab=vhigh}
N 730 2720 620 2720 {lab=vhigh}
N 620 2930 620 3010 {lab=vss}
N 620 2900 730 2900 {lab=vss}
N 730 2900 730 2960 {lab=vss}
N 730 2960 620 2960 {lab=vss}
N 620 2840 1500 2840 {lab=gcn2}
N -250 3170 1330 3170 {lab=vrail}
N -300 3510 1330 3510 {lab=vss}
N -200 3130 1330 3130 {lab=vhigh}
N -60 3340 60 3340 {lab=en_c3}
N 60 3280 60 3400 {lab=en_c3}
N 60 3280 80 3280 {lab=en_c3}
N 60 3400 80 3400 {lab=en_c3}
N 120 3310 120 3370 {lab=gcp3}
N 120 3250 120 3170 {lab=vrail}
N 120 3280 230 3280 {lab=vrail}
N 230 3280 230 3220 {lab=vrail}
N 230 3220 120 3220 {lab=vrail}
N 120 3430 120 3510 {lab=vss}
N 120 3400 230 3400 {lab=vss}
N 230 3400 230 3460 {lab=vss}
N 230 3460 120 3460 {lab=vss}
N 120 3340 520 3340 {lab=gcp3}
N 520 3340 560 3340 {lab=gcp3}
N 370 3370 370 3340 {lab=gcp3}
N 370 3430 370 3510 {lab=vss}
N 370 3400 480 3400 {lab=vss}
N 480 3400 480 3460 {lab=vss}
N 480 3460 370 3460 {lab=vss}
N 520 3340 520 3200 {lab=gcp3}
N 520 3200 1500 3200 {lab=gcp3}
N 560 3280 560 3400 {lab=gcp3}
N 560 3280 580 3280 {lab=gcp3}
N 560 3400 580 3400 {lab=gcp3}
N 620 3310 620 3370 {lab=gcn3}
N 620 3250 620 3130 {lab=vhigh}
N 620 3280 730 3280 {lab=vhigh}
N 730 3280 730 3220 {lab=vhigh}
N 730 3220 620 3220 {lab=vhigh}
N 620 3430 620 3510 {lab=vss}
N 620 3400 730 3400 {lab=vss}
N 730 3400 730 3460 {lab=vss}
N 730 3460 620 3460 {lab=vss}
N 620 3340 1500 3340 {lab=gcn3}
N -250 3670 1330 3670 {lab=vrail}
N -300 4010 1330 4010 {lab=vss}
N -200 3630 1330 3630 {lab=vhigh}
N -60 3840 60 3840 {lab=en_c4}
N 60 3780 60 3900 {lab=en_c4}
N 60 3780 80 3780 {lab=en_c4}
N 60 3900 80 3900 {lab=en_c4}
N 120 3810 120 3870 {lab=gcp4}
N 120 3750 120 3670 {lab=vrail}
N 120 3780 230 3780 {lab=vrail}
N 230 3780 230 3720 {lab=vrail}
N 230 3720 120 3720 {lab=vrail}
N 120 3930 120 4010 {lab=vss}
N 120 3900 230 3900 {lab=vss}
N 230 3900 230 3960 {lab=vss}
N 230 3960 120 3960 {lab=vss}
N 120 3840 520 3840 {lab=gcp4}
N 520 3840 560 3840 {lab=gcp4}
N 370 3870 370 3840 {lab=gcp4}
N 370 3930 370 4010 {lab=vss}
N 370 3900 480 3900 {lab=vss}
N 480 3900 480 3960 {lab=vss}
N 480 3960 370 3960 {lab=vss}
N 520 3840 520 3700 {lab=gcp4}
N 520 3700 1500 3700 {lab=gcp4}
N 560 3780 560 3900 {lab=gcp4}
N 560 3780 580 3780 {lab=gcp4}
N 560 3900 580 3900 {lab=gcp4}
N 620 3810 620 3870 {lab=gcn4}
N 620 3750 620 3630 {lab=vhigh}
N 620 3780 730 3780 {lab=vhigh}
N 730 3780 730 3720 {lab=vhigh}
N 730 3720 620 3720 {lab=vhigh}
N 620 3930 620 4010 {lab=vss}
N 620 3900 730 3900 {lab=vss}
N 730 3900 730 3960 {lab=vss}
N 730 3960 620 3960 {lab=vss}
N 620 3840 1500 3840 {lab=gcn4}
N -250 4270 1330 4270 {lab=vrail}
N -300 4610 1330 4610 {lab=vss}
N -60 4440 60 4440 {lab=en_g2}
N 60 4380 60 4500 {lab=en_g2}
N 60 4380 80 4380 {lab=en_g2}
N 60 4500 80 4500 {lab=en_g2}
N 120 4410 120 4470 {lab=ggb2}
N 120 4350 120 4270 {lab=vrail}
N 120 4380 230 4380 {lab=vrail}
N 230 4380 230 4320 {lab=vrail}
N 230 4320 120 4320 {lab=vrail}
N 120 4530 120 4610 {lab=vss}
N 120 4500 230 4500 {lab=vss}
N 230 4500 230 4560 {lab=vss}
N 230 4560 120 4560 {lab=vss}
N 120 4440 560 4440 {lab=ggb2}
N 560 4380 560 4500 {lab=ggb2}
N 560 4380 580 4380 {lab=ggb2}
N 560 4500 580 4500 {lab=ggb2}
N 620 4410 620 4470 {lab=gg2}
N 620 4350 620 4270 {lab=vrail}
N 620 4380 730 4380 {lab=vrail}
N 730 4380 730 4320 {lab=vrail}
N 730 4320 620 4320 {lab=vrail}
N 620 4530 620 4610 {lab=vss}
N 620 4500 730 4500 {lab=vss}
N 730 4500 730 4560 {lab=vss}
N 730 4560 620 4560 {lab=vss}
N 620 4440 1500 4440 {lab=gg2}
N 870 4470 870 4440 {lab=gg2}
N 870 4530 870 4610 {lab=vss}
N 870 4500 980 4500 {lab=vss}
N 980 4500 980 4560 {lab=vss}
N 980 4560 870 4560 {lab=vss}
N -250 4770 1330 4770 {lab=vrail}
N -300 5110 1330 5110 {lab=vss}
N -60 4940 60 4940 {lab=en_g3}
N 60 4880 60 5000 {lab=en_g3}
N 60 4880 80 4880 {lab=en_g3}
N 60 5000 80 5000 {lab=en_g3}
N 120 4910 120 4970 {lab=ggb3}
N 120 4850 120 4770 {lab=vrail}
N 120 4880 230 4880 {lab=vrail}
N 230 4880 230 4820 {lab=vrail}
N 230 4820 120 4820 {lab=vrail}
N 120 5030 120 5110 {lab=vss}
N 120 5000 230 5000 {lab=vss}
N 230 5000 230 5060 {lab=vss}
N 230 5060 120 5060 {lab=vss}
N 120 4940 560 4940 {lab=ggb3}
N 560 4880 560 5000 {lab=ggb3}
N 560 4880 580 4880 {lab=ggb3}
N 560 5000 580 5000 {lab=ggb3}
N 620 4910 620 4970 {lab=gg3}
N 620 4850 620 4770 {lab=vrail}
N 620 4880 730 4880 {lab=vrail}
N 730 4880 730 4820 {lab=vrail}
N 730 4820 620 4820 {lab=vrail}
N 620 5030 620 5110 {lab=vss}
N 620 5000 730 5000 {lab=vss}
N 730 5000 730 5060 {lab=vss}
N 730 5060 620 5060 {lab=vss}
N 620 4940 1500 4940 {lab=gg3}
N 870 4970 870 4940 {lab=gg3}
N 870 5030 870 5110 {lab=vss}
N 870 5000 980 5000 {lab=vss}
N 980 5000 980 5060 {lab=vss}
N 980 5060 870 5060 {lab=vss}
N -250 5270 1330 5270 {lab=vrail}
N -300 5610 1330 5610 {lab=vss}
N -60 5440 60 5440 {lab=en_g4}
N 60 5380 60 5500 {lab=en_g4}
N 60 5380 80 5380 {lab=en_g4}
N 60 5500 80 5500 {lab=en_g4}
N 120 5410 120 5470 {lab=ggb4}
N 120 5350 120 5270 {lab=vrail}
N 120 5380 230 5380 {lab=vrail}
N 230 5380 230 5320 {lab=vrail}
N 230 5320 120 5320 {lab=vrail}
N 120 5530 120 5610 {lab=vss}
N 120 5500 230 5500 {lab=vss}
N 230 5500 230 5560 {lab=vss}
N 230 5560 120 5560 {lab=vss}
N 120 5440 560 5440 {lab=ggb4}
N 560 5380 560 5500 {lab=ggb4}
N 560 5380 580 5380 {lab=ggb4}
N 560 5500 580 5500 {lab=ggb4}
N 620 5410 620 5470 {lab=gg4}
N 620 5350 620 5270 {lab=vrail}
N 620 5380 730 5380 {lab=vrail}
N 730 5380 730 5320 {lab=vrail}
N 730 5320 620 5320 {lab=vrail}
N 620 5530 620 5610 {lab=vss}
N 620 5500 730 5500 {lab=vss}
N 730 5500 730 5560 {lab=vss}
N 730 5560 620 5560 {lab=vss}
N 620 5440 1500 5440 {lab=gg4}
N 870 5470 870 5440 {lab=gg4}
N 870 5530 870 5610 {lab=vss}
N 870 5500 980 5500 {lab=vss}
N 980 5500 980 5560 {lab=vss}
N 980 5560 870 5560 {lab=vss}
N -300 250 -300 5610 {lab=vss}
N -250 -170 -250 5270 {lab=vrail}
N -200 0 -200 3630 {lab=vhigh}
C {ipin.sym} -60 2840 0 0 {name=p1 lab=en_c2}
C {ipin.sym} -60 3340 0 0 {name=p2 lab=en_c3}
C {ipin.sym} -60 3840 0 0 {name=p3 lab=en_c4}
C {ipin.sym} -60 4440 0 0 {name=p4 lab=en_g2}
C {ipin.sym} -60 4940 0 0 {name=p5 lab=en_g3}
C {ipin.sym} -60 5440 0 0 {name=p6 lab=en_g4}
C {ipin.sym} -60 740 0 0 {name=p7 lab=en_s1}
C {ipin.sym} -60 1240 0 0 {name=p8 lab=en_s2}
C {ipin.sym} -60 1740 0 0 {name=p9 lab=en_s3}
C {ipin.sym} -60 2240 0 0 {name=p10 lab=en_s4}
C {iopin.sym} -250 -170 0 1 {name=p11 lab=vrail}
C {iopin.sym} -300 250 0 1 {name=p12 lab=vss}
C {ipin.sym} -60 -110 0 0 {name=p13 lab=out4}
C {opin.sym} 1500 740 0 0 {name=p14 lab=gs1}
C {opin.sym} 1500 1240 0 0 {name=p15 lab=gs2}
C {opin.sym} 1500 1740 0 0 {name=p16 lab=gs3}
C {opin.sym} 1500 2240 0 0 {name=p17 lab=gs4}
C {opin.sym} 1500 2840 0 0 {name=p18 lab=gcn2}
C {opin.sym} 1500 3340 0 0 {name=p19 lab=gcn3}
C {opin.sym} 1500 3840 0 0 {name=p20 lab=gcn4}
C {opin.sym} 1500 2700 0 0 {name=p21 lab=gcp2}
C {opin.sym} 1500 3200 0 0 {name=p22 lab=gcp3}
C {opin.sym} 1500 3700 0 0 {name=p23 lab=gcp4}
C {opin.sym} 1500 4440 0 0 {name=p24 lab=gg2}
C {opin.sym} 1500 4940 0 0 {name=p25 lab=gg3}
C {opin.sym} 1500 5440 0 0 {name=p26 lab=gg4}
C {lab_wire.sym} -40 0 0 0 {name=l1 lab=vhigh}
C {sky130_fd_pr/pfet_01v8.sym} 100 -60 0 0 {name=MH1 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -60 0 0 {name=MH2 W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -60 0 0 {name=l2 lab=gs4}
C {sky130_fd_pr/pfet_01v8.sym} 700 -60 0 0 {name=MH3 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 60 0 0 {name=CH model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -60 0 0 {name=MA W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 120 0 0 {name=MB W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 30 0 1 {name=l3 lab=nsup}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 680 0 0 {name=MIS1P W=0.84 L=0.35 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 800 0 0 {name=MIS1N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 300 740 0 0 {name=l4 lab=as1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 680 0 0 {name=MJS1P W=0.84 L=0.35 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MJS1N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 760 740 0 0 {name=l5 lab=bs1}
C {sky130_fd_pr/nfet_01v8.sym} 850 800 0 0 {name=MD5 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 830 800 0 0 {name=l6 lab=nsup}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 680 0 0 {name=MKS1P W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 800 0 0 {name=MKS1N W=0.42 L=0.8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1180 0 0 {name=MIS2P W=0.84 L=0.35 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 1300 0 0 {name=MIS2N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 300 1240 0 0 {name=l7 lab=as2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1180 0 0 {name=MJS2P W=0.84 L=0.35 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=MJS2N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 760 1240 0 0 {name=l8 lab=bs2}
C {sky130_fd_pr/nfet_01v8.sym} 850 1300 0 0 {name=MD6 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 830 1300 0 0 {name=l9 lab=nsup}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 1180 0 0 {name=MKS2P W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1300 0 0 {name=MKS2N W=0.42 L=0.8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1680 0 0 {name=MIS3P W=0.84 L=0.35 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 1800 0 0 {name=MIS3N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 300 1740 0 0 {name=l10 lab=as3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1680 0 0 {name=MJS3P W=0.84 L=0.35 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=MJS3N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 760 1740 0 0 {name=l11 lab=bs3}
C {sky130_fd_pr/nfet_01v8.sym} 850 1800 0 0 {name=MD7 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 830 1800 0 0 {name=l12 lab=nsup}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 1680 0 0 {name=MKS3P W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1800 0 0 {name=MKS3N W=0.42 L=0.8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 2180 0 0 {name=MIS4P W=0.84 L=0.35 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 2300 0 0 {name=MIS4N W=0.42 L=0.8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 350 2300 0 0 {name=MD4 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 330 2300 0 0 {name=l13 lab=nsup}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 2780 0 0 {name=MIC2P W=4 L=0.35 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 2900 0 0 {name=MIC2N W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 350 2900 0 0 {name=MD1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 330 2900 0 0 {name=l14 lab=nsup}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 2780 0 0 {name=MIN2P W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 2900 0 0 {name=MIN2N W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 3280 0 0 {name=MIC3P W=4 L=0.35 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 3400 0 0 {name=MIC3N W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 350 3400 0 0 {name=MD2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 330 3400 0 0 {name=l15 lab=nsup}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 3280 0 0 {name=MIN3P W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 3400 0 0 {name=MIN3N W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 3780 0 0 {name=MIC4P W=4 L=0.35 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 3900 0 0 {name=MIC4N W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 350 3900 0 0 {name=MD3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 330 3900 0 0 {name=l16 lab=nsup}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 3780 0 0 {name=MIN4P W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 3900 0 0 {name=MIN4N W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 4380 0 0 {name=MIG2P W=0.84 L=0.35 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 4500 0 0 {name=MIG2N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 300 4440 0 0 {name=l17 lab=ggb2}
C {sky130_fd_pr/pfet_01v8.sym} 600 4380 0 0 {name=MJG2P W=0.42 L=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 4500 0 0 {name=MJG2N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 850 4500 0 0 {name=MD8 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 830 4500 0 0 {name=l18 lab=nsup}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 4880 0 0 {name=MIG3P W=0.84 L=0.35 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 5000 0 0 {name=MIG3N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 300 4940 0 0 {name=l19 lab=ggb3}
C {sky130_fd_pr/pfet_01v8.sym} 600 4880 0 0 {name=MJG3P W=0.42 L=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 5000 0 0 {name=MJG3N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 850 5000 0 0 {name=MD9 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 830 5000 0 0 {name=l20 lab=nsup}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 5380 0 0 {name=MIG4P W=0.84 L=0.35 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 5500 0 0 {name=MIG4N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 300 5440 0 0 {name=l21 lab=ggb4}
C {sky130_fd_pr/pfet_01v8.sym} 600 5380 0 0 {name=MJG4P W=0.42 L=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 5500 0 0 {name=MJG4N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 850 5500 0 0 {name=MD10 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 830 5500 0 0 {name=l22 lab=nsup}
