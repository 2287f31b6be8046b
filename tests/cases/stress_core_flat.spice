* Two devices of each kind in a flat core, as Magic extracts it, with its parasitics
.subckt core rf_p rf_n vrail vss out4 gs4
X0 xstage4_b xstage4_a bot4 bot4 sky130_fd_pr__nfet_01v8_lvt ad=0.33 pd=2.33 as=0.62 ps=2.33 w=2 l=0.15
X1 xstage4_a rf_p sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X2 out4 gs4 vrail vrail sky130_fd_pr__pfet_01v8 ad=1.65 pd=10.33
+ as=1.65 ps=10.33 w=10 l=0.15
X3 out4 bot4 sky130_fd_pr__cap_mim_m3_1 l=22 w=22
C0 bot4 vss 1.59896e-14
Cw1 out4 rf_n 1.04e-15
.ends core

.subckt other a b
X0 a b sky130_fd_pr__cap_mim_m3_1 l=1 w=1
.ends other
