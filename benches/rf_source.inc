* RF source for the benches

.subckt rf_source_sensed rf_p rf_n vss sense_p sense_n pin_dbm=-12

* generator, open-circuit amplitude for the available power
vgen gen vss sin(0 {sqrt(8*50*1e-3*pow(10, pin_dbm/10))} 915meg)
rgen gen src 50

* The network is matched at -12 dBm into four stages with the rail held at 1.25 V, tt,
* on the extracted core. Runs there with a differential drive at 915 MHz gave the core's
* admittance as 0.118, 0.150 and 0.187 mS at 0.80, 0.82 and 0.84 V differential amplitude,
* each with 0.88 mS of susceptance. The network is set for 0.14 mS + j0.884 mS, near
* 0.81 V, where the power that reaches the core is what that conductance takes.
* The series arms cancel the reactance seen through the pads and bond wires, which
* leaves 87 ohm with the arms' loss, and the balun's arms are sqrt(50 x 87 ohm).
* Inductor losses are series resistors for a Q of 30, so 75% of the power that leaves
* the balun enters the core.

* lattice balun
lbal_p src bal_p1 11.475n
rbal_p bal_p1 bal_p 2.1991
cbal_n src bal_n 2.6365p
cbal_p bal_p vss 2.6365p
lbal_n vss bal_n1 11.475n
rbal_n bal_n1 bal_n 2.1991

* L-match series arms, with the pads' capacitance as the shunt arm
lmatch_p bal_p match_p1 57.07n
rmatch_p match_p1 wire_p 10.937
lmatch_n bal_n match_n1 57.07n
rmatch_n match_n1 wire_n 10.937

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
