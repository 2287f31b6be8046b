* refstart: reference settling after a fast and a slow rail ramp to vdd

.param tramp=100n
vsup vrail 0 pwl(0 0 0.2u 0 {0.2u+tramp} {vdd})

* connect the reference, taps, comparators and clamp as in vigor_tap
.include $ROOT/benches/sense_blocks.inc


.control
save v(vrail) v(vref) v(nbias)
let worst = 0
let found = 0
foreach ramp 100e-9 20e-6
  alterparam tramp = $ramp
  reset
  let t_end = 0.2e-6 + $ramp
  let t_stop = t_end + 6e-6
  let t_final = t_end + 5.9e-6
  tran 2n $&t_stop
  rusage trantime tranpoints traniter

  * final values, then the last time each left its 1 % band; nbias is the gate
  * of the loop's NMOS diode, where 1 % of current is n*Ut*0.01, taken as 0.3 mV
  meas tran m_vf find v(vref) at=$&t_final
  meas tran m_nf find v(nbias) at=$&t_final
  let dv = abs(v(vref) - m_vf) - 0.01*abs(m_vf)
  let di = abs(v(nbias) - m_nf) - 0.3e-3
  let m_tv = -1
  let m_ti = -1
  meas tran m_tv when dv=0 fall=last
  meas tran m_ti when di=0 fall=last
  if m_tv > 0
    if m_ti > 0
      let found = found + 1
      let settle = max(m_tv, m_ti) - t_end
      if settle > worst
        let worst = settle
      end
      echo "ramp $ramp s: vref $&m_vf V, nbias $&m_nf V, settled $&settle s after the ramp"
    end
  end
end

* count a reference that settled before the ramp ended as zero
if found = 2
  let t_start = max(worst, 0)*1e6
  echo "t_start_us = $&t_start"
end
.endc
.end
