Stage search co-simulation smoke test

.include $ROOT/spice/search_io.spice

* rail, clock and the two flags, each through 1 kohm with 2 ns edges
vrail vrail 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 50n 2n 2n 48n 100n)
rclk clk_src clk_in 1k
vpor por_src 0 pulse(0 {vdd} 300n 2n 2n 1 2)
rpor por_src por_n 1k
vgood good_src 0 pulse(0 {vdd} 500n 2n 2n 1 2)
rgood good_src rail_good 1k

xsearch clk_in por_n rail_good vrail 0
+ en_c2 en_c3 en_c4 en_g2 en_g3 en_g4 en_s1 en_s2 en_s3 en_s4 search_io

* logic net wire loads
cwire_c2 en_c2 0 5f
cwire_c3 en_c3 0 5f
cwire_c4 en_c4 0 5f
cwire_g2 en_g2 0 5f
cwire_g3 en_g3 0 5f
cwire_g4 en_g4 0 5f
cwire_s1 en_s1 0 5f
cwire_s2 en_s2 0 5f
cwire_s3 en_s3 0 5f
cwire_s4 en_s4 0 5f

.control
save v(vrail) v(en_c2) v(en_c3) v(en_c4) v(en_g2) v(en_g3) v(en_g4) v(en_s1) v(en_s2) v(en_s3) v(en_s4) i(vrail)
tran 1n 8.5u

* step times, where the tap moves from S4 to S3 and from S3 to S2
meas tran t_three when v(en_s3)=0.75 rise=1
meas tran t_two when v(en_s2)=0.75 rise=1
let dwell_cycles = (t_two - t_three) / 100n
let step_three_us = t_three * 1e6
echo "step_three_us = $&step_three_us"
echo "dwell_cycles = $&dwell_cycles"

* levels of each count against the rail, with min and max built from abs
let hi4 = (v(en_c2) + v(en_c3) - abs(v(en_c2) - v(en_c3))) / 2
let hi4 = (hi4 + v(en_c4) - abs(hi4 - v(en_c4))) / 2
let hi4 = (hi4 + v(en_s4) - abs(hi4 - v(en_s4))) / 2
let lo4 = (v(en_g2) + v(en_g3) + abs(v(en_g2) - v(en_g3))) / 2
let lo4 = (lo4 + v(en_g4) + abs(lo4 - v(en_g4))) / 2
let lo4 = (lo4 + v(en_s1) + abs(lo4 - v(en_s1))) / 2
let lo4 = (lo4 + v(en_s2) + abs(lo4 - v(en_s2))) / 2
let lo4 = (lo4 + v(en_s3) + abs(lo4 - v(en_s3))) / 2
let hi3 = (v(en_c2) + v(en_c3) - abs(v(en_c2) - v(en_c3))) / 2
let hi3 = (hi3 + v(en_g4) - abs(hi3 - v(en_g4))) / 2
let hi3 = (hi3 + v(en_s3) - abs(hi3 - v(en_s3))) / 2
let lo3 = (v(en_c4) + v(en_g2) + abs(v(en_c4) - v(en_g2))) / 2
let lo3 = (lo3 + v(en_g3) + abs(lo3 - v(en_g3))) / 2
let lo3 = (lo3 + v(en_s1) + abs(lo3 - v(en_s1))) / 2
let lo3 = (lo3 + v(en_s2) + abs(lo3 - v(en_s2))) / 2
let lo3 = (lo3 + v(en_s4) + abs(lo3 - v(en_s4))) / 2
let hi2 = (v(en_c2) + v(en_g3) - abs(v(en_c2) - v(en_g3))) / 2
let hi2 = (hi2 + v(en_c4) - abs(hi2 - v(en_c4))) / 2
let hi2 = (hi2 + v(en_s2) - abs(hi2 - v(en_s2))) / 2
let hi2 = (hi2 + v(en_s4) - abs(hi2 - v(en_s4))) / 2
let lo2 = (v(en_c3) + v(en_g2) + abs(v(en_c3) - v(en_g2))) / 2
let lo2 = (lo2 + v(en_g4) + abs(lo2 - v(en_g4))) / 2
let lo2 = (lo2 + v(en_s1) + abs(lo2 - v(en_s1))) / 2
let lo2 = (lo2 + v(en_s3) + abs(lo2 - v(en_s3))) / 2
meas tran high_four min hi4 from=0.1u to=3.5u
meas tran low_four max lo4 from=0.1u to=3.5u
meas tran high_three min hi3 from=4.5u to=6.8u
meas tran low_three max lo3 from=4.5u to=6.8u
meas tran high_two min hi2 from=7.6u to=8.5u
meas tran low_two max lo2 from=7.6u to=8.5u
meas tran rail avg v(vrail) from=0.1u to=8.5u
meas tran i_rail_avg avg i(vrail) from=1u to=3.5u
let high_min = (high_four + high_three - abs(high_four - high_three)) / 2
let high_min = (high_min + high_two - abs(high_min - high_two)) / 2
let low_max = (low_four + low_three + abs(low_four - low_three)) / 2
let low_max = (low_max + low_two + abs(low_max - low_two)) / 2
let high_min_frac = high_min / rail
let low_max_frac = low_max / rail
echo "high_min_frac = $&high_min_frac"
echo "low_max_frac = $&low_max_frac"
rusage
.endc

.end
