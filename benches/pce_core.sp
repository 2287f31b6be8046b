Power conversion efficiency of the drawn core at -5 dBm into 20 kohm, four stages

.include $ROOT/spice/rect_core.spice
.include $ROOT/benches/rf_source.inc

xsource rf_p rf_n 0 sense_p sense_n rf_source_sensed pin_dbm=-5
xcore rf_p rf_n vrail 0 out4 gs1 gs2 gs3 gs4 gcn2 gcn3 gcn4 gcp2 gcp3 gcp4 gg2 gg3 gg4 rect_core

* Hold the switch gates at the four-stage levels that stage_drive gives, through 10 kohm,
* so that this testbench holds the drawn core alone.
.subckt gate_level out ref vss level=0
elevel src vss ref vss {level}
rlevel src out 10k
.ends gate_level
xgs1 gs1 vrail 0 gate_level level=1
xgs2 gs2 vrail 0 gate_level level=1
xgs3 gs3 vrail 0 gate_level level=1
xgs4 gs4 vrail 0 gate_level level=0
xgcn2 gcn2 vrail 0 gate_level level=1
xgcn3 gcn3 vrail 0 gate_level level=1
xgcn4 gcn4 vrail 0 gate_level level=1
xgcp2 gcp2 vrail 0 gate_level level=0
xgcp3 gcp3 vrail 0 gate_level level=0
xgcp4 gcp4 vrail 0 gate_level level=0
xgg2 gg2 vrail 0 gate_level level=0
xgg3 gg3 vrail 0 gate_level level=0
xgg4 gg4 vrail 0 gate_level level=0

.param vstart=1.27
.include $ROOT/benches/pce.inc
.end
