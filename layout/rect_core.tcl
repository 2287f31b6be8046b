# rect_core layout

set out build/layout
file mkdir $out
snap internal

# Geometry helpers, in um
proc um {v} { return [format %.3fum $v] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# Via stack between two metal levels (1 to 4)
proc via {x y from to} {
    set cuts {1 m2contact 2 m3contact 3 via3}
    set size {1 0.32 2 0.4 3 0.4}
    for {set level $from} {$level < $to} {incr level} {
        set h [expr {[dict get $size $level] / 2.0}]
        set m [expr {$h + 0.06}]
        rect metal$level [expr {$x - $m}] [expr {$y - $m}] [expr {$x + $m}] [expr {$y + $m}]
        rect metal[expr {$level + 1}] [expr {$x - $m}] [expr {$y - $m}] [expr {$x + $m}] [expr {$y + $m}]
        rect [dict get $cuts $level] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

proc pin {net layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
}

# Center a generated device at (x, y), mirrored left to right if flip is set.
# The kit's devices are symmetric about their origin, so the bounding box sets the place.
proc place {name x y flip} {
    select cell $name
    if {$flip} { sideways }
    lassign [select bbox] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 400.0}]
    set dy [expr {$y - ($y1 + $y2) / 400.0}]
    if {$dx >= 0} { move e [um $dx] } else { move w [um [expr {-$dx}]] }
    if {$dy >= 0} { move n [um $dy] } else { move s [um [expr {-$dy}]] }
    select clear
}

# Taps: diffusion strip with licon, li, mcon and metal1
proc tap {kind xa ya xb yb} {
    set x1 [expr {min($xa, $xb)}]
    set x2 [expr {max($xa, $xb)}]
    set y1 [expr {min($ya, $yb)}]
    set y2 [expr {max($ya, $yb)}]
    set diff [dict get {n nsubstratendiff p psubstratepdiff} $kind]
    set cont [dict get {n nsubstratencontact p psubstratepcontact} $kind]
    rect $diff $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    rect locali [expr {$x1 + 0.165}] [expr {$y1 + 0.085}] [expr {$x2 - 0.165}] [expr {$y2 - 0.085}]
    rect viali [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    rect metal1 [expr {$x1 + 0.105}] [expr {$y1 + 0.105}] [expr {$x2 - 0.105}] [expr {$y2 - 0.105}]
}

# Transistor from the kit's generator, with its own straps. Fingers at 0.48 um pitch,
# even nf so that both outer stripes are the source. The source comb ends in a metal2
# spine on side sside (-1 left, +1 right), the drain comb on the other side, and the gate
# bars above and below the fingers meet in a metal1 strip on side gside.
proc fet {kind name x y w nf sside gside {flip 0}} {
    set params [sky130::sky130_fd_pr__${kind}_defaults]
    dict set params w $w
    dict set params l 0.15
    dict set params nf $nf
    dict set params guard 0
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$params
    place $name $x $y $flip

    set half [expr {$w / 2.0}]
    set reach [expr {$nf * 0.24}]

    # gate bars and their strip
    set gin [expr {$x - $gside * (($nf - 1) * 0.24 + 0.145)}]
    set gout [expr {$x + $gside * ($reach + 0.68)}]
    rect metal1 $gin [expr {$y + $half + 0.205}] $gout [expr {$y + $half + 0.435}]
    rect metal1 $gin [expr {$y - $half - 0.205}] $gout [expr {$y - $half - 0.435}]
    rect metal1 [expr {$x + $gside * ($reach + 0.38)}] [expr {$y - $half - 0.435}] $gout [expr {$y + $half + 0.435}]

    # source and drain combs
    set sfar [expr {$x - $sside * ($reach + 0.16)}]
    set sspine [expr {$x + $sside * ($reach + 0.7)}]
    set dnear [expr {$x + $sside * (($nf / 2 - 1) * 0.48 + 0.16)}]
    set dspine [expr {$x - $sside * ($reach + 0.7)}]
    set bars [expr {int(floor($w))}]
    for {set i 0} {$i < $bars} {incr i} {
        set yb [expr {$y + ($i - ($bars - 1) / 2.0) * 1.0}]
        if {$i % 2 == 0} {
            hwire metal2 $yb $sfar $sspine 0.32
            set first 0
        } else {
            hwire metal2 $yb $dnear $dspine 0.32
            set first 1
        }
        for {set j $first} {$j <= $nf} {incr j 2} {
            set xs [expr {$x + ($j - $nf / 2.0) * 0.48}]
            rect metal1 [expr {$xs - 0.13}] [expr {$yb - 0.22}] [expr {$xs + 0.13}] [expr {$yb + 0.22}]
            rect m2contact [expr {$xs - 0.13}] [expr {$yb - 0.16}] [expr {$xs + 0.13}] [expr {$yb + 0.16}]
        }
    }
    vwire metal2 $sspine [expr {$y - $half}] [expr {$y + $half}]
    vwire metal2 $dspine [expr {$y - $half}] [expr {$y + $half}]
    return [dict create s $sspine d $dspine g [expr {$x + $gside * ($reach + 0.53)}] \
        top [expr {$y + $half + 0.32}] bottom [expr {$y - $half - 0.32}]]
}

proc mim {name x y {flip 0}} {
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w 22
    dict set params l 22
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$params
    place $name $x $y $flip
}

# Floorplan
set pitch 42.0
set rfx 41.0
set outx {1 44.0 2 45.2 3 44.0 4 45.2}
set botx 47.0
set vssx 53.0
set railx 64.5
set pinx 80.0

# One bridge stage with its base at y0. The rf_p half (s = -1) and the rf_n half (s = +1)
# mirror each other about x = 0.
proc stage {k y0} {
    global rfx
    set s1 [expr {$y0 + 6.0}]

    # wells: deep n-well at top, p-well island at bot
    rect dnwell -14 $y0 14 [expr {$y0 + 12.6}]
    rect nwell -14.4 [expr {$y0 - 0.4}] 14.4 [expr {$y0 + 13.0}]
    box [um -5] [um [expr {$y0 + 3.5}]] [um 5] [um [expr {$y0 + 8.5}]]
    erase nwell
    tap p -0.25 [expr {$y0 + 4.5}] 0.25 [expr {$y0 + 7.5}]

    foreach s {-1 1} side {p n} {
        set flip [expr {$s > 0}]
        set n [fet nfet_01v8_lvt M1$side$k [expr {$s * 2.5}] $s1 2 2 [expr {-$s}] $s $flip]
        set p [fet pfet_01v8 M3$side$k [expr {$s * 9.0}] $s1 6 4 $s $s $flip]
        tap n [expr {$s * 12.1}] [expr {$y0 + 3.0}] [expr {$s * 12.6}] [expr {$y0 + 9.0}]
        rect metal1 [expr {$s * 12.205}] [expr {$y0 + 1.3}] [expr {$s * 12.495}] [expr {$y0 + 3.2}]

        # drains of the half
        hwire metal2 $s1 [dict get $n d] [dict get $p d]
        vwire metal3 [expr {$s * 5.5}] $s1 [expr {$y0 + 13.5}]
        via [expr {$s * 5.5}] $s1 2 3

        # gates of the half, joined under the pfet
        set gn [dict get $n g]
        vwire metal1 $gn [dict get $n bottom] [expr {$y0 + 2.68}] 0.3
        hwire metal1 [expr {$y0 + 2.68}] $gn [dict get $p g] 0.23

        # sources: bot to the p-well tap, top to the n-well tap and the top bus
        hwire metal2 $s1 [dict get $n s] 0
        vwire metal2 [dict get $p s] [expr {$y0 + 1.5}] $s1
        via [expr {$s * 12.35}] [expr {$y0 + 1.5}] 1 2

        # coupling capacitor, bottom plate to the RF bus
        mim C$side$k [expr {$s * 26.0}] [expr {$y0 + 27.5}] [expr {$s < 0}]
        rect metal3 [expr {$s * ($rfx - 1.0)}] [expr {$y0 + 19.5}] [expr {$s * 37.93}] [expr {$y0 + 35.5}]
        rect metal4 [expr {$s * 15.5}] [expr {$y0 + 13.2}] [expr {$s * 17.0}] [expr {$y0 + 17.5}]
        hwire metal4 [expr {$y0 + 13.5}] [expr {$s * 5.5}] [expr {$s * 17.0}] 0.6
        via [expr {$s * 5.5}] [expr {$y0 + 13.5}] 3 4

        # storage capacitor bottom plate to bot
        vwire metal3 [expr {$s * 2.0}] [expr {$s1 - 0.5}] [expr {$y0 + 16.5}]
        via [expr {$s * 2.0}] [expr {$s1 - 0.5}] 2 3
        set g$side [dict get $p g]
    }
    via 0 $s1 1 2

    # cross connection: a to the rf_n half gates, b to the rf_p half gates
    hwire metal2 [expr {$y0 + 11.0}] -5.5 $gn
    via -5.5 [expr {$y0 + 11.0}] 2 3
    vwire metal1 $gn [expr {$y0 + 9.0}] [expr {$y0 + 11.0}] 0.3
    via $gn [expr {$y0 + 11.0}] 1 2
    hwire metal2 [expr {$y0 + 12.0}] $gp 5.5
    via 5.5 [expr {$y0 + 12.0}] 2 3
    vwire metal1 $gp [expr {$y0 + 9.0}] [expr {$y0 + 12.0}] 0.3
    via $gp [expr {$y0 + 12.0}] 1 2
    vwire metal3 5.5 [expr {$y0 + 12.0}] [expr {$y0 + 13.5}]

    # storage capacitor, top plate to the top bus
    mim CS$k 0 [expr {$y0 + 27.5}]
    rect metal4 -0.75 [expr {$y0 + 13.7}] 0.75 [expr {$y0 + 17.5}]
    via 0 [expr {$y0 + 14.0}] 3 4
    vwire metal3 0 [expr {$y0 + 1.5}] [expr {$y0 + 14.0}]
    via 0 [expr {$y0 + 1.5}] 2 3
    hwire metal2 [expr {$y0 + 1.5}] -12.35 12.35

    # bot leaves on metal2 at y0 + 0.5
    vwire metal3 2.0 [expr {$y0 + 0.5}] $s1
    via 2.0 [expr {$y0 + 0.5}] 2 3
}

# Switches of row k: tap switch Sk, ground switch Gk and chain switch Ck, which joins
# out(k-1) to botk. The chain switch is a transmission gate in a deep n-well at out(k-1).
proc switches {k y0} {
    global outx botx vssx railx pinx pitch
    set xo [dict get $outx $k]

    # tap switch in its own n-well at vrail
    set ys [expr {$y0 + 28.0}]
    rect nwell 57.0 [expr {$ys - 5.5}] 63.6 [expr {$ys + 5.5}]
    set ms [fet pfet_01v8 MS$k 60.0 $ys 10 6 -1 -1]
    tap n 62.6 [expr {$ys - 4.0}] 63.1 [expr {$ys + 4.0}]
    hwire metal2 $ys [dict get $ms d] $railx
    via 62.85 $ys 1 2
    via $railx $ys 2 3
    set gx [dict get $ms g]
    vwire metal1 $gx $ys [expr {$ys + 6.0}] 0.3
    via $gx [expr {$ys + 6.0}] 1 2
    hwire metal2 [expr {$ys + 6.0}] $gx $pinx
    pin gs$k metal2 [expr {$pinx - 0.1}] [expr {$ys + 6.0}]

    # out(k) from its track to the tap switch
    hwire metal4 [expr {$ys - 0.5}] $xo [dict get $ms s] 0.6
    via $xo [expr {$ys - 0.5}] 3 4
    via [dict get $ms s] [expr {$ys - 0.5}] 2 4

    if {$k == 1} {
        tap p 52.0 [expr {$ys - 4.0}] 52.5 [expr {$ys + 4.0}]
        hwire metal2 $ys 52.25 $vssx
        via 52.25 $ys 1 2
        via $vssx $ys 2 3
        return
    }

    # ground switch in the substrate
    set mg [fet nfet_01v8 MG$k 50.0 $ys 7.5 2 1 -1]
    tap p 52.0 [expr {$ys - 4.0}] 52.5 [expr {$ys + 4.0}]
    hwire metal2 $ys [dict get $mg s] $vssx
    via 52.25 $ys 1 2
    via $vssx $ys 2 3
    hwire metal2 $ys $botx [dict get $mg d]
    via $botx $ys 2 3
    set gx [dict get $mg g]
    vwire metal1 $gx $ys [expr {$ys + 7.0}] 0.3
    via $gx [expr {$ys + 7.0}] 1 2
    hwire metal2 [expr {$ys + 7.0}] $gx $pinx
    pin gg$k metal2 [expr {$pinx - 0.1}] [expr {$ys + 7.0}]

    # chain switch wells: deep n-well at out(k-1), p-well island at botk
    set yc [expr {$y0 + 7.0}]
    rect dnwell 46.0 [expr {$y0 - 1.5}] 72.0 [expr {$y0 + 15.5}]
    rect nwell 45.6 [expr {$y0 - 1.9}] 72.4 [expr {$y0 + 15.9}]
    box [um 48.0] [um [expr {$y0 + 1.0}]] [um 56.5] [um [expr {$y0 + 13.0}]]
    erase nwell
    tap p 48.3 [expr {$yc - 5.0}] 48.8 [expr {$yc + 5.0}]
    tap n 70.6 [expr {$yc - 5.0}] 71.1 [expr {$yc + 5.0}]

    # chain switch devices
    set mn [fet nfet_01v8_lvt MCN$k 52.0 $yc 10 8 -1 -1]
    set mp [fet pfet_01v8 MCP$k 64.0 $yc 10 20 -1 1]

    # botk along the bottom, up to the ground switch
    hwire metal2 [expr {$y0 + 0.5}] $botx [dict get $mp d]
    vwire metal2 [dict get $mn s] [expr {$y0 + 0.5}] $yc
    vwire metal2 [dict get $mp d] [expr {$y0 + 0.5}] $yc
    rect metal1 48.405 [expr {$y0 + 0.3}] 48.695 [expr {$yc - 4.8}]
    via 48.55 [expr {$y0 + 0.5}] 1 2
    vwire metal3 $botx [expr {$y0 + 0.5}] $ys
    via $botx [expr {$y0 + 0.5}] 2 3
    pin bot$k metal3 $botx [expr {$y0 + 10.0}]

    # out(k-1) from the track below to both devices and the n-well tap
    set xp [dict get $outx [expr {$k - 1}]]
    hwire metal2 $yc [dict get $mn d] [dict get $mp s]
    hwire metal4 $yc $xp 70.85 0.6
    via $xp $yc 3 4
    via 56.6 $yc 2 4
    via 70.85 $yc 1 4

    # gates
    set gx [dict get $mn g]
    vwire metal1 $gx $yc [expr {$yc + 6.5}] 0.3
    via $gx [expr {$yc + 6.5}] 1 2
    hwire metal2 [expr {$yc + 6.5}] $gx $pinx
    pin gcn$k metal2 [expr {$pinx - 0.1}] [expr {$yc + 6.5}]
    set gx [dict get $mp g]
    vwire metal1 $gx $yc [expr {$yc + 7.5}] 0.3
    via $gx [expr {$yc + 7.5}] 1 2
    hwire metal2 [expr {$yc + 7.5}] $gx $pinx
    pin gcp$k metal2 [expr {$pinx - 0.1}] [expr {$yc + 7.5}]
}

# Switches, output tracks, rail and ground
proc network {} {
    global pitch outx vssx railx
    set top [expr {4 * $pitch}]
    for {set k 1} {$k <= 4} {incr k} {
        set y0 [expr {($k - 1) * $pitch}]
        switches $k $y0
        set xo [dict get $outx $k]
        set yend [expr {$k < 4 ? $y0 + $pitch + 7.0 : $y0 + 28.0}]
        vwire metal3 $xo [expr {$y0 + 1.5}] $yend
        via $xo [expr {$y0 + 1.5}] 2 3
        pin out$k metal3 $xo [expr {$y0 + 20.0}]
    }
    vwire metal3 $vssx -1.0 [expr {$top - 4.0}] 1.0
    vwire metal3 $railx 0 [expr {$top - 4.0}] 1.0
    pin vss metal3 $vssx 0.0
    pin vrail metal3 $railx 1.0
}

proc finish {cell} {
    global out
    select top cell
    drc check
    drc catchup
    set errors [drc list count total]
    foreach {why boxes} [drc listall why] { puts "$cell: DRC [llength $boxes] x $why" }
    gds write $out/$cell.gds
    puts "$cell: wrote $out/$cell.gds, Magic DRC errors: $errors"
}

# switches alone, for the DC testbench of the switch drops
load stage_select -force
network
finish stage_select

# the core
load rect_core -force
network
for {set k 1} {$k <= 4} {incr k} {
    set y0 [expr {($k - 1) * $pitch}]
    stage $k $y0
    hwire metal2 [expr {$y0 + 1.5}] 12.35 [dict get $outx $k]
    hwire metal2 [expr {$y0 + 0.5}] 2.0 [expr {$k == 1 ? $vssx : $botx}]
    if {$k == 1} { via $vssx 0.5 2 3 }
    pin xstage$k/a metal3 -5.5 [expr {$y0 + 10.0}]
    pin xstage$k/b metal3 5.5 [expr {$y0 + 10.0}]
}

# RF feed
set top [expr {4 * $pitch}]
vwire metal3 [expr {-$rfx}] 0 [expr {$top - 4.0}] 2.0
vwire metal3 $rfx 0 [expr {$top - 4.0}] 2.0
pin rf_p metal3 [expr {-$rfx}] 1.0
pin rf_n metal3 $rfx 1.0
finish rect_core
quit -noprompt
