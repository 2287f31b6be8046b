porstart: power-on reset release from 0 V on 10 pF at -5 dBm

* the whole chain on 10 pF, with the microcontroller asleep for the whole run
.param clk_period=50n cstore=10p burst_start=1 burst_width=0.3u burst_current=50u burst_period=2

.include $ROOT/benches/whole_chain.inc

* release: por_n above half the rail, with 0.1 V to spare against start-up noise
brel rel 0 v = v(por_n) - 0.5 * v(vrail) - 0.1

.control
set xtrtol=7
save v(vrail) v(por_n) v(rel) v(xdut.xcore.out1) v(xdut.xcore.out2) v(xdut.xcore.out3) v(xdut.out4)
tran 1n 3u 0 100p
rusage trantime tranpoints traniter
meas tran t_rel when v(rel)=0 rise=1
meas tran v_rel find v(vrail) at=t_rel
let t_release_us = t_rel * 1e6
echo "t_release_us = $&t_release_us"
echo "vrail_release_v = $&v_rel"

* peaks of the rail and of each stage output over the whole run
meas tran m_vrail_max max v(vrail)
meas tran m_out1_max max v(xdut.xcore.out1)
meas tran m_out2_max max v(xdut.xcore.out2)
meas tran m_out3_max max v(xdut.xcore.out3)
meas tran m_out4_max max v(xdut.out4)
let vpeak = max(max(max(m_vrail_max, m_out1_max), max(m_out2_max, m_out3_max)), m_out4_max)
echo "vrail_peak_v = $&m_vrail_max"
echo "vpeak_v = $&vpeak"
.endc

.end
