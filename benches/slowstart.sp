* slowstart: POR and rail-good on a slow cold start with RF off

* ramp the rail from 0 V to 1.5 V in 100 ms through 10 ohm, as the 1 uF store charges at
* -12 dBm; the source starts at 0 V, so every node does too
vsrc src 0 pwl(0 0 100m 1.5)
rsrc src vrail 10

* connect the reference, taps, comparators and clamp as in vigor_tap
.include $ROOT/benches/sense_blocks.inc

.control
save v(vrail) v(por_n) v(rail_good)
tran 50u 100m 0 50u
rusage trantime tranpoints traniter

* an output counts as high above half the rail, and only once the rail has passed 0.45 V
let dpor = v(por_n) - 0.5*v(vrail)
let dgood = v(rail_good) - 0.5*v(vrail)
let m_t045 = -1
meas tran m_t045 when v(vrail)=0.45 rise=1

if m_t045 > 0
  * POR: the rail where por_n first rises, or 0.45 V if it is already high there
  let m_por045 = 0
  let m_por_rise = -1
  meas tran m_por045 find dpor at=$&m_t045
  if m_por045 > 0
    meas tran m_por_rise find v(vrail) at=$&m_t045
  else
    meas tran m_por_rise find v(vrail) when dpor=0 rise=1 from=$&m_t045
  end
  if m_por_rise > 0
    echo "por_rise_v = $&m_por_rise"
  end

  * rail-good: time high while the rail is between 0.45 V and 1.3 V
  let early = (dgood gt 0) * (v(vrail) gt 0.45) * (v(vrail) lt 1.3)
  let m_early = -1
  meas tran m_early integ early from=0 to=100m
  if m_early > -0.5
    let good_early_ms = m_early * 1e3
    echo "good_early_ms = $&good_early_ms"
  end
end
.endc
.end
