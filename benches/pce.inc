* PCE load, start levels and measurement, shared by the pce testbenches

rload vrail 0 20k
cstore vrail 0 1p

* start the rail at vstart, which the deck sets near its settled level, and the stack and inner nodes with it
.param vq={vstart/4}
.ic v(vrail)={vstart} v(out4)={vstart}
+ v(xcore.out1)={vq} v(xcore.bot2)={vq} v(xcore.out2)={2*vq} v(xcore.bot3)={2*vq} v(xcore.out3)={3*vq} v(xcore.bot4)={3*vq}
+ v(xcore.xstage1.a)={0.9*vq} v(xcore.xstage1.b)={0.9*vq} v(xcore.xstage2.a)={1.9*vq} v(xcore.xstage2.b)={1.9*vq}
+ v(xcore.xstage3.a)={2.9*vq} v(xcore.xstage3.b)={2.9*vq} v(xcore.xstage4.a)={3.9*vq} v(xcore.xstage4.b)={3.9*vq}
.tran 10p 400n 0 10p

.control
save v(vrail) v(rf_p) v(rf_n) v(sense_p) v(sense_n)
run
rusage trantime tranpoints traniter

* power entering the core at its pins, and power into the load over 100 RF cycles
let pin_core = (v(rf_p)*v(sense_p) + v(rf_n)*v(sense_n))/1000
let pload = v(vrail)*v(vrail)/20e3
let p_in = -1
let p_load = -1
let v_rail = -1
let v_first = -1
let v_last = -1
meas tran p_in avg pin_core from=280n to=389.29n
meas tran p_load avg pload from=280n to=389.29n
meas tran v_rail avg v(vrail) from=280n to=389.29n
meas tran v_first find v(vrail) at=280n
meas tran v_last find v(vrail) at=389.29n

* count what the store gained, which is zero once settled
if p_in > 0 & p_load > 0 & v_first > 0 & v_last > 0
  let p_out = p_load + 1e-12*(v_last^2 - v_first^2)/(2*109.29e-9)
  let pce = 100*p_out/p_in
  let pin_uw = 1e6*p_in
  let pout_uw = 1e6*p_out
  echo "pce_pct = $&pce"
  echo "pin_uw = $&pin_uw"
  echo "pout_uw = $&pout_uw"
  echo "vrail_v = $&v_rail"
end
.endc
