* clampiv_nobias: clamp current against the rail, with pbias held at vss

* hold the rail and sweep it at 1 mV/us from 1 V to 1.9 V
vsup vrail 0 pwl(0 0 2u 1.0 12u 1.0 912u 1.9)
vm_clamp vrail r_clamp 0
xclamp r_clamp 0 0 clamp

.control
save v(vrail) i(vm_clamp)
tran 200n 912u
rusage trantime tranpoints traniter

* read the current at 1.45 V, and the rail at 0.6 mA
let iclamp = i(vm_clamp)
let m_i145 = -1
let m_v06 = -1
meas tran m_i145 find iclamp when v(vrail)=1.45 rise=1
meas tran m_v06 find v(vrail) when iclamp=0.6m rise=1
if m_i145 > -1
  let i145 = m_i145*1e6
  echo "i_1v45_ua = $&i145"
end
if m_v06 > 0
  echo "v_0p6ma_v = $&m_v06"
end
.endc
.end
