* 50 ohm source with a series inductor and a shunt capacitor at rf_p, for the model's tests

.subckt rf_source_sensed rf_p rf_n vss sense_p sense_n pin_dbm=-12
vgen gen vss sin(0 {sqrt(8*50*1e-3*pow(10, pin_dbm/10))} 915meg)
rgen gen mid 50
lseries mid pad_p 10n
cshunt pad_p vss 1p
vmeter_p pad_p rf_p 0
vmeter_n rf_n vss 0
.ends rf_source_sensed
