* The same kinds of device in a core of two levels, as the schematic netlists it
.subckt stage rf_p rf_n bot top vss
XC1 a rf_p sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
XM1 a b bot bot sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
+ mult=1 m=1
.ends

.subckt core rf_p rf_n vrail vss out4 gs4
xstage4 rf_p rf_n bot4 out4 vss stage
XMS4 vrail gs4 out4 vrail sky130_fd_pr__pfet_01v8 L=0.15 W=60 nf=6 m=1
.ends core
