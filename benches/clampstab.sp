* clampstab: phase margin of the clamp's shunt loop on the rail store

* The store and a 100 uA current source make the rail an integrator, and the clamp
* closes the loop through the rail itself, so the loop is broken at the rail: a
* 1 F capacitor injects an AC voltage while the clamp sets its own DC point. The
* loop gain is then the clamp's admittance over the store's, T = i_clamp/i_store.
.param cstore=10p
iin 0 vrail 100u
vm_store vrail st 0
cst st 0 {cstore}
cinj vrail inj 1
vinj inj 0 dc 0 ac 1

* bias the clamp from the reference, with ammeters on the clamp and the store
vm_clamp vrail r_clamp 0
xref vrail 0 vref nbias pbias ref_ok bias_ref
xclamp r_clamp 0 pbias clamp
cw_vref vref 0 5f
cw_nbias nbias 0 5f
cw_pbias pbias 0 5f
cw_refok ref_ok 0 5f

.control
op
let m_vop = v(vrail)
let m_ishunt = i(vm_clamp)*1e6
echo "clamp operating point: $&m_vop V, $&m_ishunt uA"
ac dec 20 10 1e10

* form the loop gain from the two branch currents
let t = i(vm_clamp)/i(vm_store)
let tmag = mag(t)
let tph = 180/pi*cph(t)

* take the margin from the lowest unwrapped phase wherever |T| >= 1, so that a
* loop that wraps past -180 degrees while its gain is still high is caught too
let high = tmag ge 1
let nhigh = maximum(high)
if nhigh > 0
  if tmag[length(tmag)-1] < 1
    let phlow = tph*high + 1e4*(1-high)
    let pm = 180 + minimum(phlow)
    let m_fc = 0
    meas ac m_fc when tmag=1 fall=last
    echo "crossover $&m_fc Hz"
    echo "pm_deg = $&pm"
  end
end
.endc
.end
