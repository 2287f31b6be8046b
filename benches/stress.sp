Device stress at 0 dBm, stage counts 1 to 4

.include $ROOT/spice/rect_core.spice
.include $ROOT/spice/vigor_tap.spice
.include $ROOT/benches/rf_source.inc

xsource rf_p rf_n vss rf_source pin_dbm=0
xdut rf_p rf_n vrail vss por_n rail_good en_c2 en_c3 en_c4 en_g2 en_g3 en_g4 en_s1 en_s2 en_s3 en_s4 vigor_tap
vground vss 0 0

* microcontroller asleep on a small store, started near the clamp so that
* the clamp loop settles within the run
cstore vrail vss 30p
isleep vrail vss 1u

* enables at the rail or at ground, set by count
.param ec2=1 ec3=1 ec4=1 eg2=0 eg3=0 eg4=0 es1=0 es2=0 es3=0 es4=1
een_c2 en_c2 vss vrail vss {ec2}
een_c3 en_c3 vss vrail vss {ec3}
een_c4 en_c4 vss vrail vss {ec4}
een_g2 en_g2 vss vrail vss {eg2}
een_g3 en_g3 vss vrail vss {eg3}
een_g4 en_g4 vss vrail vss {eg4}
een_s1 en_s1 vss vrail vss {es1}
een_s2 en_s2 vss vrail vss {es2}
een_s3 en_s3 vss vrail vss {es3}
een_s4 en_s4 vss vrail vss {es4}

* start levels of the stack, as fractions of the rail, set by count
.param vs=1.72 o1=0.25 o2=0.5 o3=0.75 o4=1 b2=0.25 b3=0.5 b4=0.75
.ic v(vrail)={vs} v(xdut.xcore.out1)={o1*vs} v(xdut.xcore.out2)={o2*vs} v(xdut.xcore.out3)={o3*vs}
+ v(xdut.out4)={o4*vs} v(xdut.xcore.bot2)={b2*vs} v(xdut.xcore.bot3)={b3*vs} v(xdut.xcore.bot4)={b4*vs}
.tran 20p 400n 0 20p

.control
let t_settled = 150n
let vmax = 0
let vgd = 0
set vmax_names = ( vmax_n1_v vmax_n2_v vmax_n3_v vmax_n4_v )
set rail_names = ( vrail_n1_v vrail_n2_v vrail_n3_v vrail_n4_v )
set inner_a = ( xdut.xcore.xstage1.a xdut.xcore.xstage2.a xdut.xcore.xstage3.a xdut.xcore.xstage4.a )
set inner_b = ( xdut.xcore.xstage1.b xdut.xcore.xstage2.b xdut.xcore.xstage3.b xdut.xcore.xstage4.b )

foreach count 4 3 2 1

  * enables and start levels by the stage-select table
  if $count = 3
    alterparam ec4=0
    alterparam eg4=1
    alterparam es3=1
    alterparam es4=0
    alterparam o1=0.3333
    alterparam o2=0.6667
    alterparam o3=1
    alterparam o4=0.3333
    alterparam b2=0.3333
    alterparam b3=0.6667
    alterparam b4=0
  end
  if $count = 2
    alterparam ec3=0
    alterparam ec4=1
    alterparam eg3=1
    alterparam eg4=0
    alterparam es2=1
    alterparam es3=0
    alterparam es4=1
    alterparam o1=0.5
    alterparam o2=1
    alterparam o3=0.5
    alterparam o4=1
    alterparam b2=0.5
    alterparam b3=0
    alterparam b4=0.5
  end
  if $count = 1
    alterparam ec2=0
    alterparam ec4=0
    alterparam eg2=1
    alterparam eg4=1
    alterparam es1=1
    alterparam es3=1
    alterparam o1=1
    alterparam o3=1
    alterparam b2=0
    alterparam b4=0
  end
  reset
  save vrail vss xdut.xcore.out1 xdut.xcore.out2 xdut.xcore.out3 xdut.out4 xdut.xcore.bot2
  save xdut.xcore.bot3 xdut.xcore.bot4 xdut.gs1 xdut.gs2
  save xdut.gs3 xdut.gs4 xdut.gcn2 xdut.gcn3
  save xdut.gcn4 xdut.gcp2 xdut.gcp3
  save xdut.gcp4 xdut.gg2 xdut.gg3 xdut.gg4
  save xdut.xcore.xstage1.a xdut.xcore.xstage1.b xdut.xcore.xstage2.a xdut.xcore.xstage2.b
  save xdut.xcore.xstage3.a xdut.xcore.xstage3.b xdut.xcore.xstage4.a xdut.xcore.xstage4.b
  run
  rusage trantime tranpoints traniter
  linearize
  let i1 = floor(t_settled/20e-12)
  let i2 = length(time) - 1

  * node pairs across every switch: taps, chain and ground
  set first = ( vrail )
  set second = ( vss )
  set outs = ( xdut.xcore.out1 xdut.xcore.out2 xdut.xcore.out3 xdut.out4 )
  foreach k 1 2 3 4
    set first = ( $first xdut.gs$k xdut.gs$k $outs[$k] )
    set second = ( $second $outs[$k] vrail vrail )
  end
  foreach k 2 3 4
    let j = $k - 1
    set first = ( $first xdut.gcn$k xdut.gcn$k xdut.gcp$k )
    set second = ( $second xdut.xcore.out$&j xdut.xcore.bot$k xdut.xcore.out$&j )
    set first = ( $first xdut.gcp$k xdut.xcore.out$&j )
    set second = ( $second xdut.xcore.bot$k xdut.xcore.bot$k )
    set first = ( $first xdut.gg$k xdut.gg$k xdut.xcore.bot$k )
    set second = ( $second xdut.xcore.bot$k vss vss )
  end

  * the parked stage's output at three stages
  if $count = 3
    set first = ( $first xdut.out4 )
    set second = ( $second vss )
  end

  let worst = 0
  let n = 1
  while n <= $#first
    set p = $first[$&n]
    set q = $second[$&n]
    let d = vecmax(abs(v($p) - v($q))[i1,i2])
    if d > worst
      let worst = d
    end
    let n = n + 1
  end
  set name = $vmax_names[$count]
  echo "$name = $&worst"
  if worst > vmax
    let vmax = worst
  end

  * peak gate-drain voltage of the active stages' rectifying devices
  let active = 4
  if $count = 3
    let active = 3
  end
  let m = 1
  while m <= active
    set p = $inner_a[$&m]
    set q = $inner_b[$&m]
    let d = vecmax(abs(v($p) - v($q))[i1,i2])
    if d > vgd
      let vgd = d
    end
    let m = m + 1
  end

  let rail = mean(v(vrail)[i1,i2])
  set name = $rail_names[$count]
  echo "$name = $&rail"
  destroy all
end

echo "vmax_v = $&vmax"
echo "vgd_max_v = $&vgd"
.endc
.end
