Current into a 1.2 V rail at -10 dBm, four stages

* the sweeps of the datasheet set the input power
.param pin=-10
.include $ROOT/spice/rect_core.spice
.include $ROOT/benches/rf_source.inc

xsource rf_p rf_n 0 sense_p sense_n rf_source_sensed pin_dbm={pin}
xcore rf_p rf_n vrail 0 out4 gs1 gs2 gs3 gs4 gcn2 gcn3 gcn4 gcp2 gcp3 gcp4 gg2 gg3 gg4 rect_core
xdrive vrail vrail vrail 0 0 0 0 0 0 vrail vrail 0 out4
+ gs1 gs2 gs3 gs4 gcn2 gcn3 gcn4 gcp2 gcp3 gcp4 gg2 gg3 gg4 stage_drive
vrail vrail 0 1.2

* start the stack and the stages' inner nodes at their settled levels
.ic v(xcore.out1)=0.3 v(xcore.bot2)=0.3 v(xcore.out2)=0.6 v(xcore.bot3)=0.6 v(xcore.out3)=0.9 v(xcore.bot4)=0.9 v(out4)=1.2
+ v(xcore.xstage1.a)=0.27 v(xcore.xstage1.b)=0.27 v(xcore.xstage2.a)=0.57 v(xcore.xstage2.b)=0.57 v(xcore.xstage3.a)=0.87 v(xcore.xstage3.b)=0.87 v(xcore.xstage4.a)=1.17 v(xcore.xstage4.b)=1.17
.tran 10p 250n 0 10p

.control
save i(vrail) v(vrail)
run
rusage trantime tranpoints traniter

* average over 80 RF cycles once the stack has settled
let i_avg = -1
let v_avg = -1
meas tran i_avg avg i(vrail) from=150n to=237.43n
meas tran v_avg avg v(vrail) from=150n to=237.43n
if i_avg > -1
  let i_ua = 1e6*i_avg
  echo "i_ua = $&i_ua"
end
if v_avg > -1
  echo "vrail_held_v = $&v_avg"
end
.endc
.end
