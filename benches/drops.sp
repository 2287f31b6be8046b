Stage-select on-switch drops at DC, through the switch drivers

.include $ROOT/benches/drops.inc

xdrive en_c2 en_c3 en_c4 en_g2 en_g3 en_g4 en_s1 en_s2 en_s3 en_s4 vrail 0 out4
+ gs1 gs2 gs3 gs4 gcn2 gcn3 gcn4 gcp2 gcp3 gcp4 gg2 gg3 gg4 stage_drive

* enables at the rail or at ground
ven_c2 en_c2 0 {ec2*vr}
ven_c3 en_c3 0 {ec3*vr}
ven_c4 en_c4 0 {ec4*vr}
ven_g2 en_g2 0 {eg2*vr}
ven_g3 en_g3 0 {eg3*vr}
ven_g4 en_g4 0 {eg4*vr}
ven_s1 en_s1 0 {es1*vr}
ven_s2 en_s2 0 {es2*vr}
ven_s3 en_s3 0 {es3*vr}
ven_s4 en_s4 0 {es4*vr}

.end
