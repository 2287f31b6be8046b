* A bench network with an element that the model cannot read

.subckt rf_source_sensed rf_p rf_n vss sense_p sense_n pin_dbm=-12
vgen gen vss sin(0 {sqrt(8*50*1e-3*pow(10, pin_dbm/10))} 915meg)
rgen gen rf_p 50
xbalun rf_p rf_n vss balun
.ends rf_source_sensed
