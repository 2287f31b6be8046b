* iq: quiescent current of the reference, taps, comparators and clamp at 1.2 V

* hold the rail at 1.2 V after a 1 us ramp, with one ammeter per block
vsup vrail 0 pwl(0 0 1u 1.2)
vm_ref vrail r_ref 0
vm_sense vrail r_sense 0
vm_por vrail r_por 0
vm_good vrail r_good 0
vm_clamp vrail r_clamp 0

* connect the blocks as in vigor_tap
xref r_ref 0 vref nbias pbias ref_ok bias_ref
xsense r_sense 0 tap_por tap_good rail_sense
xpor r_por 0 tap_por vref nbias ref_ok por_n comparator
xgood r_good 0 tap_good vref nbias ref_ok rail_good comparator
xclamp r_clamp 0 pbias clamp

* load the outputs and nets, outside the measured set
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
save v(vrail) i(vm_ref) i(vm_sense) i(vm_por) i(vm_good) i(vm_clamp)
tran 10n 20u
rusage trantime tranpoints traniter

* average the settled idle current over the last 5 us, from a transient because a
* failed operating point would pass silently
meas tran m_vrail avg v(vrail) from=15u to=20u
meas tran m_ref avg i(vm_ref) from=15u to=20u
meas tran m_sense avg i(vm_sense) from=15u to=20u
meas tran m_por avg i(vm_por) from=15u to=20u
meas tran m_good avg i(vm_good) from=15u to=20u
meas tran m_clamp avg i(vm_clamp) from=15u to=20u
let iq = (m_ref + m_sense + m_por + m_good + m_clamp)*1e9
let iq_ref = m_ref*1e9
let iq_sense = m_sense*1e9
let iq_por = m_por*1e9
let iq_good = m_good*1e9
let iq_clamp = m_clamp*1e9
echo "vrail_held_v = $&m_vrail"
echo "iq_na = $&iq"
echo "iq_ref_na = $&iq_ref"
echo "iq_sense_na = $&iq_sense"
echo "iq_por_na = $&iq_por"
echo "iq_good_na = $&iq_good"
echo "iq_clamp_na = $&iq_clamp"
.endc
.end
