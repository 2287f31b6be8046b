* clampstep: rail under a 10 uA to 600 uA rectifier step on three stores

* one rail for each store, each with its own reference and clamp
.subckt railcell vrail cstore=10p
iin 0 vrail pwl(0 10u 100u 10u 100.1u 600u 700u 600u 700.1u 10u 1m 10u)
cst vrail 0 {cstore}
xref vrail 0 vref nbias pbias ref_ok bias_ref
xclamp vrail 0 pbias clamp
cw_vref vref 0 5f
cw_nbias nbias 0 5f
cw_pbias pbias 0 5f
cw_refok ref_ok 0 5f
.ends

x10p v10p railcell cstore=10p
x150p v150p railcell cstore=150p
x1u v1u railcell cstore=1u

* start every rail near the knee, so that the 1 uF rail reaches the clamp within the run
.ic v(v10p)=1.6 v(v150p)=1.6 v(v1u)=1.6

.control
save v(v10p) v(v150p) v(v1u)
tran 10n 1m 0 20n uic
rusage trantime tranpoints traniter

* take the peak-to-peak about the straight line through each window's ends, so that
* the slow drift of the 1 uF rail at 10 uA does not count as ripple
compose starts values 80e-6 650e-6 950e-6
compose ends values 100e-6 700e-6 1e-3
let worst = 0
let vhigh = 0
let failed = 0
foreach node v10p v150p v1u
  let k = 0
  while k < 3
    let t_a = starts[k]
    let t_b = ends[k]
    let m_va = -1
    let m_vb = -1
    let m_avg = -1
    meas tran m_va find v($node) at=$&t_a
    meas tran m_vb find v($node) at=$&t_b
    meas tran m_avg avg v($node) from=$&t_a to=$&t_b
    if m_va < 0 | m_vb < 0 | m_avg < 0
      let failed = 1
    end
    let inside = (time ge t_a)*(time le t_b)
    let dev = (v($node) - m_va - (m_vb - m_va)*(time - t_a)/(t_b - t_a))*inside
    let pp = (maximum(dev) - minimum(dev))*1e3
    echo "$node, $&t_a to $&t_b s: ripple $&pp mV, mean $&m_avg V"
    let worst = max(worst, pp)
    if k = 1
      let vhigh = max(vhigh, m_avg)
    end
    let k = k + 1
  end
end
if failed = 0
  echo "ripple_mv = $&worst"
  echo "v_600ua_v = $&vhigh"
end
.endc
.end
