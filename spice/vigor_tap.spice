* vigor_tap: rectifier core and its drivers, reference, rail sensing, comparators and clamp

.subckt vigor_tap rf_p rf_n vrail vss por_n rail_good
+ en_c2 en_c3 en_c4 en_g2 en_g3 en_g4 en_s1 en_s2 en_s3 en_s4

xcore rf_p rf_n vrail vss out4
+ gs1 gs2 gs3 gs4 gcn2 gcn3 gcn4 gcp2 gcp3 gcp4 gg2 gg3 gg4 rect_core
xdrive en_c2 en_c3 en_c4 en_g2 en_g3 en_g4 en_s1 en_s2 en_s3 en_s4 vrail vss out4
+ gs1 gs2 gs3 gs4 gcn2 gcn3 gcn4 gcp2 gcp3 gcp4 gg2 gg3 gg4 stage_drive

* reference and rail taps
xref vrail vss vref nbias pbias ref_ok bias_ref
xsense vrail vss tap_por tap_good rail_sense

* power-on reset and rail-good, both held low until the reference runs
xpor vrail vss tap_por vref nbias ref_ok por_n comparator
xgood vrail vss tap_good vref nbias ref_ok rail_good comparator

xclamp vrail vss pbias clamp

* estimated wire loads
cwire_vref vref vss 5f
cwire_nbias nbias vss 5f
cwire_pbias pbias vss 5f
cwire_refok ref_ok vss 5f
cwire_tpor tap_por vss 5f
cwire_tgood tap_good vss 5f
cwire_porn por_n vss 5f
cwire_good rail_good vss 5f
cwire_c2 en_c2 vss 5f
cwire_c3 en_c3 vss 5f
cwire_c4 en_c4 vss 5f
cwire_g2 en_g2 vss 5f
cwire_g3 en_g3 vss 5f
cwire_g4 en_g4 vss 5f
cwire_s1 en_s1 vss 5f
cwire_s2 en_s2 vss 5f
cwire_s3 en_s3 vss 5f
cwire_s4 en_s4 vss 5f

.ends vigor_tap
