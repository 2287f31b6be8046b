* thresholds: POR and rail-good edges against a slow rail sweep

* ramp the rail fast to 0.9 V, then sweep it at 1 mV/us to 1.5 V and back
vsup vrail 0 pwl(0 0 10u 0.9 610u 1.5 620u 1.5 1220u 0.9)

* connect the reference, taps, comparators and clamp as in vigor_tap
xref vrail 0 vref nbias pbias ref_ok bias_ref
xsense vrail 0 tap_por tap_good rail_sense
xpor vrail 0 tap_por vref nbias ref_ok por_n comparator
xgood vrail 0 tap_good vref nbias ref_ok rail_good comparator
xclamp vrail 0 pbias clamp

* load the outputs with the logic's input inverters, and every net with its wire
xlpor vrail 0 por_n por_in rail_inv
xlgood vrail 0 rail_good good_in rail_inv
cw_vref vref 0 5f
cw_nbias nbias 0 5f
cw_pbias pbias 0 5f
cw_refok ref_ok 0 5f
cw_tpor tap_por 0 5f
cw_tgood tap_good 0 5f
cw_porn por_n 0 5f
cw_good rail_good 0 5f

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
