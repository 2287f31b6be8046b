Device stress at 0 dBm, every enable word that the search issues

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

* enables at the rail or at ground, set by word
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

* start levels of the stack, as fractions of the rail, set by word
.param vs=1.72 o1=0.25 o2=0.5 o3=0.75 o4=1 b2=0.25 b3=0.5 b4=0.75
.ic v(vrail)={vs} v(xdut.xcore.out1)={o1*vs} v(xdut.xcore.out2)={o2*vs} v(xdut.xcore.out3)={o3*vs}
+ v(xdut.out4)={o4*vs} v(xdut.xcore.bot2)={b2*vs} v(xdut.xcore.bot3)={b3*vs} v(xdut.xcore.bot4)={b4*vs}
.tran 20p 400n 0 20p

.control
let t_settled = 150n
let vmax = 0

* the four counts, and each count with the taps of the next count added
set words = ( n4 n4to3 n4to2 n3 n3to4 n3to2 n2 n2to1 n1 )
set vmax_names = ( vmax_n4_v vmax_n4to3_v vmax_n4to2_v vmax_n3_v vmax_n3to4_v vmax_n3to2_v vmax_n2_v vmax_n2to1_v vmax_n1_v )
set rail_names = ( vrail_n4_v vrail_n4to3_v vrail_n4to2_v vrail_n3_v vrail_n3to4_v vrail_n3to2_v vrail_n2_v vrail_n2to1_v vrail_n1_v )
set c2 = ( 1 1 1 1 1 1 1 1 0 )
set c3 = ( 1 1 1 1 1 1 0 0 0 )
set c4 = ( 1 1 1 0 0 0 1 1 0 )
set g2 = ( 0 0 0 0 0 0 0 0 1 )
set g3 = ( 0 0 0 0 0 0 1 1 1 )
set g4 = ( 0 0 0 1 1 1 0 0 1 )
set s1 = ( 0 0 0 0 0 0 0 1 1 )
set s2 = ( 0 0 1 0 0 1 1 1 1 )
set s3 = ( 0 1 0 1 1 1 0 1 1 )
set s4 = ( 1 1 1 0 1 1 1 1 1 )
set f1 = ( 0.25 0.3333 0.5 0.3333 0.3333 0.5 0.5 1 1 )
set f2 = ( 0.5 0.6667 1 0.6667 0.6667 1 1 1 1 )
set f3 = ( 0.75 1 1 1 1 1 0.5 1 1 )
set f4 = ( 1 1 1 0.3333 1 1 1 1 1 )
set fb2 = ( 0.25 0.3333 0.5 0.3333 0.3333 0.5 0.5 1 0 )
set fb3 = ( 0.5 0.6667 1 0.6667 0.6667 1 0 0 0 )
set fb4 = ( 0.75 1 1 0 0 0 0.5 1 0 )

set outs = ( xdut.xcore.out1 xdut.xcore.out2 xdut.xcore.out3 xdut.out4 )

let w = 1
while w <= $#words

  * set the word and the start levels
  alterparam ec2=$c2[$&w]
  alterparam ec3=$c3[$&w]
  alterparam ec4=$c4[$&w]
  alterparam eg2=$g2[$&w]
  alterparam eg3=$g3[$&w]
  alterparam eg4=$g4[$&w]
  alterparam es1=$s1[$&w]
  alterparam es2=$s2[$&w]
  alterparam es3=$s3[$&w]
  alterparam es4=$s4[$&w]
  alterparam o1=$f1[$&w]
  alterparam o2=$f2[$&w]
  alterparam o3=$f3[$&w]
  alterparam o4=$f4[$&w]
  alterparam b2=$fb2[$&w]
  alterparam b3=$fb3[$&w]
  alterparam b4=$fb4[$&w]
  reset
  save vrail vss xdut.xcore.out1 xdut.xcore.out2 xdut.xcore.out3 xdut.out4 xdut.xcore.bot2
  save xdut.xcore.bot3 xdut.xcore.bot4 xdut.gs1 xdut.gs2 xdut.gs3 xdut.gs4
  save xdut.gcn2 xdut.gcn3 xdut.gcn4 xdut.gcp2 xdut.gcp3 xdut.gcp4 xdut.gg2 xdut.gg3 xdut.gg4
  run
  rusage trantime tranpoints traniter
  linearize
  let i1 = floor(t_settled/20e-12)
  let i2 = length(time) - 1

  * node pairs across every switch: taps, chain and ground
  set first = ( vrail )
  set second = ( vss )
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

  * every stage output against ground, parked or not
  set first = ( $first $outs )
  set second = ( $second vss vss vss vss )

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
  set name = $vmax_names[$&w]
  echo "$name = $&worst"
  if worst > vmax
    let vmax = worst
  end

  let rail = mean(v(vrail)[i1,i2])
  set name = $rail_names[$&w]
  echo "$name = $&rail"
  destroy all
  let w = w + 1
end

echo "vmax_v = $&vmax"
.endc
.end
