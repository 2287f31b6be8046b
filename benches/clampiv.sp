* clampiv: clamp current against the rail, biased from the reference

* hold the rail and sweep it at 1 mV/us from 1 V to 1.9 V
vsup vrail 0 pwl(0 0 2u 1.0 12u 1.0 912u 1.9)
vm_clamp vrail r_clamp 0
xref vrail 0 vref nbias pbias ref_ok bias_ref
xclamp r_clamp 0 pbias clamp
cw_vref vref 0 5f
cw_nbias nbias 0 5f
cw_pbias pbias 0 5f
cw_refok ref_ok 0 5f

.control
save v(vrail) i(vm_clamp)
tran 200n 912u
rusage trantime tranpoints traniter

* read the current at each rail, and the rail at 0.6 mA
let iclamp = i(vm_clamp)
let m_i120 = -1
let m_i135 = -1
let m_i145 = -1
let m_i150 = -1
let m_i180 = -1
let m_v06 = -1
meas tran m_i120 find iclamp when v(vrail)=1.20 rise=1
meas tran m_i135 find iclamp when v(vrail)=1.35 rise=1
meas tran m_i145 find iclamp when v(vrail)=1.45 rise=1
meas tran m_i150 find iclamp when v(vrail)=1.50 rise=1
meas tran m_i180 find iclamp when v(vrail)=1.80 rise=1
meas tran m_v06 find v(vrail) when iclamp=0.6m rise=1
if m_i120 > -1
  let i120 = m_i120*1e6
  echo "i_1v20_ua = $&i120"
end
if m_i135 > -1
  let i135 = m_i135*1e6
  echo "i_1v35_ua = $&i135"
end
if m_i145 > -1
  let i145 = m_i145*1e6
  echo "i_1v45_ua = $&i145"
end
if m_i150 > -1
  let i150 = m_i150*1e6
  echo "i_1v50_ua = $&i150"
end
if m_i180 > -1
  let i180 = m_i180*1e6
  echo "i_1v80_ua = $&i180"
end
if m_v06 > 0
  echo "v_0p6ma_v = $&m_v06"
end
.endc
.end
