porstart: power-on reset release from 0 V on 10 pF at -5 dBm

.include $ROOT/spice/rect_core.spice
.include $ROOT/spice/vigor_tap.spice
.include $ROOT/spice/search_io.spice
.include $ROOT/benches/rf_source.inc

xsrc rf_p rf_n 0 rf_source pin_dbm=-5

xdut rf_p rf_n vrail 0 por_n rail_good
+ en_c2 en_c3 en_c4 en_g2 en_g3 en_g4 en_s1 en_s2 en_s3 en_s4 vigor_tap

xlogic clk por_n rail_good vrail 0
+ en_c2 en_c3 en_c4 en_g2 en_g3 en_g4 en_s1 en_s2 en_s3 en_s4 search_io

* search clock through its source resistance
vclk clk_src 0 pulse(0 1.8 0 2n 2n 23n 50n)
rclk clk_src clk 1k

* store and the sleeping microcontroller, whose load fades out below 0.3 V
cstore vrail 0 10p
bload vrail 0 i = 1u * min(1, max(0, v(vrail)) / 0.3)

* release: por_n above half the rail, with 0.1 V to spare against start-up noise
brel rel 0 v = v(por_n) - 0.5 * v(vrail) - 0.1

.control
set xtrtol=7
save v(vrail) v(por_n) v(rel)
tran 1n 3u 0 100p
rusage trantime tranpoints traniter
meas tran t_rel when v(rel)=0 rise=1
meas tran v_rel find v(vrail) at=t_rel
let t_release_us = t_rel * 1e6
echo "t_release_us = $&t_release_us"
echo "vrail_release_v = $&v_rel"
.endc

.end
