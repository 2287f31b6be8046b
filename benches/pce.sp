Power conversion efficiency at -5 dBm into 20 kohm, four stages

.include $ROOT/spice/rect_core.spice
.include $ROOT/benches/rf_source.inc

xsource rf_p rf_n 0 sense_p sense_n rf_source_sensed pin_dbm=-5
xcore rf_p rf_n vrail 0 out4 gs1 gs2 gs3 gs4 gcn2 gcn3 gcn4 gcp2 gcp3 gcp4 gg2 gg3 gg4 rect_core
xdrive vrail vrail vrail 0 0 0 0 0 0 vrail vrail 0 out4
+ gs1 gs2 gs3 gs4 gcn2 gcn3 gcn4 gcp2 gcp3 gcp4 gg2 gg3 gg4 stage_drive
.param vstart=1.27
.include $ROOT/benches/pce.inc
.end
