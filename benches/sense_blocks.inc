* Reference, taps, comparators and clamp, loaded as in vigor_tap

xref vrail 0 vref nbias pbias ref_ok bias_ref
xsense vrail 0 tap_por tap_good rail_sense
xpor vrail 0 tap_por vref nbias ref_ok por_n comparator
xgood vrail 0 tap_good vref nbias ref_ok rail_good comparator
xclamp vrail 0 pbias clamp

* logic input inverters and wire loads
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
