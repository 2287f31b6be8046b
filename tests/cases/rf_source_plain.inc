* Plain 50 ohm source straight to the pins, for the model's tests

.subckt rf_source_sensed rf_p rf_n vss sense_p sense_n pin_dbm=-12
vgen gen vss sin(0 {sqrt(8*50*1e-3*pow(10, pin_dbm/10))} 915meg)
rgen gen rf_p 50
vmeter_n vss rf_n 0
hsense_p sense_p vss vmeter_n 1000
.ends rf_source_sensed
