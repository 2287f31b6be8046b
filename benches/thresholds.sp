* thresholds: POR and rail-good edges against a slow rail sweep

* ramp the rail fast to 0.9 V, then sweep it at 1 mV/us to 1.5 V and back
vsup vrail 0 pwl(0 0 10u 0.9 610u 1.5 620u 1.5 1220u 0.9)

* connect the reference, taps, comparators and clamp as in vigor_tap
.include $ROOT/benches/sense_blocks.inc

.control
save v(vrail) v(por_n) v(rail_good)
tran 100n 1220u
rusage trantime tranpoints traniter

* take each edge where its output crosses half the rail, rising edges on the way
* up and falling edges on the way down
let dpor = v(por_n) - 0.5*v(vrail)
let dgood = v(rail_good) - 0.5*v(vrail)
let m_por_rise = 0
let m_por_fall = 0
let m_good_rise = 0
let m_good_fall = 0
meas tran m_por_rise find v(vrail) when dpor=0 rise=1 from=10u to=610u
meas tran m_por_fall find v(vrail) when dpor=0 fall=1 from=620u
meas tran m_good_rise find v(vrail) when dgood=0 rise=1 from=10u to=610u
meas tran m_good_fall find v(vrail) when dgood=0 fall=1 from=620u

* print only the edges that were found
if m_por_rise > 0
  echo "por_rise_v = $&m_por_rise"
end
if m_por_fall > 0
  echo "por_fall_v = $&m_por_fall"
end
if m_good_rise > 0
  echo "good_rise_v = $&m_good_rise"
end
if m_good_fall > 0
  echo "good_fall_v = $&m_good_fall"
end
.endc
.end
