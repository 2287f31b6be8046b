* Stage-select drops: the switches, the stage currents and the measurement
* The deck that includes this sets the switch gates from ec2 .. es4 and vr.

.param vr=1.2 rst=10meg
.param is1=3u is2=3u is3=3u is4=3u
.param ec2=1 ec3=1 ec4=1 eg2=0 eg3=0 eg4=0 es1=0 es2=0 es3=0 es4=1

xselect out1 out2 out3 out4 bot2 bot3 bot4 vrail 0
+ gs1 gs2 gs3 gs4 gcn2 gcn3 gcn4 gcp2 gcp3 gcp4 gg2 gg3 gg4 stage_select
vrail vrail 0 {vr}

* stages as current sources, each with a shunt that sets its voltage
i1 0 out1 {is1}
r1 out1 0 {rst}
i2 bot2 out2 {is2}
r2 out2 bot2 {rst}
i3 bot3 out3 {is3}
r3 out3 bot3 {rst}
i4 bot4 out4 {is4}
r4 out4 bot4 {rst}

.control
let drop_low = 0
let drop_high = 0
* At 3 uA the shunts would take 1% of the current, so the sources add it back.
* The 0.6 mA cases hold the rail at 1.6 V, below the clamp's 1.75 V, for less gate drive.

* count 4 at 3 uA through the chain, rail 1.2 V
let isrc = 3e-6 + 0.3/1e7
alterparam is1 = $&isrc
alterparam is2 = $&isrc
alterparam is3 = $&isrc
alterparam is4 = $&isrc
reset
op
let d = 1000*(v(out1)-v(bot2))
echo "n4_c2_mv = $&d"
let drop_low = (drop_low + abs(d) + abs(drop_low - abs(d))) / 2
let d = 1000*(v(out2)-v(bot3))
echo "n4_c3_mv = $&d"
let drop_low = (drop_low + abs(d) + abs(drop_low - abs(d))) / 2
let d = 1000*(v(out3)-v(bot4))
echo "n4_c4_mv = $&d"
let drop_low = (drop_low + abs(d) + abs(drop_low - abs(d))) / 2
let d = 1000*(v(out4)-v(vrail))
echo "n4_s4_mv = $&d"
let drop_low = (drop_low + abs(d) + abs(drop_low - abs(d))) / 2

* count 4 at 0.6 mA through the chain
alterparam vr = 1.6
alterparam is1 = 0.6m
alterparam is2 = 0.6m
alterparam is3 = 0.6m
alterparam is4 = 0.6m
reset
op
let d = 1000*(v(out1)-v(bot2))
echo "n4_hi_c2_mv = $&d"
let drop_high = (drop_high + abs(d) + abs(drop_high - abs(d))) / 2
let d = 1000*(v(out2)-v(bot3))
echo "n4_hi_c3_mv = $&d"
let drop_high = (drop_high + abs(d) + abs(drop_high - abs(d))) / 2
let d = 1000*(v(out3)-v(bot4))
echo "n4_hi_c4_mv = $&d"
let drop_high = (drop_high + abs(d) + abs(drop_high - abs(d))) / 2
let d = 1000*(v(out4)-v(vrail))
echo "n4_hi_s4_mv = $&d"
let drop_high = (drop_high + abs(d) + abs(drop_high - abs(d))) / 2

* count 3 at 0.6 mA through the chain, stage 4 parked at a third of the rail
alterparam ec4 = 0
alterparam eg4 = 1
alterparam es3 = 1
alterparam es4 = 0
alterparam is4 = 53n
reset
op
let d = 1000*(v(out1)-v(bot2))
echo "n3_c2_mv = $&d"
let drop_high = (drop_high + abs(d) + abs(drop_high - abs(d))) / 2
let d = 1000*(v(out2)-v(bot3))
echo "n3_c3_mv = $&d"
let drop_high = (drop_high + abs(d) + abs(drop_high - abs(d))) / 2
let d = -1000*v(bot4)
echo "n3_g4_mv = $&d"
let drop_high = (drop_high + abs(d) + abs(drop_high - abs(d))) / 2
let d = 1000*(v(out3)-v(vrail))
echo "n3_s3_mv = $&d"
let drop_high = (drop_high + abs(d) + abs(drop_high - abs(d))) / 2

* count 2 at 0.6 mA through each chain
alterparam ec3 = 0
alterparam ec4 = 1
alterparam eg3 = 1
alterparam eg4 = 0
alterparam es2 = 1
alterparam es3 = 0
alterparam es4 = 1
alterparam is4 = 0.6m
reset
op
let d = 1000*(v(out1)-v(bot2))
echo "n2_c2_mv = $&d"
let drop_high = (drop_high + abs(d) + abs(drop_high - abs(d))) / 2
let d = -1000*v(bot3)
echo "n2_g3_mv = $&d"
let drop_high = (drop_high + abs(d) + abs(drop_high - abs(d))) / 2
let d = 1000*(v(out3)-v(bot4))
echo "n2_c4_mv = $&d"
let drop_high = (drop_high + abs(d) + abs(drop_high - abs(d))) / 2
let d = 1000*(v(out2)-v(vrail))
echo "n2_s2_mv = $&d"
let drop_high = (drop_high + abs(d) + abs(drop_high - abs(d))) / 2
let d = 1000*(v(out4)-v(vrail))
echo "n2_s4_mv = $&d"
let drop_high = (drop_high + abs(d) + abs(drop_high - abs(d))) / 2

* count 1 at 0.6 mA from every stage
alterparam ec2 = 0
alterparam ec4 = 0
alterparam eg2 = 1
alterparam eg4 = 1
alterparam es1 = 1
alterparam es3 = 1
reset
op
let d = -1000*v(bot2)
echo "n1_g2_mv = $&d"
let drop_high = (drop_high + abs(d) + abs(drop_high - abs(d))) / 2
let d = -1000*v(bot3)
echo "n1_g3_mv = $&d"
let drop_high = (drop_high + abs(d) + abs(drop_high - abs(d))) / 2
let d = -1000*v(bot4)
echo "n1_g4_mv = $&d"
let drop_high = (drop_high + abs(d) + abs(drop_high - abs(d))) / 2
let d = 1000*(v(out1)-v(vrail))
echo "n1_s1_mv = $&d"
let drop_high = (drop_high + abs(d) + abs(drop_high - abs(d))) / 2
let d = 1000*(v(out2)-v(vrail))
echo "n1_s2_mv = $&d"
let drop_high = (drop_high + abs(d) + abs(drop_high - abs(d))) / 2
let d = 1000*(v(out3)-v(vrail))
echo "n1_s3_mv = $&d"
let drop_high = (drop_high + abs(d) + abs(drop_high - abs(d))) / 2
let d = 1000*(v(out4)-v(vrail))
echo "n1_s4_mv = $&d"
let drop_high = (drop_high + abs(d) + abs(drop_high - abs(d))) / 2

* largest on-switch drop at 3 uA and at 0.6 mA
echo "drop_3ua_max_mv = $&drop_low"
echo "drop_0p6ma_max_mv = $&drop_high"
.endc
