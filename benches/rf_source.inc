* RF source for the benches

.subckt rf_source_sensed rf_p rf_n vss sense_p sense_n pin_dbm=-12

* generator, open-circuit amplitude for the available power
vgen gen vss sin(0 {sqrt(8*50*1e-3*pow(10, pin_dbm/10))} 915meg)
rgen gen src 50

* The network is matched at -12 dBm into four stages with the rail held at 1.25 V, tt.
* A run there gave the core's differential admittance at 915 MHz as 0.145 mS + j0.599 mS
* (0.80 V differential amplitude). The series arms cancel the reactance seen through the
* pads and bond wires, which leaves 131 ohm with the arms' loss, and the balun's arms
* are sqrt(50 x 131 ohm). Inductor losses are series resistors for a Q of 30.
* At -12 dBm the generator then sees a 0.3% mismatch loss, and 75% of the available
* power enters the core.

* lattice balun
lbal_p src bal_p1 14.069n
rbal_p bal_p1 bal_p 2.6961
cbal_n src bal_n 2.1505p
cbal_p bal_p vss 2.1505p
lbal_n vss bal_n1 14.069n
rbal_n bal_n1 bal_n 2.6961

* L-match series arms, with the pads' capacitance as the shunt arm
lmatch_p bal_p match_p1 70.97n
rmatch_p match_p1 wire_p 13.600
lmatch_n bal_n match_n1 70.97n
rmatch_n match_n1 wire_n 13.600

* bond wires and pads
lwire_p wire_p pad_p 2n
cpad_p pad_p vss 200f
lwire_n wire_n pad_n 2n
cpad_n pad_n vss 200f

* ammeters into the core, read out at 1 V per mA
vmeter_p pad_p rf_p 0
vmeter_n pad_n rf_n 0
hsense_p sense_p vss vmeter_p 1000
hsense_n sense_n vss vmeter_n 1000

.ends rf_source_sensed

* the same without the current outputs
.subckt rf_source rf_p rf_n vss pin_dbm=-12
xsensed rf_p rf_n vss sense_p sense_n rf_source_sensed pin_dbm={pin_dbm}
.ends rf_source
