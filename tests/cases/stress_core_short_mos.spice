* A MOS line cut to three nodes
.subckt core rf_p rf_n vrail vss out4 gs4
X2 out4 gs4 vrail sky130_fd_pr__pfet_01v8 w=10 l=0.15
.ends core
