* Whole chain: source, harvester, search, store and microcontroller load

.include $ROOT/spice/rect_core.spice
.include $ROOT/spice/vigor_tap.spice
.include $ROOT/spice/search_io.spice
.include $ROOT/benches/rf_source.inc

xsrc rf_p rf_n 0 rf_source pin_dbm=-5

xdut rf_p rf_n vrail 0 por_n rail_good
+ en_c2 en_c3 en_c4 en_g2 en_g3 en_g4 en_s1 en_s2 en_s3 en_s4 vigor_tap

xlogic clk por_n rail_good vrail 0
+ en_c2 en_c3 en_c4 en_g2 en_g3 en_g4 en_s1 en_s2 en_s3 en_s4 settled search_io

* search clock through its source resistance
vclk clk_src 0 pulse(0 1.8 0 2n 2n {clk_period/2 - 2n} {clk_period})
rclk clk_src clk 1k

* scaled store and microcontroller: asleep, with bursts
* A burst lasts at least the comparators' delay at the slow corner (0.58 us), and its
* charge droops the scaled store by 100 mV, as a 1 ms burst of 100 uA droops 1 uF.
* The load fades out below 0.3 V, as a real one does, so that the operating point
* and the cold start begin at 0 V rather than with the rail pulled below ground.
cstore vrail 0 {cstore}
vburst burst 0 pulse(0 {burst_current} {burst_start} 5n 5n {burst_width} {burst_period})
rburst burst 0 1
bload vrail 0 i = (1u + v(burst)) * min(1, max(0, v(vrail)) / 0.3)
