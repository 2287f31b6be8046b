Stage-select on-switch drops at DC, the switches alone

.include $ROOT/benches/drops.inc

* switch gates at the rail or at ground, as the drivers set them for each word
vgs1 gs1 0 {(1-es1)*vr}
vgs2 gs2 0 {(1-es2)*vr}
vgs3 gs3 0 {(1-es3)*vr}
vgs4 gs4 0 {(1-es4)*vr}
vgcn2 gcn2 0 {ec2*vr}
vgcn3 gcn3 0 {ec3*vr}
vgcn4 gcn4 0 {ec4*vr}
vgcp2 gcp2 0 {(1-ec2)*vr}
vgcp3 gcp3 0 {(1-ec3)*vr}
vgcp4 gcp4 0 {(1-ec4)*vr}
vgg2 gg2 0 {eg2*vr}
vgg3 gg3 0 {eg3*vr}
vgg4 gg4 0 {eg4*vr}

.end
