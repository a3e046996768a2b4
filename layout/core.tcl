snap internal
units microns
drc off
load core -force
box 0 0 0 0

# logic devices drawn low-vt
set low_vt {mdfol}

# drawing primitives, all in um
proc grid {v} {expr {round($v * 200.0) / 200.0}}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

set metals {li m1 m2 m3 m4}
array set cut {li mcon m1 via1 m2 via2 m3 via3}
array set cutsize {li 0.17 m1 0.26 m2 0.28 m3 0.32}
array set cutpitch {li 0.36 m1 0.32 m2 0.4 m3 0.4}
array set padsize {li 0.17 m1 0.32 m2 0.37 m3 0.38 m4 0.38}

# average current limits at 90 C junction from the kit's tech LEF, in mA a cut (named by
# the metal under it) and mA a micron of width; every path is sized for 1.5 times its current
array set cut_limit {li 0.36 m1 0.29 m2 0.48 m3 0.48}
array set wire_limit {m1 2.8 m2 2.8 m3 6.8 m4 6.8}
set margin 1.5

# largest mean currents in mA over the five corners in high gain, in low gain at -30 dBm and
# at 0 dBm in low gain, on the extracted core: m1 and m3 at ff_cold and 0 dBm, m2 in high
# gain at ss_hot, the load shunt at tt and 0 dBm, the lna's supply (m3 and the shunt in one
# run) at ff_cold and 0 dBm, and what the bias, select and mode bands draw at ff_cold
array set current {
    m1 8.93  m2 2.95  m3 8.90  shunt 0.22  lna_supply 9.06
    bias_supply 0.53  bias_ground 0.44  reference 0.2
}

# cuts a level for a current in mA through a stack from one metal to another
proc cuts {current from to} {
    global metals cut_limit margin
    set count 1
    for {set i [lsearch $metals $from]} {$i < [lsearch $metals $to]} {incr i} {
        set need [expr {int(ceil($margin * $current / $cut_limit([lindex $metals $i]) - 1e-6))}]
        set count [expr {max($count, $need)}]
    }
    return $count
}

# width of a wire for a current in mA, and no less than least
proc breadth {layer current {least 0}} {
    global wire_limit margin
    set need [expr {ceil($margin * $current / $wire_limit($layer) * 100.0 - 1e-6) / 100.0}]
    expr {max($need, $least)}
}

# a via stack of count cuts a level, in an array columns wide at the kit's pitch;
# orient h or v narrows the metal1 and metal2 pads across that direction
proc via {x y from to {orient ""} {count 1} {columns 0}} {
    global metals cut cutsize cutpitch padsize
    set low [lsearch $metals $from]
    set high [lsearch $metals $to]
    if {$columns == 0} {set columns [expr {int(ceil(sqrt($count)))}]}
    set columns [expr {min($columns, $count)}]
    set rows [expr {int(ceil(double($count) / $columns))}]
    # an array's cuts sit exactly at the pitch only from a centre on the grid
    if {$count > 1} {
        set x [grid $x]
        set y [grid $y]
    }
    for {set i $low} {$i < $high} {incr i} {
        set layer [lindex $metals $i]
        set ex($i) [expr {(($columns - 1) * $cutpitch($layer) + $cutsize($layer)) / 2.0}]
        set ey($i) [expr {(($rows - 1) * $cutpitch($layer) + $cutsize($layer)) / 2.0}]
    }
    for {set i $low} {$i <= $high} {incr i} {
        set layer [lindex $metals $i]
        if {$layer eq "li"} continue
        set hx 0
        set hy 0
        foreach j [list [expr {$i - 1}] $i] {
            if {$j < $low || $j >= $high} continue
            set grow [expr {($padsize($layer) - $cutsize([lindex $metals $j])) / 2.0}]
            set hx [expr {max($hx, $ex($j) + $grow)}]
            set hy [expr {max($hy, $ey($j) + $grow)}]
        }
        # metal3 passed through in a stack stands alone, so it needs its minimum area
        if {$layer eq "m3" && $i > $low && $i < $high} {
            set hx [expr {max($hx, 0.25)}]
            set hy [expr {max($hy, 0.25)}]
        }
        if {$orient ne "" && ($layer eq "m1" || $layer eq "m2")} {
            set n [expr {$orient eq "h" ? $rows : $columns}]
            set across [expr {(($n - 1) * $cutpitch($layer) + $cutsize($layer)) / 2.0}]
            if {$i > $low} {
                set below [lindex $metals [expr {$i - 1}]]
                set across [expr {max($across, (($n - 1) * $cutpitch($below) + $cutsize($below)) / 2.0)}]
            }
            if {$orient eq "h"} {set hy $across} else {set hx $across}
        }
        rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    }
    for {set i $low} {$i < $high} {incr i} {
        set layer [lindex $metals $i]
        set h [expr {$cutsize($layer) / 2.0}]
        for {set c 0} {$c < $columns} {incr c} {
            for {set r 0} {$r < $rows} {incr r} {
                set xc [expr {$x + ($c - ($columns - 1) / 2.0) * $cutpitch($layer)}]
                set yc [expr {$y + ($r - ($rows - 1) / 2.0) * $cutpitch($layer)}]
                rect $cut($layer) [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc + $h}] [expr {$yc + $h}]
            }
        }
    }
}

proc pin {name layer x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
}

# kit devices
# each new cell starts off to one side, since magic refuses an exact copy on top of another
proc place {name device args} {
    global dev
    set spot [expr {-100.0 * [array size dev]}]
    box values $spot -1000 $spot -1000
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set dev($name,box) [box values]
    select clear
}

proc put {name cx cy} {
    global dev
    select cell $name
    set b [box values]
    set hw [expr {([lindex $b 2] - [lindex $b 0]) / 2.0}]
    set hh [expr {([lindex $b 3] - [lindex $b 1]) / 2.0}]
    move to [grid [expr {$cx - $hw}]]um [grid [expr {$cy - $hh}]]um
    set b [box values]
    select clear
    set dev($name,box) $b
    set dev($name,cx) [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]
    set dev($name,cy) [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]
    # guard ring centre lines
    set dev($name,ring) [list [expr {[lindex $b 0] + 0.265}] [expr {[lindex $b 1] + 0.265}] \
        [expr {[lindex $b 2] - 0.265}] [expr {[lindex $b 3] - 0.265}]]
}

proc width {name} {
    global dev
    set b $dev($name,box)
    expr {[lindex $b 2] - [lindex $b 0]}
}

proc height {name} {
    global dev
    set b $dev($name,box)
    expr {[lindex $b 3] - [lindex $b 1]}
}

proc edge {name side} {
    global dev
    lindex $dev($name,box) [lsearch {w s e n} $side]
}

proc ring {name side} {
    global dev
    lindex $dev($name,ring) [lsearch {w s e n} $side]
}

proc mos {name kind w l nf} {
    global dev
    if {$kind eq "n"} {
        place $name sky130_fd_pr__nfet_01v8 w $w l $l nf $nf viagt 100 viagb 100
        set dev($name,polygap) 0.275
    } elseif {$kind eq "nlvt"} {
        place $name sky130_fd_pr__nfet_01v8_lvt w $w l $l nf $nf viagt 100 viagb 100
        set dev($name,polygap) 0.275
    } else {
        place $name sky130_fd_pr__pfet_01v8 w $w l $l nf $nf viagt 100 viagb 100
        set dev($name,polygap) 0.32
    }
    # finger pitch as the generator draws it: short gates of several fingers are
    # spaced as if 0.185 um long, and half the gate is rounded up to the 5 nm grid
    set half $l
    if {$nf > 1 && $half < 0.185} {set half 0.185}
    set half [expr {ceil($half * 100.0 - 1e-6) / 200.0}]
    set dev($name,pitch) [expr {2.0 * ($half + 0.145)}]
    set dev($name,w) $w
    set dev($name,l) $l
    set dev($name,nf) $nf
    # and fingers under 0.26 um long have their gate contact at alternate ends
    set dev($name,alternate) [expr {$nf > 1 && $l < 0.26}]
}

proc resistor {name w l count} {
    global dev
    set size [string map {. p} [format %.2f $w]]
    place $name sky130_fd_pr__res_high_po_$size w $w l $l nx $count viagt 100 viagb 100
    set dev($name,w) $w
    set dev($name,l) $l
    set dev($name,nf) $count
    set dev($name,pitch) [expr {$w + 0.48}]
}

proc mim {name side} {
    global dev
    place $name sky130_fd_pr__cap_mim_m3_1 w $side l $side
}

# a mim's top plate (metal4) and the metal4 contact strip of its bottom plate, on its east side
proc plate {name} {
    global dev
    lassign $dev($name,box) x1 y1 x2 y2
    list [expr {$x1 + 0.395}] [expr {$y1 + 0.4}] [expr {$x2 - 1.855}] [expr {$y2 - 0.4}]
}

proc bottom_strip {name} {
    global dev
    lassign $dev($name,box) x1 y1 x2 y2
    list [expr {$x2 - 0.5}] [expr {$y1 + 0.06}] [expr {$x2 - 0.02}] [expr {$y2 - 0.06}]
}

# two mim units stacked, plates joined across the gap between them
proc mim_pair {lower upper cx y} {
    global dev
    put $lower $cx [expr {$y + [height $lower] / 2.0}]
    set y2 [expr {[edge $lower n] + 1.5}]
    put $upper $cx [expr {$y2 + [height $upper] / 2.0}]
    lassign [plate $lower] px1 py1 px2 py2
    rect m4 $px1 $py2 [expr {$px1 + 6.0}] [lindex [plate $upper] 1]
    rect m3 [edge $lower w] [edge $lower n] [edge $lower e] [edge $upper s]
}

# source and drain strip k, gate finger i, resistor body k
proc strip {name k} {
    global dev
    expr {$dev($name,cx) + ($k - $dev($name,nf) / 2.0) * $dev($name,pitch)}
}

proc finger {name i} {
    global dev
    expr {$dev($name,cx) + ($i - ($dev($name,nf) - 1) / 2.0) * $dev($name,pitch)}
}

proc gate_y {name side} {
    global dev
    set offset [expr {$dev($name,w) / 2.0 + $dev($name,polygap)}]
    if {$side eq "n"} {
        return [expr {$dev($name,cy) + $offset}]
    }
    expr {$dev($name,cy) - $offset}
}

proc end_y {name side} {
    global dev
    set offset [expr {($dev($name,l) - 0.16) / 2.0 + 1.08}]
    if {$side eq "n"} {
        return [expr {$dev($name,cy) + $offset}]
    }
    expr {$dev($name,cy) - $offset}
}

# devices of one height in a row, guard rings side by side and their contact bars joined
proc row {names x y} {
    foreach name $names {
        put $name [expr {$x + [width $name] / 2.0}] $y
        set x [expr {$x + [width $name]}]
    }
    foreach left [lrange $names 0 end-1] right [lrange $names 1 end] {
        foreach side {s n} {
            set yb [ring $left $side]
            rect m1 [expr {[ring $left e] - 0.1}] [expr {$yb - 0.115}] \
                [expr {[ring $right w] + 0.1}] [expr {$yb + 0.115}]
        }
    }
}

# via1 on every strip of one parity (0 even, 1 odd, 2 all) at height y, count cuts a strip
proc taps {name parity y {count 1}} {
    global dev
    if {$count > 1} {set y [grid $y]}
    set h [expr {$count * 0.16}]
    for {set k 0} {$k <= $dev($name,nf)} {incr k} {
        if {$parity != 2 && $k % 2 != $parity} continue
        set x [strip $name $k]
        rect m1 [expr {$x - 0.13}] [expr {$y - $h}] [expr {$x + 0.13}] [expr {$y + $h}]
        rect m2 [expr {$x - 0.13}] [expr {$y - $h}] [expr {$x + 0.13}] [expr {$y + $h}]
        for {set r 0} {$r < $count} {incr r} {
            set yc [expr {$y + ($r - ($count - 1) / 2.0) * 0.32}]
            rect via1 [expr {$x - 0.13}] [expr {$yc - 0.13}] [expr {$x + 0.13}] [expr {$yc + 0.13}]
        }
    }
}

# m2 rail over the strips of one parity, from x1 to x2
proc rail {name parity y x1 x2 {width 0.26} {count 1}} {
    taps $name $parity $y $count
    wire m2 $width $x1 $y $x2 $y
}

# gate straps across the contact rows, from x1 to x2 (default: the fingers)
proc straps {name {x1 ""} {x2 ""}} {
    global dev
    if {$x1 eq ""} {set x1 [expr {[finger $name 0] - 0.25}]}
    if {$x2 eq ""} {set x2 [expr {[finger $name [expr {$dev($name,nf) - 1}]] + 0.25}]}
    foreach side {s n} {
        set y [gate_y $name $side]
        rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
    }
}

# a dummy: one sheet of metal1 shorts gate, source, drain and ring
proc dummy {name} {
    global dev
    rect m1 [expr {[strip $name 0] - 0.115}] [ring $name s] \
        [expr {[strip $name $dev($name,nf)] + 0.115}] [ring $name n]
}

# m3 from (x, y1) to (x, y2), with a via stack from layer1 at y1 and from layer2 at y2
proc drop {x y1 layer1 y2 layer2} {
    via $x $y1 $layer1 m3 [expr {$layer1 eq "m1" ? "h" : ""}]
    via $x $y2 $layer2 m3 [expr {$layer2 eq "m1" ? "h" : ""}]
    wire m3 0.3 $x $y1 $x $y2
    # a short drop leaves one small piece of metal3, which needs its minimum area
    if {abs($y1 - $y2) < 0.4} {
        set ym [expr {($y1 + $y2) / 2.0}]
        rect m3 [expr {$x - 0.19}] [expr {$ym - 0.35}] [expr {$x + 0.19}] [expr {$ym + 0.35}]
    }
}

# channel tracks: one m2 line a net and band, spanning every m3 that lands on it
proc to_track {x y layer net} {
    global tracks span band segments
    drop $x $y $layer $tracks($band,$net) m2
    lappend span($band,$net) $x
    lappend segments($band) [list $x [expr {min($y, $tracks($band,$net))}] [expr {max($y, $tracks($band,$net))}]]
}

# true when a column at x from y1 to y2 keeps its spacing to every column of the band
proc clear {x y1 y2} {
    global segments band
    foreach segment $segments($band) {
        lassign $segment xc low high
        if {abs($xc - $x) < 0.75 && $y1 < $high + 0.7 && $y2 > $low - 0.7} {return 0}
    }
    return 1
}

proc tracks {nets {west ""}} {
    global tracks span band
    foreach net $nets {
        set xs [lsort -real $span($band,$net)]
        if {$west ne ""} {set xs [linsert $xs 0 $west]}
        wire m2 0.3 [lindex $xs 0] $tracks($band,$net) [lindex $xs end] $tracks($band,$net)
    }
}

# first x from x1 towards x2 for a metal4 spine: 1 um from every other spine, and its
# via stacks at the landings (band and y pairs) clear of the metal3 columns there
proc free_x {landings x1 x2} {
    global segments spines
    set step [expr {$x2 > $x1 ? 0.1 : -0.1}]
    for {set x $x1} {($x2 - $x) * $step >= 0} {set x [expr {$x + $step}]} {
        set clear 1
        foreach other $spines {
            if {abs($other - $x) < 1.0} {set clear 0}
        }
        foreach {where y} $landings {
            foreach segment $segments($where) {
                lassign $segment xc low high
                if {abs($xc - $x) < 0.75 && $y > $low - 0.8 && $y < $high + 0.8} {set clear 0}
            }
        }
        if {$clear} {
            set x [grid $x]
            lappend spines $x
            return $x
        }
    }
    error "no free column for a spine between $x1 and $x2"
}

# a metal4 spine landing on a band's track
proc land {where net x} {
    global tracks span
    set y $tracks($where,$net)
    via $x $y m2 m4
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    lappend span($where,$net) $x
}

# bias: pmos mirror row over a routing channel, reference and diode devices below
proc draw_bias {x0 y0} {
    global dev tracks span segments bias band current lna
    set band bias
    set segments(bias) {}

    # devices
    mos mn0 n 4 1 2
    mos mn1 n 4 1 2
    mos m5 n 5 0.15 4
    mos mm n 5 0.25 1
    mos mb n 4 0.5 1
    mos ml n 2 0.15 1
    mos mm9 n 5 0.25 1
    mos mmoff n 1 0.15 1
    mos mm9off n 1 0.15 1
    mos mpass n 1 0.15 1
    # each bias resistor as two halves in series, so that both ends come out at the top
    set resistors {
        rlo  0.35 10   bias_lo lo_diode
        rcas 0.69 12.4 release_ref cascode_diode
        rtap 2.85 3.6  bias_cascode release_ref
    }
    foreach {name w l net1 net2} $resistors {resistor $name $w [expr {$l / 2.0}] 4}

    # nmos row, centres on one line
    set gap 3.0
    set high 0
    foreach name {mn0 m5 mm mb ml} {set high [expr {max($high, [height $name])}]}
    set yn [expr {$y0 + 1.6 + $high / 2.0}]
    set x [expr {$x0 + $gap}]
    row {mn0 mn1} $x $yn
    set x [expr {[edge mn1 e] + $gap}]
    foreach name {m5 mm mb ml} {
        put $name [expr {$x + [width $name] / 2.0}] $yn
        set x [expr {[edge $name e] + $gap}]
    }

    # resistor array on the same floor
    set floor [expr {$yn - $high / 2.0}]
    set top [expr {$yn + $high / 2.0}]
    foreach {name w l net1 net2} $resistors {
        put $name [expr {$x + [width $name] / 2.0}] [expr {$floor + [height $name] / 2.0}]
        set x [edge $name e]
        set top [expr {max($top, [edge $name n])}]
    }

    # the second mixer's reference, the mixer gm switches and the gate bias's pass switch,
    # east of the columns that rise from the lna
    set x [expr {max($x, $lna(riser_east) + 1.0) + $gap}]
    set switches {
        mmoff  bias_mixer enable_915 vss
        mm9off bias_mixer_915 enable_915_b vss
        mpass  bias_gate enable_915_b rb_feed
    }
    set added mm9
    foreach {name d g s} $switches {lappend added $name}
    foreach name $added {
        put $name [expr {$x + [width $name] / 2.0}] $yn
        set x [expr {[edge $name e] + $gap}]
    }
    set bias(east) [expr {$x - $gap + 2.5}]

    # channel
    set nets {iref pref cascode_diode lo_diode release_ref bias_mixer bias_buffer bias_lo bias_cascode bias_gate
        bias_mixer_915 rb_feed enable_915 enable_915_b vss mixer_feed mixer_915_feed}
    set y [expr {$top + 1.2}]
    foreach net $nets {
        set tracks(bias,$net) $y
        set span(bias,$net) {}
        set y [expr {$y + 0.6}]
    }
    set channel_top [expr {$y + 0.6}]

    # reference pair
    set west [expr {$x0 + 1.0}]
    set sources [expr {$yn - 1.0}]
    rail mn0 0 $sources $west [strip mn1 2]
    rail mn1 0 $sources $west [strip mn1 2]
    taps mn0 1 [expr {$yn + 1.0}]
    taps mn1 1 [expr {$yn + 1.0}]
    straps mn0 [expr {[finger mn0 0] - 0.25}] [expr {[finger mn1 1] + 0.25}]
    to_track [strip mn0 1] [expr {$yn + 1.0}] m2 iref
    via [strip mn0 1] [gate_y mn0 n] m1 m3 h
    to_track [strip mn1 1] [expr {$yn + 1.0}] m2 pref
    set vss_taps [list [list $west $sources $current(reference)]]

    # diode devices
    foreach {name net} {m5 cascode_diode mm bias_mixer mb bias_buffer ml lo_diode mm9 bias_mixer_915} {
        set quarter [expr {$dev($name,w) / 4.0}]
        set x [expr {[edge $name w] - 1.0}]
        rail $name 0 [expr {$yn - $quarter}] $x [strip $name [expr {$dev($name,nf) - ($dev($name,nf) % 2)}]]
        lappend vss_taps [list $x [expr {$yn - $quarter}] 0]
        set nf $dev($name,nf)
        rail $name 1 [expr {$yn + $quarter}] [strip $name 1] [strip $name [expr {$nf - ($nf % 2 == 0)}]]
        straps $name [expr {[finger $name 0] - 0.25}] [expr {max([finger $name [expr {$nf - 1}]] + 0.25, [strip $name 1] + 0.2)}]
        to_track [strip $name 1] [expr {$yn + $quarter}] m2 $net
        via [strip $name 1] [gate_y $name n] m1 m3 h
        if {$dev($name,alternate)} {
            drop [strip $name 3] [gate_y $name s] m1 [expr {$yn + $quarter}] m2
        }
    }

    # resistor halves, joined at the foot; the outer bodies are dummies
    foreach {name w l net1 net2} $resistors {
        set pitch $dev($name,pitch)
        set x1 [expr {$dev($name,cx) - 0.5 * $pitch}]
        set x2 [expr {$dev($name,cx) + 0.5 * $pitch}]
        set foot [end_y $name s]
        set head [end_y $name n]
        rect m1 [expr {$x1 - 0.125}] [expr {$foot - 1.05}] [expr {$x2 + 0.125}] [expr {$foot + 1.05}]
        to_track $x1 $head m1 $net1
        to_track $x2 $head m1 $net2
        foreach x [list [expr {$x1 - $pitch}] [expr {$x2 + $pitch}]] {
            rect m1 [expr {$x - 0.125}] [ring $name s] [expr {$x + 0.125}] [expr {$foot + 1.05}]
            rect m1 [expr {$x - 0.125}] [expr {$head - 1.05}] [expr {$x + 0.125}] [ring $name n]
        }
    }

    # switches to the channel, whose vss track drops to the ground bus at the east end
    foreach {name d g s} $switches {hookup $name $s $g $d n}

    # ground bus under the row, rings and sources into it
    set bus [expr {$y0 + 0.8}]
    rect m1 [expr {$x0 + 0.5}] [expr {$bus - 0.4}] [expr {$bias(east) - 0.5}] [expr {$bus + 0.4}]
    foreach point $vss_taps {
        lassign $point x y amps
        wire m2 0.26 $x $y $x $bus
        via $x $bus m1 m2 "" [cuts $amps m1 m2] 1
    }
    foreach name [concat {mn0 mn1 m5 mm mb ml rlo rcas rtap} $added] {
        rect m1 [expr {$dev($name,cx) - 0.3}] $bus [expr {$dev($name,cx) + 0.3}] [ring $name s]
    }
    set x [expr {$bias(east) - 1.0}]
    via $x $bus m1 m3
    wire m3 0.3 $x $bus $x $tracks(bias,vss)
    via $x $tracks(bias,vss) m2 m3
    lappend span(bias,vss) $x
    lappend segments(bias) [list $x $bus $tracks(bias,vss)]
    set bias(vss) $bus

    # pmos mirror: every device in units of five fingers, common centroid about the middle unit
    set order {D N M A C R B R C A L R L A C R B R C A M N D}
    array set drain {A pref R bias_gate C bias_cascode M mixer_feed B bias_buffer L bias_lo N mixer_915_feed}
    set units {}
    set i 0
    foreach letter $order {
        mos mp$i p 5 0.5 5
        lappend units mp$i
        set kind(mp$i) $letter
        incr i
    }
    set yp [expr {$channel_top + [height mp0] / 2.0}]
    row $units [expr {$x0 + $gap}] $yp
    set first [lindex $units 0]
    set last [lindex $units end]

    # rails over the row, sources at the bottom
    set rails {vdd pref bias_gate bias_cascode mixer_feed bias_buffer bias_lo mixer_915_feed}
    set i 0
    foreach net $rails {
        set raily($net) [expr {$yp - 1.8 + 0.6 * $i}]
        incr i
    }
    set xa [expr {[strip $first 0] - 0.3}]
    set xb [expr {[strip $last 5] + 0.3}]
    foreach net [lrange $rails 1 end] {
        wire m2 0.26 [strip [lindex $units 1] 0] $raily($net) [strip [lindex $units end-1] 5] $raily($net)
    }
    set west [expr {$x0 + 1.0}]
    set east [expr {[edge $last e] + 1.0}]
    wire m2 0.26 $west $raily(vdd) $east $raily(vdd)
    foreach name $units {
        if {$kind($name) eq "D"} {
            dummy $name
            taps $name 2 $raily(vdd)
        } else {
            taps $name 0 $raily(vdd)
            taps $name 1 $raily($drain($kind($name)))
        }
    }
    straps [lindex $units 1] [expr {[finger [lindex $units 1] 0] - 0.25}] \
        [expr {[finger [lindex $units end-1] 4] + 0.25}]

    # gate ties and drain drops stand on strips of the other parity, clear of their own rail's
    # vias; each drop takes the first such strip from its unit on that no column from below nears
    set free {}
    for {set i 1} {$i < [llength $units] - 1} {incr i} {
        foreach k {0 2 4} {lappend free [list $i [strip mp$i $k]]}
    }
    foreach i {3 19} {
        set x [strip mp$i 2]
        drop $x [gate_y mp$i n] m1 [gate_y mp$i s] m1
        via $x $raily(pref) m2 m3
        lappend segments(bias) [list $x [gate_y mp$i s] [gate_y mp$i n]]
    }
    foreach {start net y} [list 11 pref [gate_y mp11 n] 5 bias_gate $raily(bias_gate) \
            7 bias_cascode $raily(bias_cascode) 9 mixer_feed $raily(mixer_feed) \
            13 bias_buffer $raily(bias_buffer) 15 bias_lo $raily(bias_lo) \
            17 mixer_915_feed $raily(mixer_915_feed)] {
        foreach candidate [lrange $free [expr {3 * ($start - 1) + 1}] end] {
            lassign $candidate i x
            if {[clear $x $tracks(bias,$net) $y]} break
        }
        if {$net eq "pref"} {
            via $x $raily(pref) m2 m3
            via $x [gate_y mp$i s] m1 m3 h
            set y [gate_y mp$i n]
        }
        to_track $x $y [expr {$net eq "pref" ? "m1" : "m2"}] $net
    }

    # mixer gm switches east of the mirror
    set x [expr {$east + 2.0}]
    foreach {name d g s} {mpms bias_mixer enable_915 mixer_feed mpm9s bias_mixer_915 enable_915_b mixer_915_feed} {
        mos $name p 4 0.15 1
        put $name [expr {$x + [width $name] / 2.0}] $yp
        set x [expr {[edge $name e] + 1.6}]
        hookup $name $s $g $d s
    }

    # supply: the upper ring bars widen into a bus, the lower ones and the source rail join it at both ends
    set bus [ring $first n]
    rect m1 $west [expr {$bus - 0.115}] [expr {$x - 1.6}] [expr {$bus + 1.0}]
    foreach name {mpms mpm9s} {
        rect m1 [expr {$dev($name,cx) - 0.3}] [ring $name n] [expr {$dev($name,cx) + 0.3}] $bus
    }
    rect m1 $west [expr {[ring $first s] - 0.115}] $east [expr {[ring $first s] + 0.115}]
    foreach x [list $west $east] {
        rect m1 [expr {$x - 0.25}] [ring $first s] [expr {$x + 0.25}] [expr {$bus + 1.0}]
        wire m2 [breadth m2 $current(bias_supply) 0.26] $x $raily(vdd) $x [expr {$bus + 0.5}]
        via $x [expr {$bus + 0.5}] m1 m2 "" [cuts $current(bias_supply) m1 m2] 1
    }
    set bias(vdd) [expr {$bus + 0.5}]
    set bias(north) [expr {$bus + 1.0}]
}

# lna: mim columns either side of the m1 and m2 stack, rf buses on metal4 above and below it
proc draw_lna {x0 y0} {
    global dev lna current

    # units
    foreach name {cdc1 cdc2} {mim $name 24.75}
    foreach name {cb1 cb2} {mim $name 26.1}
    foreach name {cl1 cl2} {mim $name 26.36}
    foreach name {c3a c3b} {mim $name 26.4}
    mim cgs 8.0
    mim clg 3
    mos m1b n 2 0.15 48
    mos m1a n 2 0.15 48
    mos m2a n 2 0.15 48
    mos m2b n 2 0.15 48
    foreach name {d1 m1r d2 d3 m2r d4} {mos $name n 2 0.15 4}
    resistor rb 0.35 15 6
    resistor rstop 5.73 0.51 6
    resistor rdrop 5.73 5.8 4
    # m3 as 24 fingers of 2.5 um, so that each strip's current stays within its metal1
    mos m3p p 2.5 0.15 24
    mos msh p 5 0.15 16

    # mim columns: dc block, then node b, load and notch east of the stack
    mim_pair cdc1 cdc2 [expr {$x0 + [width cdc1] / 2.0}] $y0
    set xb [expr {[edge cdc1 e] + 2.0}]
    set stack_w [expr {[width m1a] + 3 * [width m1r]}]
    set xc [expr {$xb + 1.5 + $stack_w + 2.0 + [width clg] + 2.0}]
    mim_pair cb1 cb2 [expr {$xc + [width cb1] / 2.0}] $y0
    set xd [expr {[edge cb1 e] + 2.0}]
    mim_pair cl1 cl2 [expr {$xd + [width cl1] / 2.0}] $y0
    set xe [expr {[edge cl1 e] + 2.0}]
    mim_pair c3a c3b [expr {$xe + [width c3a] / 2.0}] $y0

    # stack: m1 in the lower two rows, m2 in the upper two, replicas beside them
    set top [expr {$y0 + 56.5}]
    set pitch [height m1a]
    set xs [expr {$xb + 1.5}]
    set cy0 [expr {$top - 3.5 * $pitch}]
    row {m1b} $xs $cy0
    row {m1a d1 m1r d2} $xs [expr {$cy0 + $pitch}]
    row {m2a d3 m2r d4} $xs [expr {$cy0 + 2 * $pitch}]
    row {m2b} $xs [expr {$cy0 + 3 * $pitch}]
    foreach name {d1 d2 d3 d4} {dummy $name}
    foreach {lower upper} {m1b m1a m1a m2a m2a m2b} {
        rect m1 [ring $upper w] [expr {[ring $upper s] - 0.115}] [ring $lower e] [expr {[ring $lower n] + 0.115}]
    }
    rect m1 [ring d1 w] [expr {[ring m1r n] + 0.115}] [ring d2 e] [expr {[ring m2r s] - 0.115}]

    # rails and straps; a stack rail carries at most the seven fingers at a row's end. m2's
    # rails stay narrow, since they face node b and lna_out across each other
    foreach {name amps} [list m1b $current(m1) m1a $current(m1) m2a $current(m2) m2b $current(m2) m1r 0 m2r 0] {
        set cy $dev($name,cy)
        set nf $dev($name,nf)
        set row_current [expr {$amps / 2.0}]
        set rail_w [breadth m2 [expr {$row_current * 7 / 48.0}] 0.26]
        set tap_cuts [cuts [expr {$row_current * 2 / 48.0}] m1 m2]
        rail $name 0 [expr {$cy - 0.5}] [strip $name 0] [strip $name $nf] $rail_w $tap_cuts
        rail $name 1 [expr {$cy + 0.5}] [strip $name 1] [strip $name [expr {$nf - 1}]] $rail_w $tap_cuts
        straps $name
    }

    # a column gathers at most a quarter of its row's fingers; the source pin sits over the
    # middle column, so either half of the source bus carries at most half of m1's current
    set column [expr {$current(m1) / 4.0}]
    set column_w [breadth m3 $column 0.3]
    set rail_cuts [cuts [expr {$column / 2.0}] m2 m3]
    set bus_cuts [cuts $column m3 m4]
    set out_column [expr {$current(m2) / 4.0}]
    set out_rail_cuts [cuts [expr {$out_column / 2.0}] m2 m3]
    set out_bus_cuts [cuts $out_column m3 m4]
    set bus_pad [expr {(ceil(sqrt($bus_cuts)) - 1) * 0.4 + 0.38}]

    # buses
    set cascode_w [breadth m4 $current(m1) 0.8]
    set source_w [breadth m4 [expr {$current(m1) / 2.0}] $bus_pad]
    set out_w [breadth m4 $current(m2) 0.8]
    set lna(cascode) [expr {$top + 0.6 + $cascode_w / 2.0}]
    set lna(lna_out) [expr {$lna(cascode) + $cascode_w / 2.0 + 0.7 + $out_w / 2.0}]
    set lna(m2_gate) [expr {$lna(lna_out) + $out_w / 2.0 + 1.1}]
    set lna(source) [expr {[edge m1b s] - 0.8 - $source_w / 2.0}]
    set lna(g1) [expr {$lna(source) - $source_w / 2.0 - 1.1}]

    # metal3 columns through the stack, three nets in turn
    set cols(cascode) {}
    set cols(lower) {}
    set cols(upper) {}
    for {set j 1} {$j < 48} {incr j 3} {
        set x [finger m1a $j]
        switch [expr {(($j - 1) / 3) % 3}] {
            0 {
                foreach {name side n} [list m1b 1 $rail_cuts m1a 1 $rail_cuts m2a -1 $out_rail_cuts m2b -1 $out_rail_cuts] {
                    via $x [expr {$dev($name,cy) + 0.5 * $side}] m2 m3 "" $n
                }
                wire m3 $column_w $x [expr {$dev(m1b,cy) + 0.5}] $x $lna(cascode)
                via $x $lna(cascode) m3 m4 "" $bus_cuts
                lappend cols(cascode) $x
            }
            1 {
                foreach name {m1b m1a} {via $x [expr {$dev($name,cy) - 0.5}] m2 m3 "" $rail_cuts}
                wire m3 $column_w $x $lna(source) $x [expr {$dev(m1a,cy) - 0.5}]
                via $x $lna(source) m3 m4 "" $bus_cuts
                foreach name {m2a m2b} {via $x [expr {$dev($name,cy) + 0.5}] m2 m3 "" $out_rail_cuts}
                wire m3 0.3 $x [expr {$dev(m2a,cy) + 0.5}] $x $lna(lna_out)
                via $x $lna(lna_out) m3 m4 "" $out_bus_cuts
                lappend cols(lower) $x
            }
            2 {
                foreach name {m1b m1a} {
                    foreach side {s n} {via $x [gate_y $name $side] m1 m3 h}
                }
                wire m3 0.3 $x $lna(g1) $x [gate_y m1a n]
                via $x $lna(g1) m3 m4
                foreach name {m2a m2b} {
                    foreach side {s n} {via $x [gate_y $name $side] m1 m3 h}
                }
                wire m3 0.3 $x [gate_y m2a s] $x $lna(m2_gate)
                via $x $lna(m2_gate) m3 m4
                lappend cols(upper) $x
            }
        }
    }

    # replicas: node between them, m1r's gate with m2r's drain, m2r's gate
    set xr $dev(m1r,cx)
    drop [expr {$xr - 0.72}] [expr {$dev(m1r,cy) + 0.5}] m2 [expr {$dev(m2r,cy) - 0.5}] m2
    set lna(replica_b) [list [expr {$xr - 0.72}] [expr {($dev(m1r,cy) + $dev(m2r,cy)) / 2.0}]]
    set lna(bias_gate_x) $xr
    set lna(bias_cascode_x) [expr {$xr + 0.72}]
    # and two more columns up to the bias channel: the gate resistor's feed and the off enable
    set lna(rb_feed_x) [expr {$xr + 1.5}]
    set lna(enable_x) [expr {$xr + 2.3}]
    set lna(riser_east) $lna(enable_x)
    foreach side {s n} {
        via $xr [gate_y m1r $side] m1 m3 h
        via [expr {$xr + 0.72}] [gate_y m2r $side] m1 m3 h
    }
    via $xr [expr {$dev(m2r,cy) + 0.5}] m2 m3
    set x [strip m1r 0]
    wire m2 0.26 $x [expr {$dev(m1r,cy) - 0.5}] $x [ring m1r s]
    via $x [ring m1r s] m1 m2

    # m1 gate resistor, four bodies in series under the replicas
    put rb $xr [expr {$lna(g1) - 2.0 - [height rb] / 2.0}]
    set rpitch $dev(rb,pitch)
    for {set k 0} {$k < 6} {incr k} {set xk($k) [expr {$dev(rb,cx) + ($k - 2.5) * $rpitch}]}
    set head [end_y rb n]
    set foot [end_y rb s]
    foreach {a b y} [list 1 2 $foot 2 3 $head 3 4 $foot] {
        rect m1 [expr {$xk($a) - 0.125}] [expr {$y - 1.05}] [expr {$xk($b) + 0.125}] [expr {$y + 1.05}]
    }
    foreach k {0 5} {
        rect m1 [expr {$xk($k) - 0.125}] [ring rb s] [expr {$xk($k) + 0.125}] [expr {$foot + 1.05}]
        rect m1 [expr {$xk($k) - 0.125}] [expr {$head - 1.05}] [expr {$xk($k) + 0.125}] [ring rb n]
    }
    set lna(rb_bias) [list $xk(1) $head]
    via $xk(4) $head m1 m4
    wire m4 0.5 $xk(4) $head $xk(4) $lna(g1)

    # gate-source mim under the g1 bus
    put cgs [expr {$xb + 1.5 + [width cgs] / 2.0}] [expr {$lna(g1) - 2.0 - [height cgs] / 2.0}]
    lassign [plate cgs] px1 py1 px2 py2
    rect m4 $px1 $py2 [expr {$px1 + 2.0}] [expr {$lna(g1) + 0.4}]
    # its bottom plate joins the source column nearest its east edge, whose via array meets the bus
    set xsrc [lindex $cols(lower) 0]
    foreach x $cols(lower) {
        if {abs($x - [edge cgs e] + 3.0) < abs($xsrc - [edge cgs e] + 3.0)} {set xsrc $x}
    }
    wire m3 0.6 $xsrc [edge cgs n] $xsrc $lna(source)
    set lna(source_pin) [list [lindex $cols(lower) 2] $lna(source)]

    # buses on metal4
    set xw [lindex [bottom_strip cdc2] 0]
    set lna(g1_west) $xw
    set lna(g1_east) [expr {max([lindex $cols(upper) end], $xk(4))}]
    wire m4 0.8 $xw $lna(g1) $lna(g1_east) $lna(g1)
    wire m4 $source_w [expr {min($xsrc, [lindex $cols(lower) 0])}] $lna(source) [lindex $cols(lower) end] $lna(source)
    lassign [plate cb2] px1 py1 px2 py2
    wire m4 $cascode_w [lindex $cols(cascode) 0] $lna(cascode) [expr {$px1 + 3.0}] $lna(cascode)
    rect m4 [expr {$px1 + 2.0}] $py2 [expr {$px1 + 4.0}] $lna(cascode)
    lassign [plate cl2] px1 py1 px2 py2
    wire m4 $out_w [lindex $cols(lower) 0] $lna(lna_out) [expr {$px1 + 3.0}] $lna(lna_out)
    rect m4 [expr {$px1 + 2.0}] $py2 [expr {$px1 + 4.0}] $lna(lna_out)
    # gate stopper over the m2 gate bus: six short wide bodies in parallel, feet on the bus
    set x2 [expr {min(($lna(bias_gate_x) - 1.5), ([lindex $cols(upper) 0] + [lindex $cols(upper) end] + [width rstop]) / 2.0)}]
    put rstop [expr {$x2 - [width rstop] / 2.0}] [expr {$lna(m2_gate) + 1.0 + [height rstop] / 2.0}]
    set lna(cascode_gate) [expr {[edge rstop n] + 0.8}]
    set feet {}
    for {set k 0} {$k < 6} {incr k} {
        set x [expr {$dev(rstop,cx) + ($k - 2.5) * $dev(rstop,pitch)}]
        via $x [end_y rstop s] m1 m4
        wire m4 0.6 $x [end_y rstop s] $x $lna(m2_gate)
        via $x [end_y rstop n] m1 m4
        wire m4 0.6 $x [end_y rstop n] $x $lna(cascode_gate)
        lappend feet $x
    }
    set xs1 [expr {min([lindex $cols(upper) 0], [lindex $feet 0])}]
    set xs2 [expr {max([lindex $cols(upper) end], [lindex $feet end])}]
    wire m4 0.8 $xs1 $lna(m2_gate) $xs2 $lna(m2_gate)
    wire m4 0.8 [lindex $feet 0] $lna(cascode_gate) [lindex $feet end] $lna(cascode_gate)
    set lna(rstop_ring) [list [ring rstop w] [ring rstop s]]

    # low-gain feed east of the stack, top plate on node b, bottom plate on lna_out
    put clg [expr {[edge d4 e] + 2.0 + [width clg] / 2.0}] [expr {$top - [height clg] / 2.0}]
    lassign [plate clg] px1 py1 px2 py2
    wire m4 0.8 [edge d4 e] $lna(cascode) [expr {$px1 + 1.0}] $lna(cascode)
    rect m4 $px1 $py2 [expr {$px1 + 2.0}] $lna(cascode)
    set x [expr {[edge clg e] - 1.0}]
    wire m3 0.6 $x [edge clg n] $x $lna(lna_out)
    via $x $lna(lna_out) m3 m4

    # mode device and its drop resistors north of the notch mims: feet on the notch
    # plates, heads on m3_drain, the mode device's source west to the supply column
    lassign [plate c3b] px1 py1 px2 py2
    set cx [expr {($px1 + $px2) / 2.0}]
    put rdrop $cx [expr {[edge c3b n] + 1.0 + [height rdrop] / 2.0}]
    set drop [expr {$current(m3) / 4.0}]
    set drop_cuts [cuts $drop m1 m4]
    set drain_w [breadth m3 [expr {2.0 * $drop}] 0.5]
    set lna(m3_drain) [expr {[edge rdrop n] + 0.8}]
    set heads {}
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {$dev(rdrop,cx) + ($k - 1.5) * $dev(rdrop,pitch)}]
        via $x [end_y rdrop s] m1 m4 "" $drop_cuts 6
        wire m4 [breadth m4 $drop 0.6] $x [end_y rdrop s] $x $py2
        via $x [end_y rdrop n] m1 m3 "" $drop_cuts 6
        wire m3 [breadth m3 $drop 0.5] $x [end_y rdrop n] $x $lna(m3_drain)
        lappend heads $x
    }
    wire m3 $drain_w [lindex $heads 0] $lna(m3_drain) [lindex $heads end] $lna(m3_drain)
    set x [expr {[ring rdrop e] - 0.4}]
    via $x [ring rdrop s] m1 m3 h
    wire m3 0.5 $x [ring rdrop s] $x [edge c3b n]

    # m3: via1 along every strip, via2 at its drain or source end, drains into a metal3
    # sheet down to m3_drain and sources into a band west to the supply column
    put m3p $cx [expr {$lna(m3_drain) + 1.5 + [height m3p] / 2.0}]
    set cy [grid $dev(m3p,cy)]
    set nf $dev(m3p,nf)
    set strip_current [expr {2.0 * $current(m3) / $nf}]
    taps m3p 2 $cy [expr {int(floor($dev(m3p,w) / 0.32))}]
    # the sheets are wide metal3, so they stand 0.4 um apart
    for {set k 0} {$k <= $nf} {incr k} {
        set share [expr {$k == 0 || $k == $nf ? 0.5 : 1.0}]
        set n [cuts [expr {$share * $strip_current}] m2 m3]
        set offset [expr {0.2 + (($n - 1) * 0.4 + 0.38) / 2.0}]
        via [strip m3p $k] [expr {$k % 2 ? $cy - $offset : $cy + $offset}] m2 m3 v $n 1
    }
    set x1 [expr {[strip m3p 0] - 0.19}]
    set x2 [expr {[strip m3p $nf] + 0.19}]
    rect m3 $x1 [expr {$lna(m3_drain) - $drain_w / 2.0}] $x2 [expr {$cy - 0.2}]
    # the supply column stands over the load mims' bottom plate, because metal3 in the
    # gap beside it would come within 1.34 um of the notch mims (capm.11)
    set supply_w [breadth m3 $current(lna_supply)]
    set xv [expr {[edge cl2 e] - 0.75 - $supply_w / 2.0}]
    set band_top [expr {$cy + 0.2 + [breadth m3 $current(m3) 1.2]}]
    rect m3 [expr {$xv - $supply_w / 2.0}] [expr {$cy + 0.2}] $x2 $band_top
    rect m3 [expr {$xv - $supply_w / 2.0}] [expr {[edge cl2 n] - 1.0}] [expr {$xv + $supply_w / 2.0}] $band_top
    set lna(supply_pin) [list $xv [expr {[edge cl2 n] + 0.5}]]
    via [expr {[ring m3p w] + 0.3}] [ring m3p n] m1 m3 h

    # the gate straps leave past the last strip on metal2 and meet on metal4 east of the ring
    set gate_end [expr {[strip m3p $nf] + 0.15}]
    straps m3p [expr {[finger m3p 0] - 0.25}] [expr {$gate_end + 0.16}]
    set xh [expr {[ring m3p e] + 0.6}]
    foreach side {s n} {
        set y [gate_y m3p $side]
        via $gate_end $y m1 m2 h
        wire m2 0.26 $gate_end $y $xh $y
        via $xh $y m2 m4
    }
    set y [expr {[edge m3p n] + 0.8}]
    wire m4 0.6 $xh [gate_y m3p s] $xh $y
    set lna(m3_gate) [list $xh $y]
    set lna(m3_drain_x) [lindex $heads 0]

    # m2's gate switch to the notch node east of m3, so that the notch node's wiring stays
    # short: its source drops onto the last drop resistor's foot, its drain and gate leave
    # east on metal4
    mos mswn n 3 0.15 2
    put mswn [expr {$xh + 3.0 + [width mswn] / 2.0}] [expr {[edge rdrop n] + 1.5 + [height mswn] / 2.0}]
    set cy $dev(mswn,cy)
    set xg [expr {[strip mswn 2] + 0.35}]
    straps mswn [expr {[finger mswn 0] - 0.25}] [expr {$xg + 0.16}]
    rail mswn 0 [expr {$cy - 0.75}] [strip mswn 0] [strip mswn 2]
    taps mswn 1 [expr {$cy + 0.75}]
    via [strip mswn 1] [expr {$cy + 0.75}] m1 m4 v
    set lna(mswn_drain) [list [strip mswn 1] [expr {$cy + 0.75}]]
    via $xg [gate_y mswn s] m1 m3 h
    via $xg [gate_y mswn n] m1 m4 h
    wire m3 0.3 $xg [gate_y mswn s] $xg [gate_y mswn n]
    set lna(mswn_gate) [list $xg [gate_y mswn n]]
    set x [strip mswn 0]
    set foot [expr {$dev(rdrop,cx) + 1.5 * $dev(rdrop,pitch)}]
    via $x [expr {$cy - 0.75}] m2 m4
    wire m4 0.6 $x [expr {$cy - 0.75}] $x [end_y rdrop s]
    wire m4 0.6 $x [end_y rdrop s] $foot [end_y rdrop s]
    set x [expr {[ring mswn w] + 0.3}]
    rect m1 [expr {$x - 0.15}] [ring rdrop n] [expr {$x + 0.15}] [ring mswn s]

    # load shunt over the load mims: drain onto their plate on metal4, source to the supply column
    lassign [plate cl2] px1 py1 px2 py2
    put msh [expr {($px1 + $px2) / 2.0}] [expr {[edge cl2 n] + 1.0 + [height msh] / 2.0}]
    set cy $dev(msh,cy)
    set strip_current [expr {2.0 * $current(shunt) / $dev(msh,nf)}]
    set n [cuts $strip_current m1 m2]
    rail msh 1 [expr {$cy - 1.25}] [strip msh 1] [strip msh 15] 0.26 $n
    rail msh 0 [expr {$cy + 1.25}] [strip msh 0] $xv [breadth m2 $current(shunt) 0.26] $n
    set x [strip msh 16]
    wire m2 0.26 $x [expr {$cy + 1.25}] $x [ring msh n]
    via $x [ring msh n] m1 m2
    via $xv [expr {$cy + 1.25}] m2 m3 "" [cuts $current(shunt) m2 m3]
    straps msh
    # strip 1 gets no stack, since its metal3 would crowd the gate column; strip 3 takes its current
    set n [cuts [expr {2.0 * $strip_current}] m2 m4]
    for {set k 3} {$k < 16} {incr k 2} {via [strip msh $k] [expr {$cy - 1.25}] m2 m4 "" $n 1}
    rect m4 [expr {[strip msh 3] - 0.3}] [expr {$py2 - 1.0}] [expr {[strip msh 15] + 0.3}] [expr {$cy - 1.05}]
    set x [finger msh 0]
    via $x [gate_y msh s] m1 m3 h
    via $x [gate_y msh n] m1 m4 h
    wire m3 0.3 $x [gate_y msh s] $x [gate_y msh n]
    set lna(shunt_gate) [list $x [gate_y msh n]]

    # holds for the channel off, east of the replicas: m1's gate onto the g1 bus, node b's
    # onto the c_b plate, gates from the enable column
    mos mholdg n 8 0.15 10
    mos mholdb n 1 0.5 1
    set x [expr {([edge d2 e] + [edge cb2 w]) / 2.0}]
    put mholdg $x [expr {$lna(g1) + 1.0 + [height mholdg] / 2.0}]
    put mholdb $x [expr {[edge mholdg n] + 0.6 + [height mholdb] / 2.0}]
    set y_low [gate_y mholdg n]
    foreach name {mholdg mholdb} {
        straps $name
        via [finger $name 0] [gate_y $name n] m1 m3 h
        wire m3 0.3 $lna(enable_x) [gate_y $name n] [finger $name 0] [gate_y $name n]
    }
    set cy $dev(mholdb,cy)
    taps mholdb 0 $cy
    set x [strip mholdb 0]
    wire m2 0.26 $x $cy $x [ring mholdb s]
    via $x [ring mholdb s] m1 m2
    via [strip mholdb 1] $cy m1 m4 v
    # m1's gate hold carries the unselected input's rf current, a few ma, on rails
    # of both parities and a stack of four cuts down to the g1 bus
    set cy $dev(mholdg,cy)
    rail mholdg 0 [expr {$cy - 2.0}] [strip mholdg 0] [strip mholdg 10] 0.5 2
    set x [strip mholdg 0]
    wire m2 0.5 $x [expr {$cy - 2.0}] $x [ring mholdg s]
    via $x [ring mholdg s] m1 m2 "" 2
    rail mholdg 1 [expr {$cy + 2.0}] [strip mholdg 1] [strip mholdg 9] 0.5 2
    set x [strip mholdg 5]
    via $x [expr {$cy + 2.0}] m2 m4 "" 4
    wire m4 0.8 $x [expr {$cy + 2.0}] $x $lna(g1)
    wire m4 0.8 $lna(g1_east) $lna(g1) $x $lna(g1)
    # short fingers have their gate contacts at alternate ends, so both straps meet on metal3
    set x [finger mholdg 9]
    via $x [gate_y mholdg s] m1 m3 h
    via $x [gate_y mholdg n] m1 m3 h
    wire m3 0.3 $x [gate_y mholdg s] $x [gate_y mholdg n]
    lassign [plate cb2] px1 py1 px2 py2
    wire m4 0.5 [strip mholdb 1] $dev(mholdb,cy) [expr {$px1 + 1.0}] $dev(mholdb,cy)
    set lna(enable_low) $y_low
    # the holds' rings reach vss on the gate resistor's tie to the replicas' ring and on a dummy
    set x [expr {$dev(rb,cx) + 2.0}]
    rect m1 [expr {$x - 0.25}] [expr {[ring mholdg s] - 0.115}] [strip mholdg 0] [expr {[ring mholdg s] + 0.115}]
    rect m1 [expr {[ring d2 e] - 0.5}] [expr {[ring mholdb s] - 0.115}] [strip mholdb 0] [expr {[ring mholdb s] + 0.115}]

    # node b's damper east of the notch mims: node b reaches the mims' top plates under the
    # mim row, and their bottom plates feed the resistors and the switch above them
    mim cdmp1 30
    mim cdmp2 30
    mim_pair cdmp1 cdmp2 [expr {[edge c3a e] + 2.0 + [width cdmp1] / 2.0}] $y0
    resistor rdmp 5.73 0.51 5
    mos mdmp n 5 0.15 12
    set cx $dev(cdmp2,cx)
    put rdmp $cx [expr {[edge cdmp2 n] + 1.0 + [height rdmp] / 2.0}]
    set y_line [expr {[edge rdmp n] + 0.8}]
    set heads {}
    for {set k 0} {$k < 5} {incr k} {
        set x [expr {$dev(rdmp,cx) + ($k - 2) * $dev(rdmp,pitch)}]
        via $x [end_y rdmp s] m1 m3
        wire m3 0.5 $x [end_y rdmp s] $x [edge cdmp2 n]
        via $x [end_y rdmp n] m1 m3
        wire m3 0.5 $x [end_y rdmp n] $x $y_line
        lappend heads $x
    }
    wire m3 0.5 [lindex $heads 0] $y_line [lindex $heads end] $y_line
    set lna(damp) [list [lindex $heads 0] [expr {([end_y rdmp s] + [edge cdmp2 n]) / 2.0}]]
    set lna(damp_switch) [list [lindex $heads 0] $y_line]
    put mdmp $cx [expr {$y_line + 1.5 + [height mdmp] / 2.0}]
    set cy $dev(mdmp,cy)
    rail mdmp 1 [expr {$cy - 1.25}] [strip mdmp 1] [strip mdmp 11]
    rail mdmp 0 [expr {$cy + 1.25}] [strip mdmp 0] [strip mdmp 12]
    set x [strip mdmp 12]
    wire m2 0.26 $x [expr {$cy + 1.25}] $x [ring mdmp n]
    via $x [ring mdmp n] m1 m2
    straps mdmp
    set x [strip mdmp 11]
    via $x [expr {$cy - 1.25}] m2 m3
    wire m3 0.5 $x [expr {$cy - 1.25}] $x $y_line
    set x [finger mdmp 4]
    via $x [gate_y mdmp s] m1 m3 h
    via $x [gate_y mdmp n] m1 m4 h
    wire m3 0.3 $x [gate_y mdmp s] $x [gate_y mdmp n]
    set lna(damp_gate) [list $x [gate_y mdmp n]]
    # the switch's ring reaches vss through the resistors' ring and the notch mims' bottom strip
    set x [expr {$dev(rdmp,cx) - $dev(rdmp,pitch) / 2.0}]
    via $x [ring mdmp s] m1 m2
    wire m2 0.26 $x [ring mdmp s] $x [ring rdmp n]
    via $x [ring rdmp n] m1 m2
    set x [expr {[ring rdmp w] + 0.3}]
    set y [ring rdmp n]
    set xv [expr {([edge c3b e] + [edge cdmp2 w]) / 2.0}]
    lassign [bottom_strip c3b] bx1 by1 bx2 by2
    via $x $y m1 m4
    wire m4 0.5 $x $y $xv $y
    wire m4 0.5 $xv $y $xv [expr {$by2 - 0.5}]
    wire m4 0.5 $xv [expr {$by2 - 0.5}] $bx1 [expr {$by2 - 0.5}]
    # node b under the mim row
    lassign [plate cb1] px1 py1 px2 py2
    set xb1 [expr {$px1 + 5.0}]
    lassign [plate cdmp1] px1 py1 px2 py2
    set xd1 [expr {$px1 + 2.0}]
    set lna(south) [expr {$y0 - 1.6}]
    wire m4 1.0 $xb1 $py1 $xb1 $lna(south)
    wire m4 1.0 $xb1 $lna(south) $xd1 $lna(south)
    wire m4 1.0 $xd1 $lna(south) $xd1 $py1
    set lna(damper_east) [edge cdmp1 e]

    set lna(cg_west) [lindex $feet 0]
    set lna(cg_east) [lindex $feet end]
    set lna(east) [edge c3a e]
    set lna(north) $lna(cascode_gate)
    set lna(stack_west) [expr {[ring m1b w] - 0.6}]
}

# the metal3 columns that hookup draws for a device centred at cx: source, gate, drain
proc hookup_x {name cx} {
    global dev
    set nf $dev($name,nf)
    set pitch $dev($name,pitch)
    set xs [expr {$cx - $nf / 2.0 * $pitch - 0.7}]
    set xg [expr {$nf == 1 ? $cx : $cx - ($nf - 1) / 2.0 * $pitch}]
    set xd [expr {$cx + $nf / 2.0 * $pitch + 0.7}]
    list $xs $xg $xd
}

# one device of a logic row: source, drain and gate to channel tracks, the channel to one side
proc hookup {name s g d side} {
    global dev
    set cy $dev($name,cy)
    set nf $dev($name,nf)
    set gate_side [expr {$side eq "n" ? "n" : "s"}]
    straps $name
    if {$nf == 1} {
        set ys $cy
        set yd $cy
    } else {
        set ys [expr {$cy - $dev($name,w) / 4.0}]
        set yd [expr {$cy + $dev($name,w) / 4.0}]
    }
    set xs [expr {[strip $name 0] - 0.7}]
    set xd [expr {[strip $name $nf] + 0.7}]
    rail $name 0 $ys $xs [strip $name [expr {$nf - ($nf % 2)}]]
    rail $name 1 $yd [strip $name 1] $xd
    to_track $xs $ys m2 $s
    to_track $xd $yd m2 $d
    set xg [expr {$nf == 1 ? $dev($name,cx) : [finger $name 0]}]
    to_track $xg [gate_y $name $gate_side] m1 $g
    if {$dev($name,alternate)} {
        set other [expr {$gate_side eq "n" ? "s" : "n"}]
        via $xg [gate_y $name $other] m1 m3 h
        wire m3 0.3 $xg [gate_y $name $other] $xg [gate_y $name $gate_side]
    }
}

# a logic band: nmos row, channel, pmos row, resistor arrays to the east, every net on a
# track. devices are name, finger width, length, fingers, drain, gate and source; resistors
# are name, width, length and ends, drawn as bodies of at most 15 um in series; wells names
# the pmos whose well is their own
proc draw_logic {where x0 y0 nmos pmos resistors {wells {}}} {
    global dev tracks span segments band $where
    upvar #0 $where info
    set band $where
    set segments($where) {}

    # one channel track for every net, ground first and supply last
    set nets {vss}
    foreach {name w l nf d g s} [concat $nmos $pmos] {
        foreach net [list $d $g $s] {
            if {$net ni $nets && $net ne "vdd"} {lappend nets $net}
        }
    }
    foreach {name w l net1 net2} $resistors {
        foreach net [list $net1 $net2] {
            if {$net ni $nets && $net ne "vdd"} {lappend nets $net}
        }
    }
    lappend nets vdd
    set info(nets) $nets

    foreach {name w l nf d g s} $nmos {mos $name [expr {$name in $::low_vt ? "nlvt" : "n"}] $w $l $nf}
    foreach {name w l nf d g s} $pmos {mos $name p $w $l $nf}
    foreach {name w l net1 net2} $resistors {
        set bodies($name) [expr {2 * int(ceil($l / 30.0))}]
        resistor $name $w [expr {double($l) / $bodies($name)}] [expr {$bodies($name) + 2}]
    }

    # rows
    set gap 1.6
    set high 0
    foreach {name w l nf d g s} $nmos {set high [expr {max($high, [height $name])}]}
    set yn [expr {$y0 + 1.6 + $high / 2.0}]
    set x [expr {$x0 + 3.0}]
    foreach {name w l nf d g s} $nmos {
        put $name [expr {$x + [width $name] / 2.0}] $yn
        set x [expr {[edge $name e] + $gap}]
    }
    set east_n $x
    set y [expr {$yn + $high / 2.0 + 1.2}]
    foreach net $nets {
        set tracks($where,$net) $y
        set span($where,$net) {}
        set y [expr {$y + 0.6}]
    }
    set high_p 0
    foreach {name w l nf d g s} $pmos {set high_p [expr {max($high_p, [height $name])}]}
    set yp [expr {$y + 0.6 + $high_p / 2.0}]
    # an nmos column rising past or next to a pmos column that falls would short them: slide the pmos along
    set rising {}
    foreach {name w l nf d g s} $nmos {
        foreach x [hookup_x $name $dev($name,cx)] net [list $s $g $d] {
            lappend rising [list $x [lsearch $nets $net]]
        }
    }
    set x [expr {$x0 + 3.0}]
    foreach {name w l nf d g s} $pmos {
        while 1 {
            set cx [expr {$x + [width $name] / 2.0}]
            set clash 0
            foreach xp [hookup_x $name $cx] net [list $s $g $d] {
                foreach column $rising {
                    lassign $column xn index
                    if {abs($xp - $xn) < 0.75 && $index >= [lsearch $nets $net] - 1} {set clash 1}
                }
            }
            if {!$clash} break
            set x [expr {$x + 0.1}]
        }
        put $name $cx $yp
        set x [expr {[edge $name e] + $gap}]
    }
    set east [expr {max($x, $east_n)}]

    # devices to the channel
    foreach {name w l nf d g s} $nmos {hookup $name $s $g $d n}
    foreach {name w l nf d g s} $pmos {hookup $name $s $g $d s}

    # pmos in wells of their own: the well follows the source
    foreach name $wells {
        set x [strip $name 2]
        wire m2 0.26 $x [expr {$dev($name,cy) - 0.5}] $x [ring $name s]
        via $x [ring $name s] m1 m2
    }

    # resistor arrays: bodies in series joined at foot and head in turn, both ends at the
    # head, dummies outside
    # heads stand over the channel, so that no track runs between them
    set x [expr {$east + 1.0}]
    foreach {name w l net1 net2} $resistors {
        set offset [expr {($dev($name,l) - 0.16) / 2.0 + 1.08}]
        set cy [expr {max($y0 + 1.6 + [height $name] / 2.0, $tracks($where,vdd) + 1.5 - $offset)}]
        put $name [expr {$x + [width $name] / 2.0}] $cy
        set x [edge $name e]
        set pitch $dev($name,pitch)
        set last [expr {$bodies($name) + 1}]
        for {set k 0} {$k <= $last} {incr k} {set xk($k) [expr {$dev($name,cx) + ($k - $last / 2.0) * $pitch}]}
        set head [end_y $name n]
        set foot [end_y $name s]
        for {set k 1} {$k < $bodies($name)} {incr k} {
            set y [expr {$k % 2 ? $foot : $head}]
            rect m1 [expr {$xk($k) - 0.125}] [expr {$y - 1.05}] [expr {$xk([expr {$k + 1}]) + 0.125}] [expr {$y + 1.05}]
        }
        foreach k [list 0 $last] {
            rect m1 [expr {$xk($k) - 0.125}] [ring $name s] [expr {$xk($k) + 0.125}] [expr {$foot + 1.05}]
            rect m1 [expr {$xk($k) - 0.125}] [expr {$head - 1.05}] [expr {$xk($k) + 0.125}] [ring $name n]
        }
        to_track $xk(1) $head m1 $net1
        to_track $xk($bodies($name)) $head m1 $net2
    }
    set info(east) $x

    # supply buses: ground under the nmos row, supply over the pmos row
    set bus_n [expr {$y0 + 0.8}]
    set bus_p [expr {$yp + $high_p / 2.0 + 0.8}]
    rect m1 [expr {$x0 + 0.5}] [expr {$bus_n - 0.4}] [expr {$info(east) - 0.5}] [expr {$bus_n + 0.4}]
    rect m1 [expr {$x0 + 0.5}] [expr {$bus_p - 0.4}] [expr {$east - 0.5}] [expr {$bus_p + 0.4}]
    foreach {name w l nf d g s} $nmos {
        rect m1 [expr {$dev($name,cx) - 0.3}] $bus_n [expr {$dev($name,cx) + 0.3}] [ring $name s]
    }
    foreach {name w l nf d g s} $pmos {
        if {$name in $wells} continue
        rect m1 [expr {$dev($name,cx) - 0.3}] [ring $name n] [expr {$dev($name,cx) + 0.3}] $bus_p
    }
    foreach {name w l net1 net2} $resistors {
        rect m1 [expr {$dev($name,cx) - 0.3}] $bus_n [expr {$dev($name,cx) + 0.3}] [ring $name s]
    }
    set x [expr {$x0 + 1.0}]
    foreach {net bus} [list vss $bus_n vdd $bus_p] {
        lappend span($where,$net) $x
        lappend segments($where) [list $x [expr {min($bus, $tracks($where,$net))}] [expr {max($bus, $tracks($where,$net))}]]
        via $x $bus m1 m3
        wire m3 0.3 $x $bus $x $tracks($where,$net)
        via $x $tracks($where,$net) m2 m3
        set x [expr {$x + 0.8}]
    }
    set info(vss) $bus_n
    set info(vdd) $bus_p
    set info(north) [expr {$bus_p + 0.4}]
    foreach {name w l net1 net2} $resistors {set info(north) [expr {max($info(north), [edge $name n])}]}
}

# band select and the two pin receivers
proc draw_select {x0 y0} {
    set nmos {
        mpdb 0.42 1    1 band_915 vdd vss
        mpdl 0.42 1    1 low_gain vdd vss
        mb1n 0.42 0.15 1 band_b band_in vss
        men  4    0.15 2 enable_915 band_b vss
        mebn 2    0.15 1 enable_915_b enable_915 vss
        mi1n 0.42 0.15 1 pin_b pin_in vss
        mi4n 0.42 0.15 1 pin_buf pin_b vss
    }
    set pmos {
        mb1p 1    0.15 1 band_b band_in vdd
        mep  2    0.15 1 enable_915 band_b vdd
        mebp 2    0.15 2 enable_915_b enable_915 vdd
        mi1p 1    0.15 1 pin_b pin_in vdd
        mi4p 1    0.15 1 pin_buf pin_b vdd
    }
    set resistors {
        rbpin 0.35 20  band_915 band_in
        rbfb  0.35 120 enable_915 band_in
        rpin  0.35 20  low_gain pin_in
        rfb   0.35 120 pin_buf pin_in
    }
    draw_logic select $x0 $y0 $nmos $pmos $resistors
}

# mode branch; the channel enables arrive as enable_915 (this channel off) and enable_915_b
proc draw_mode {x0 y0} {
    set nmos {
        mi5n  1    0.5  1 high_gain pin_buf vss
        mct   0.8  1    1 compare_tail iref compare_foot
        mcen  2    0.15 1 compare_foot enable_915_b compare_gate
        mchl  2    0.15 1 compare_gate high_gain vss
        mca   1    2    1 compare cascode_gate compare_tail
        mcb   1    2    1 vdd release_ref compare_tail
        mrn   0.42 1    1 ready compare vss
        mcrd  4    4    1 vss ready vss
        mnan  1    0.15 1 nand_out high_gain nand_mid
        mnbn  1    0.15 1 nand_mid ready vss
        mnmc  4    4    1 vss nand_mid vss
        mntc  4    4    1 vss nand_top vss
        mnen  1    0.15 1 nand_out enable_915 vss
        mdn   1    0.15 1 m3_drive nand_out vss
        mo1n  1    0.15 1 switch_drive high_gain nor_foot
        mo2n  1    0.15 1 switch_drive m3_gate nor_foot
        mofn  2    0.15 1 nor_foot enable_915_b vss
        msin  0.42 0.15 1 switch_drive_b switch_drive vss
        mswt  2    0.15 1 switch_feed switch_drive_b cascode_gate
        mdfol 1    0.15 1 vdd nand_out damp_gate
        mdpd  0.42 2    1 damp_gate vdd vss
    }
    set pmos {
        mi5p  2    0.5  1 high_gain pin_buf vdd
        mcl   3    0.5  1 compare pref vdd
        mch   1    1    1 hysteresis pref vdd
        mchs  1    0.15 1 compare ready hysteresis
        mrp   1    0.15 1 ready compare vdd
        mnep  2    0.15 1 nand_top enable_915 vdd
        mnap  1    0.15 1 nand_out high_gain nand_top
        mnbp  1    0.15 1 nand_out ready nand_top
        mdp   2    0.15 1 m3_drive nand_out vdd
        mo1p  0.42 0.5  1 nor_mid high_gain vdd
        mokp  0.42 8    1 nor_mid vss vdd
        mo2p  0.42 0.5  1 switch_drive m3_gate nor_mid
        mofp  0.42 0.15 1 switch_drive enable_915_b vdd
        msip  1    0.15 1 switch_drive_b switch_drive vdd
        mswp  2    0.15 2 cascode_gate switch_drive switch_feed
    }
    set resistors {
        rg  0.35 54 m3_drive m3_gate
        rsw 0.35 60 bias_cascode switch_feed
    }
    draw_logic mode $x0 $y0 $nmos $pmos $resistors {mswp}
}

proc draw_core {} {
    global dev lna bias select mode tracks span segments spines band current
    set spines {}
    draw_lna 0 0
    draw_bias 0 [expr {$lna(north) + 2.0}]
    draw_select 0 [expr {$bias(north) + 2.0}]
    draw_mode 0 [expr {$select(north) + 2.0}]

    # replica gate and cascode level, the gate resistor's feed and the off enable up into the
    # bias channel
    set band bias
    set x $lna(bias_gate_x)
    wire m3 0.3 $x [gate_y m1r s] $x $tracks(bias,bias_gate)
    via $x $tracks(bias,bias_gate) m2 m3
    lappend span(bias,bias_gate) $x
    set x $lna(bias_cascode_x)
    wire m3 0.3 $x [gate_y m2r s] $x $tracks(bias,bias_cascode)
    via $x $tracks(bias,bias_cascode) m2 m3
    lappend span(bias,bias_cascode) $x
    set y [expr {[ring m1r s] - 0.7}]
    lassign $lna(rb_bias) xr yr
    set x $lna(rb_feed_x)
    via $xr $yr m1 m3 h
    wire m3 0.3 $xr $yr $xr $y
    wire m3 0.3 $xr $y $x $y
    wire m3 0.3 $x $y $x $tracks(bias,rb_feed)
    via $x $tracks(bias,rb_feed) m2 m3
    lappend span(bias,rb_feed) $x
    set x $lna(enable_x)
    wire m3 0.3 $x $lna(enable_low) $x $tracks(bias,enable_915)
    via $x $tracks(bias,enable_915) m2 m3
    lappend span(bias,enable_915) $x
    lappend segments(bias) [list $lna(bias_gate_x) [gate_y m1r s] $tracks(bias,bias_gate)] \
        [list $lna(bias_cascode_x) [gate_y m2r s] $tracks(bias,bias_cascode)] \
        [list $lna(rb_feed_x) $y $tracks(bias,rb_feed)] [list $lna(enable_x) $lna(enable_low) $tracks(bias,enable_915)]

    # mims of the mode branch east of it, reached from the north
    set y [expr {$bias(north) + 2.0}]
    set x [expr {max($mode(east), $select(east)) + 3.0}]
    foreach {name side} {cbyp 22 cg 20 chg 16 csd 8} {
        mim $name $side
        put $name [expr {$x + [width $name] / 2.0}] [expr {$y + [height $name] / 2.0}]
        set x [expr {[edge $name e] + 2.0}]
    }
    set lanes_y [expr {max($mode(north), [edge cbyp n]) + 1.5}]

    # bias and pin filter mims in a row above the lanes, reached from the south
    # weakly held nets (nand_out, the damper's gate, band_in) lie between bias lanes or under
    # the top row's ground, since a neighbour's edge would kick them
    set lane_nets {pin_in cascode_gate m3_gate high_gain switch_drive bias_cascode nand_out bias_gate
        damp_gate bias_lo band_in}
    set y $lanes_y
    foreach net $lane_nets {
        set lane($net) $y
        set y [expr {$y + 1.0}]
    }
    set top_row [expr {$y + 1.0}]
    set x 0.0
    foreach {name side} {cbc1 28.87 cbc2 28.87 cbc3 28.87 cbg 30 cbl 20 cpin 10 cbpin 10 cnand 6} {
        mim $name $side
        put $name [expr {$x + [width $name] / 2.0}] [expr {$top_row + [height $name] / 2.0}]
        set x [expr {[edge $name e] + 2.0}]
    }

    # metal4 tabs from the lanes into the mim plates; the spines keep clear of those that
    # rise to the top row
    set taps(cascode_gate) {cbyp n}
    set taps(m3_gate) {cg n}
    set taps(high_gain) {chg n}
    set taps(switch_drive) {csd n}
    set taps(bias_cascode) {cbc1 s cbc2 s cbc3 s}
    set taps(bias_gate) {cbg s}
    set taps(bias_lo) {cbl s}
    set taps(pin_in) {cpin s}
    set taps(band_in) {cbpin s}
    set taps(nand_out) {cnand s}
    set taps(damp_gate) {}
    foreach net $lane_nets {
        foreach {name side} $taps($net) {
            lassign [plate $name] px1 py1 px2 py2
            set x [expr {min($px1 + 1.0 + 1.2 * [lsearch $lane_nets $net], $px2 - 1.0)}]
            lappend tab($net) $x [expr {$side eq "n" ? $py2 : $py1}]
            if {$side eq "s"} {lappend spines $x}
        }
    }

    # spines on metal4 from the channels up to their lanes
    set spine(cascode_gate) [free_x [list mode $tracks(mode,cascode_gate)] $lna(cg_west) $mode(east)]
    foreach net {m3_gate high_gain switch_drive nand_out damp_gate} {
        set spine($net) [free_x [list mode $tracks(mode,$net)] 2.0 $mode(east)]
    }
    foreach net {pin_in band_in} {
        set spine($net) [free_x [list select $tracks(select,$net)] 2.0 $mode(east)]
    }
    set spine(bias_cascode) [free_x [list bias $tracks(bias,bias_cascode) mode $tracks(mode,bias_cascode)] \
        2.0 $mode(east)]
    foreach net {bias_gate bias_lo} {
        set spine($net) [free_x [list bias $tracks(bias,$net)] 2.0 $mode(east)]
    }

    set x $spine(cascode_gate)
    wire m4 0.8 $x $lna(cascode_gate) $lna(cg_west) $lna(cascode_gate)
    wire m4 0.6 $x $lna(cascode_gate) $x $lane(cascode_gate)
    land mode cascode_gate $x
    foreach net {m3_gate high_gain switch_drive nand_out damp_gate} {
        set x $spine($net)
        wire m4 0.6 $x $tracks(mode,$net) $x $lane($net)
        land mode $net $x
    }
    foreach net {pin_in band_in} {
        set x $spine($net)
        wire m4 0.6 $x $tracks(select,$net) $x $lane($net)
        land select $net $x
    }
    set x $spine(bias_cascode)
    wire m4 0.6 $x $tracks(bias,bias_cascode) $x $lane(bias_cascode)
    land bias bias_cascode $x
    land mode bias_cascode $x
    foreach net {bias_gate bias_lo} {
        set x $spine($net)
        wire m4 0.6 $x $tracks(bias,$net) $x $lane($net)
        land bias $net $x
    }

    # spines between the channels: the references up from the bias channel, the pin
    # receiver's output and the channel enables from the select channel
    foreach {net where} {iref {bias mode} pref {bias mode} release_ref {bias mode} pin_buf {select mode}
            enable_915 {bias select mode} enable_915_b {bias select mode}} {
        set landings {}
        foreach band_name $where {lappend landings $band_name $tracks($band_name,$net)}
        set x [free_x $landings 2.0 $mode(east)]
        wire m4 0.6 $x $tracks([lindex $where 0],$net) $x $tracks([lindex $where end],$net)
        foreach band_name $where {land $band_name $net $x}
    }

    # lanes on metal3; the lna's nets on metal4 east of every mim, each turning west under the
    # ones west of it: the damper's gate, m3_gate, then m2's gate switch's gate and drain
    set xe [expr {max([edge csd e], $lna(damper_east)) + 3.0}]
    foreach net $lane_nets {
        set xs [list $spine($net)]
        via $spine($net) $lane($net) m3 m4
        if {[info exists tab($net)]} {
            foreach {x y} $tab($net) {
                via $x $lane($net) m3 m4
                wire m4 0.6 $x $lane($net) $x $y
                lappend xs $x
            }
        }
        if {$net eq "m3_gate"} {
            lassign $lna(m3_gate) x y2
            wire m4 0.6 $x $y2 $x [expr {$y2 + 1.0}]
            wire m4 0.6 $x [expr {$y2 + 1.0}] $xe [expr {$y2 + 1.0}]
            # load shunt's gate
            lassign $lna(shunt_gate) xg yg
            wire m4 0.6 $xg $yg $xg [expr {$y2 + 1.0}]
            wire m4 0.6 $xg [expr {$y2 + 1.0}] $x [expr {$y2 + 1.0}]
            wire m4 0.6 $xe [expr {$y2 + 1.0}] $xe $lane($net)
            via $xe $lane($net) m3 m4
            lappend xs $xe
        }
        foreach {name offset end} {switch_drive 3.0 mswn_gate cascode_gate 5.0 mswn_drain} {
            if {$net ne $name} continue
            set x [expr {$xe + $offset}]
            lassign $lna($end) xd yd
            wire m4 0.6 $x $lane($net) $x $yd
            wire m4 0.6 $x $yd $xd $yd
            via $x $lane($net) m3 m4
            lappend xs $x
        }
        if {$net eq "damp_gate"} {
            set x [expr {$xe - 2.0}]
            lassign $lna(damp_gate) xd yd
            wire m4 0.6 $x $lane($net) $x $yd
            wire m4 0.6 $x $yd $xd $yd
            via $x $lane($net) m3 m4
            lappend xs $x
        }
        set xs [lsort -real $xs]
        wire m3 0.5 [lindex $xs 0] $lane($net) [lindex $xs end] $lane($net)
    }

    # channel tracks, ports leaving to the west
    set ports(bias) {iref bias_mixer bias_buffer bias_lo bias_gate bias_cascode release_ref pref bias_mixer_915}
    set ports(select) {band_915 low_gain enable_915 enable_915_b}
    set ports(mode) {}
    set nets(bias) {iref pref cascode_diode lo_diode release_ref bias_mixer bias_buffer bias_lo bias_cascode
        bias_gate bias_mixer_915 rb_feed enable_915 enable_915_b vss mixer_feed mixer_915_feed}
    set nets(select) $select(nets)
    set nets(mode) $mode(nets)
    foreach band {bias select mode} {
        set inner {}
        foreach net $nets($band) {
            if {$net ni $ports($band)} {lappend inner $net}
        }
        tracks $inner
        tracks $ports($band) 0.0
        foreach net $ports($band) {pin $net m2 0.15 $tracks($band,$net)}
    }

    # supply spines on the west edge, every band's buses into them
    set north [expr {[edge cbc1 n] + 1.0}]
    set west_vss -3.0
    set west_vdd -5.5
    wire m2 1.2 $west_vss -2.0 $west_vss $north
    wire m2 1.2 $west_vdd -2.0 $west_vdd $north
    foreach {net y amps} [list vss $bias(vss) $current(bias_ground) vdd $bias(vdd) $current(bias_supply) \
            vss $select(vss) 0 vdd $select(vdd) 0 vss $mode(vss) 0 vdd $mode(vdd) 0] {
        set x [set west_$net]
        wire m1 0.8 $x $y 1.0 $y
        via $x $y m1 m2 "" [cuts $amps m1 m2]
    }

    # lna: ground line under node b's and the notch's mims, supply line under the load mims;
    # the vias stay clear of the mim layer, so metal3 tabs reach down from the bottom plates.
    # the supply pin is on the load mims' plate, so the bias and mode branches draw their
    # supply through the supply line, and any one tab may carry half of it
    wire m1 0.5 $west_vss -1.0 [expr {[edge c3a e] - 1.0}] -1.0
    via $west_vss -1.0 m1 m2
    wire m1 [breadth m1 $current(bias_supply) 0.5] $west_vdd -2.2 [expr {[edge cl1 e] - 1.0}] -2.2
    via $west_vdd -2.2 m1 m2 "" [cuts $current(bias_supply) m1 m2] 3
    set tab_cuts [cuts [expr {$current(bias_supply) / 2.0}] m1 m3]
    foreach {name y n} [list cb1 -1.0 1 cl1 -2.2 $tab_cuts c3a -1.0 1] {
        for {set x [expr {[edge $name w] + 1.0}]} {$x < [edge $name e] - 1.0} {set x [expr {$x + 4.0}]} {
            via $x $y m1 m3 "" $n $n
            wire m3 0.5 $x $y $x [edge $name s]
        }
    }

    # stack rings to the ground spine, the gate resistor's ring up to the replicas'
    set x [expr {[ring m1b w] - 0.35}]
    rect m1 [expr {$x - 0.25}] [expr {[ring m1b s] - 0.115}] [expr {[ring m1b w] + 0.1}] [expr {[ring m2b n] + 0.115}]
    wire m1 0.5 $west_vss [ring m1b s] $x [ring m1b s]
    via $west_vss [ring m1b s] m1 m2
    set x [expr {$dev(rb,cx) + 2.0}]
    wire m1 0.5 $x [ring rb n] $x [ring m1r s]
    lassign $lna(rstop_ring) xr yr
    set x [expr {[ring m1b w] - 0.35}]
    wire m1 0.5 $x [ring m2b n] $x $yr
    wire m1 0.5 $x $yr [expr {$xr + 0.3}] $yr

    # bottom plates to ground: the mode mims through the mode bus, the top row to the spine
    set y [edge cbyp s]
    rect m3 [edge cbyp w] $y [edge csd e] [expr {$y + 2.0}]
    set x [expr {[edge cbyp w] - 2.0}]
    wire m1 0.8 [expr {$mode(east) - 1.0}] $mode(vss) $x $mode(vss)
    via $x $mode(vss) m1 m3
    wire m3 0.5 $x $mode(vss) $x [expr {$y + 1.0}]
    wire m3 0.5 $x [expr {$y + 1.0}] [edge cbyp w] [expr {$y + 1.0}]
    set y [edge cbc1 s]
    rect m3 $west_vss $y [edge cnand e] [expr {$y + 2.0}]
    via $west_vss [expr {$y + 1.0}] m2 m3

    # ports
    foreach {net name} {gate cdc1 cascode cb1 lna_out cl1 notch c3a} {
        lassign [plate $name] px1 py1 px2 py2
        rect m4 [expr {$px1 + 1.0}] [expr {$py1 + 1.0}] [expr {$px1 + 3.0}] [expr {$py1 + 3.0}]
        pin $net m4 [expr {$px1 + 2.0}] [expr {$py1 + 2.0}]
    }
    pin source m4 {*}$lna(source_pin)

    # inner nets that the testbenches probe, named as the flat extraction names them
    foreach {name where net} {
        cascode_gate mode cascode_gate  m3_gate mode m3_gate  nand_out mode nand_out
        xbias_cascode_diode bias cascode_diode  xbias_lo_diode bias lo_diode
        xbias_mixer_feed bias mixer_feed  xbias_mixer_915_feed bias mixer_915_feed  xlna_rb_feed bias rb_feed
        xband_band_in select band_in  xband_band_b select band_b
        xmode_pin_in select pin_in  xmode_pin_b select pin_b  xmode_pin_buf select pin_buf
        xmode_compare mode compare  xmode_compare_tail mode compare_tail  xmode_compare_foot mode compare_foot
        xmode_compare_gate mode compare_gate  xmode_hysteresis mode hysteresis  xmode_ready mode ready
        xmode_high_gain mode high_gain  xmode_switch_drive mode switch_drive  xmode_switch_feed mode switch_feed
        xmode_switch_drive_b mode switch_drive_b  xmode_nand_top mode nand_top  xmode_nand_mid mode nand_mid
        xmode_m3_drive mode m3_drive  xmode_nor_mid mode nor_mid  xmode_nor_foot mode nor_foot
        xlna_damp_gate mode damp_gate
    } {
        pin $name m2 [lindex [lsort -real $span($where,$net)] 0] $tracks($where,$net)
    }
    pin xlna_g1 m4 [expr {$lna(g1_west) + 1.0}] $lna(g1)
    pin xlna_m2_gate m4 [expr {$lna(cg_west) + 0.5}] $lna(m2_gate)
    pin xlna_damp m3 {*}$lna(damp)
    pin xlna_damp_switch m3 {*}$lna(damp_switch)
    pin xmode_m3_drain m3 $lna(m3_drain_x) $lna(m3_drain)
    pin xbias_replica_b m3 {*}$lna(replica_b)
    pin vss m2 $west_vss [expr {$north - 1.0}]
    pin vdd m3 {*}$lna(supply_pin)
}

# a failed step stops the batch run with a non-zero status
if {[catch {draw_core} message]} {
    puts stderr "core.tcl: $message"
    exit 1
}
select top cell
writeall force {*}[concat core [cellname list children core]]
gds write core.gds
quit -noprompt
