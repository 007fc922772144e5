# ------------------------------------------------------------------------------
# ringamp.tcl  --  Magic layout of the ring amplifier cell
# ------------------------------------------------------------------------------
# Every device is drawn by the kit's generator, in its own guard ring. The P
# half lies left of the axis and the N half is its mirror image.

file mkdir build/layout
cd build/layout

# ==============================================================================
# Devices
# ==============================================================================
# Rows from the bottom: r (dead-zone resistors and common-mode capacitors), n,
# p, c (offset capacitors). Slot 0 sits on the axis. Slot k holds a P-half
# device at the k-th place left of the axis and its mirror image at the k-th
# place right of it, and a negative slot swaps the two sides.
#
# The two strings interleave bar by bar, each bar of one half beside a bar of
# the other, and a dummy bar closes each end of the row. No transistor is split
# to interleave the halves, because pieces on both sides of the axis carry the
# first and second stage nodes across it, and the extra wiring slows settling
# far more than the auto-zeroed halves gain in matching.

#   name   device             w       l       row  slot
set devices {
    mmp    pfet_01v8          0.84    0.15    p    0
    mazp   pfet_01v8_lvt      2       0.35    p    1
    m1p    pfet_01v8_lvt      1.25    0.35    p    2
    m2p    pfet_01v8_lvt      2.5     0.35    p    3
    m3p    pfet_01v8_lvt      6       0.5     p    4
    menp   pfet_01v8_lvt      2       0.35    p    5
    mmdp   pfet_01v8_lvt      4       0.35    p    6
    mqpp   pfet_01v8_lvt      1.26    0.35    p    7
    mopp   pfet_01v8_lvt      0.42    0.35    p    8
    mqpn   pfet_01v8_lvt      1.26    0.35    p    9
    mopn   pfet_01v8_lvt      0.42    0.35    p    10
    mdpp   pfet_01v8_lvt      0.63    0.35    p    11
    mdpn   pfet_01v8_lvt      0.63    0.35    p    12
    mmn    nfet_01v8          0.42    0.15    n    0
    mazn   nfet_01v8_lvt      1       0.15    n    1
    m1n    nfet_01v8_lvt      0.5     0.2     n    2
    m2n    nfet_01v8_lvt      1       0.2     n    3
    m3n    nfet_01v8          1.5     0.15    n    4
    menn   nfet_01v8_lvt      1       0.15    n    5
    mmdn   nfet_01v8_lvt      2       0.15    n    6
    mspp   nfet_01v8_lvt      0.42    0.15    n    7
    mrpp   nfet_01v8_lvt      0.42    0.15    n    8
    mspn   nfet_01v8_lvt      0.42    0.15    n    9
    mrpn   nfet_01v8_lvt      0.42    0.15    n    10
    rbt    res_high_po_0p35   0.35    7       r    1
    rbb    res_high_po_0p35   0.35    7       r    -2
    rat    res_high_po_0p35   0.35    4       r    -3
    rab    res_high_po_0p35   0.35    4       r    4
    rd     res_high_po_0p35   0.35    4       r    5
    ccpn   cap_mim_m3_1       6.92    6.92    r    6
    ccpp   cap_mim_m3_1       6.92    6.92    r    7
    coff   cap_mim_m3_1       22.2    22.2    c    1
}

# ==============================================================================
# Connections
# ==============================================================================
# Names are those of the P half. Nets ending in _p, and inn, outp, cpp and cpn,
# map to the N half. Pins are s, d and g of a transistor, whose bulk goes to
# vdd or vss, and t and b of a resistor or capacitor (t is the MIM top plate).
# A link joins a net's channels over the centre of the named device, or over
# the named pin.

#   net    pins                                              link
set nets {
    inn    {coff.b ccpp.t ccpn.t}                            coff.b
    g_p    {coff.t mazn.s mazp.s m1n.g m1p.g}                mazn.s
    d1_p   {mazn.d mazp.d m1n.d m1p.d m2p.g m2n.g}           m2n.s
    bp_p   {m2p.d menp.s m3p.g}                              m3p
    bn_p   {menn.s m2n.d m3n.g}                              m3n
    s1_p   {rbt.t menp.d}                                    menn
    s2_p   {rbt.b rat.t mmdp.s}                              mmdn
    s3_p   {rat.b rab.t mmdn.s mmdp.d}                       mmdp
    s4_p   {rab.b rbb.t mmdn.d}                              -
    s5_p   {rbb.b menn.d}                                    -
    outp   {m3p.d m3n.d mspp.s mqpp.s mdpp.s mdpp.d}         -
    outn   {mspn.s mqpn.s mdpn.s mdpn.d}                     mopp
    cpp    {ccpp.b mspp.d mqpp.d mrpp.d mopp.d}              ccpp
    cpn    {ccpn.b mspn.d mqpn.d mrpn.d mopn.d}              mrpn
    vcm    {mrpp.s mopp.s mrpn.s mopn.s}                     ccpp.t
    mode   {mmp.g mmn.g mmdp.g}                              mmp
    modeb  {mmp.d mmn.d mmdn.g}                              mqpp
    az     {mazn.g mrpp.g mrpn.g}                            -
    azb    {mazp.g mopp.g mopn.g}                            -
    en     {menn.g mspp.g mspn.g mdpp.g mdpn.g}              mdpp
    enb    {menp.g mqpp.g mqpn.g}                            -
    vdd    {mmp.s m1p.s m2p.s m3p.s}                         -
    vss    {mmn.s m1n.s m2n.s m3n.s rd.t rd.b}               -
}

set ports {inp inn outp outn vcm az azb en enb mode vdd vss}

# ==============================================================================
# Rules and spacing (um)
# ==============================================================================

set pitch    0.56
set margin   0.40
set capgap   1.50
set viadrop  1.70
set trackgap 0.50

proc u {um} { expr {round($um * 200)} }

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

proc centred {layer x y w h} {
    set w [u $w]
    set h [u $h]
    rect $layer [expr {$x - $w/2}] [expr {$y - $h/2}] [expr {$x + $w - $w/2}] [expr {$y + $h - $h/2}]
}

proc via1 {x y} {
    centred metal1 $x $y 0.26 0.32
    centred metal2 $x $y 0.32 0.26
    centred via1   $x $y 0.26 0.26
}

proc via2 {x y} {
    centred metal2 $x $y 0.38 0.28
    centred metal3 $x $y 0.34 0.34
    centred via2   $x $y 0.28 0.28
}

proc via3 {x y} {
    centred metal3 $x $y 0.38 0.32
    centred metal4 $x $y 0.40 0.40
    centred via3   $x $y 0.32 0.32
}

proc mirror {net} {
    if {[string match *_p $net]} { return [string range $net 0 end-2]_n }
    return [string map {inn inp inp inn outp outn outn outp cpp cnn cnn cpp cpn cnp cnp cpn} $net]
}

# ==============================================================================
# Device cells and their pins
# ==============================================================================
# Pins are read back from each generated cell's .mag file, so a change of size
# or device type moves every wire with it.

proc shapes {cell} {
    set layers [dict create]
    set file [open $cell.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list $x1 $y1 $x2 $y2]
        }
    }
    close $file
    return $layers
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        set x1 [expr {min($x1, [lindex $r 0])}]
        set y1 [expr {min($y1, [lindex $r 1])}]
        set x2 [expr {max($x2, [lindex $r 2])}]
        set y2 [expr {max($y2, [lindex $r 3])}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc centre {r} {
    list [expr {([lindex $r 0] + [lindex $r 2]) / 2}] [expr {([lindex $r 1] + [lindex $r 3]) / 2}]
}

proc make {device w l row} {
    set params [list w $w l $l]
    if {$row eq "p"} { lappend params nf 1 topc 0 botc 1 viagl 100 }
    if {$row eq "n"} { lappend params nf 1 topc 1 botc 0 viagl 100 }
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$params]
    writeall force $cell
    set layers [shapes $cell]

    set all {}
    dict for {layer rects} $layers {
        if {$layer ne "checkpaint"} { lappend all {*}$rects }
    }
    set info [dict create cell $cell bbox [bounds $all] kind [lindex [split $device _] 0]]

    # guard ring strips, for abutment
    foreach tap {psubdiffcont nsubdiffcont} {
        if {[dict exists $layers $tap]} {
            set strips [lsort -integer -index 0 [dict get $layers $tap]]
            dict set info left  [lindex [centre [lindex $strips 0]] 0]
            dict set info right [lindex [centre [lindex $strips end]] 0]
        }
    }

    switch [dict get $info kind] {
        pfet - nfet {
            set contacts [expr {$row eq "p" ? "pdiffc" : "ndiffc"}]
            set columns [lsort -integer -index 0 [dict get $layers $contacts]]
            dict set info pin s [centre [lindex $columns 0]]
            dict set info pin d [centre [lindex $columns end]]
            dict set info pin g [centre [lindex [dict get $layers polycont] 0]]
            dict set info pin b [list [dict get $info left] 0]
        }
        res {
            set heads [lsort -integer -index 1 [dict get $layers xpolycontact]]
            dict set info pin b [centre [lindex $heads 0]]
            dict set info pin t [centre [lindex $heads end]]
        }
        cap {
            # pins on the edge that faces the channel, the top plate nearer the axis
            set capm [bounds [concat [dict get $layers mimcap] [dict get $layers mimcapcontact]]]
            set plate [bounds [dict get $layers metal3]]
            set edge [expr {$row eq "c" ? 1 : 3}]
            set x [lindex [centre $capm] 0]
            set offset [expr {([lindex $capm 2] - [lindex $capm 0]) / 4}]
            dict set info pin t [list [expr {$x - $offset}] [lindex $capm $edge]]
            dict set info pin b [list [expr {$x + $offset}] [lindex $plate $edge]]

            # The offset capacitor's top plate is the first-stage gate. Its pin
            # sits at the corner next to the gate's link, which keeps g short.
            if {$row eq "c"} { dict set info pin t [list [expr {[lindex $capm 0] + [u 0.6]}] [lindex $capm $edge]] }
        }
    }
    return $info
}

# ==============================================================================
# Instances
# ==============================================================================
# Each instance has a side (-1 left, 0 axis, 1 right), a place counted from the
# axis and the half whose nets it carries.

load ringamp_draft
foreach {name device w l row slot} $devices {
    if {![info exists made($device,$w,$l,$row)]} {
        set made($device,$w,$l,$row) [make $device $w $l $row]
    }
    set cell($name) $made($device,$w,$l,$row)
    set rowof($name) $row
    set instances($name,p) {}
    set instances($name,n) {}

    if {$slot == 0} {
        set places [list $name 0 0 p]
    } else {
        set side [expr {$slot > 0 ? -1 : 1}]
        set k [expr {abs($slot)}]
        set places [list ${name}_p $side $k p ${name}_n [expr {-$side}] $k n]
    }
    foreach {instance side k half} $places {
        set at($instance) [list $name $side $k]
        lappend instances($name,$half) $instance
        set cellat($row,$k) $cell($name)
    }
}

# ==============================================================================
# Columns
# ==============================================================================
# Transistors and resistors abut so that neighbouring guard rings share a
# strip. Capacitors keep a gap.

foreach row {r n p c} {
    set edge 0
    set gap [expr {[u $capgap] / 2}]
    foreach key [lsort -dictionary [array names cellat $row,*]] {
        set k [lindex [split $key ,] 1]
        set info $cellat($key)
        lassign [dict get $info bbox] x1 y1 x2 y2
        if {$k == 0} {
            set column($row,0) 0
            set edge [dict get $info right]
        } elseif {[dict get $info kind] eq "cap"} {
            set column($row,$k) [expr {$edge + $gap - $x1}]
            set edge [expr {$column($row,$k) + $x2}]
            set gap [u $capgap]
        } else {
            set column($row,$k) [expr {$edge - [dict get $info left]}]
            set edge [expr {$column($row,$k) + [dict get $info right]}]
            set gap [u $capgap]
        }
    }
}

foreach instance [array names at] {
    lassign $at($instance) name side k
    set xof($instance) [expr {$side * $column($rowof($name),$k)}]
    set signof($instance) [expr {$side < 0 ? -1 : 1}]
}

# ==============================================================================
# Nets, pins and channels
# ==============================================================================
# Resistor heads rise beside the head so that the lower head's riser clears
# the upper head's vias.

proc channel {row term} {
    switch $row {
        p { return [expr {$term eq "g" ? "pgate" : "ptop"}] }
        n { return [expr {$term eq "g" ? "ngate" : "nbot"}] }
        r { return nbot }
        c { return ptop }
    }
}

proc pinx {instance term} {
    set name [lindex $::at($instance) 0]
    set sign $::signof($instance)
    set term [string trimleft $term @]
    if {$term eq ""} { return $::xof($instance) }
    set x [expr {$::xof($instance) + $sign * [lindex [dict get $::cell($name) pin $term] 0]}]
    if {[dict get $::cell($name) kind] eq "res"} {
        set x [expr {$x + $sign * [u [expr {$term eq "t" ? -0.37 : 0.37}]]}]
    }
    return $x
}

set order {}
foreach {net pins link} $nets {
    foreach half {p n} {
        set name [expr {$half eq "p" ? $net : [mirror $net]}]
        if {$name ni $order} { lappend order $name }
        if {![info exists pinsof($name)]} { set pinsof($name) {} }
        foreach pin $pins {
            lassign [split $pin .] device term
            foreach instance $instances($device,$half) {
                if {[list $instance $term] ni $pinsof($name)} { lappend pinsof($name) [list $instance $term] }
            }
        }
        if {$link ne "-"} {
            lassign [split $link .] device term
            foreach instance $instances($device,$half) { lappend pinsof($name) [list $instance @$term] }
        }
    }
}

foreach instance [array names at] {
    set row $rowof([lindex $at($instance) 0])
    if {$row eq "p"} { lappend pinsof(vdd) [list $instance b] }
    if {$row eq "n"} { lappend pinsof(vss) [list $instance b] }
}

# x of every pin and link in each channel a net reaches
foreach net $order {
    set reach($net) [dict create]
    set links {}
    foreach pin $pinsof($net) {
        lassign $pin instance term
        set x [pinx $instance $term]
        if {[string match @* $term]} { lappend links $x; continue }
        set row $rowof([lindex $at($instance) 0])
        dict lappend reach($net) [channel $row $term] $x
        if {$row in {r c}} { set rises([channel $row $term],$net) 1 }
    }
    if {[dict size $reach($net)] > 1} {
        if {$links eq {}} { error "$net reaches [dict keys $reach($net)] and has no link" }
        foreach ch [dict keys $reach($net)] { dict lappend reach($net) $ch {*}$links }
    }
    set linksof($net) $links
}

# Each link is one metal4 column over the channels it joins and the rows
# between them.
set channels {nbot ngate pgate ptop}
foreach net $order {
    set reached [lmap ch [dict keys $reach($net)] { lsearch $channels $ch }]
    set reachspan($net) [list [tcl::mathfunc::min {*}$reached] [tcl::mathfunc::max {*}$reached]]
}
foreach net $order {
    foreach other $order {
        if {$other eq $net} continue
        lassign $reachspan($net) lo hi
        lassign $reachspan($other) olo ohi
        if {$lo > $ohi || $olo > $hi} continue
        foreach a $linksof($net) {
            foreach b $linksof($other) {
                if {abs($a - $b) < [u 0.8]} { error "links of $net and $other collide at [expr {$a / 200.0}]" }
            }
        }
    }
}

# ==============================================================================
# Tracks
# ==============================================================================
# Nets whose spans do not overlap share a metal2 track, so the mirrored nets
# of the two halves mostly share one. Each channel's tracks fill in groups of
# net patterns, listed from the transistor row outwards, and each group starts
# a fresh track. A star stands for the nets not named, a plus for those of them
# with resistor or capacitor pins, which go farthest out so that their metal3
# risers end before they reach the via stacks of the links.
#
# The first-stage outputs (d1) take the tracks next to their own row, with a
# quiet net beside them, and the outputs lie several tracks away. About 1 fF
# from an output back to d1 closes a positive loop around the second and
# third stages, and the amplifier rings.

set stacks {
    nbot    {d1_? modeb {g_? bn_?} vcm * vss s?_? +}
    ngate   {* +}
    pgate   {* +}
    ptop    {d1_? vdd {g_? bp_?} s?_? modeb vcm * +}
}

proc group {net groups} {
    foreach group $groups {
        foreach pattern $group {
            if {$pattern ni {* +} && [string match $pattern $net]} { return $group }
        }
    }
    return ""
}

foreach ch $channels {
    set spans {}
    foreach net $order {
        if {![dict exists $reach($net) $ch]} continue
        set xs [dict get $reach($net) $ch]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - [u 0.25]}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + [u 0.25]}]
        set grow [expr {max(0, [u 1.0] - ($x2 - $x1)) / 2}]
        lappend spans [list $net [expr {$x1 - $grow}] [expr {$x2 + $grow}]]
    }
    set groups [dict get $stacks $ch]

    # from the far side inwards
    set ends {}
    foreach group [lreverse $groups] {
        set first [llength $ends]
        foreach span [lsort -integer -index 1 $spans] {
            lassign $span net x1 x2
            set own [group $net $groups]
            if {$group eq "*" || $group eq "+"} {
                if {$own ne "" || [info exists rises($ch,$net)] != ($group eq "+")} continue
            } elseif {$own ne $group} continue
            set track $first
            while {$track < [llength $ends] && [lindex $ends $track] + [u $trackgap] > $x1} { incr track }
            if {$track == [llength $ends]} { lappend ends $x2 } else { lset ends $track $x2 }
            set trackof($ch,$net) $track
            set spanof($ch,$net) [list $x1 $x2]
        }
    }
    set count($ch) [llength $ends]
}

# ==============================================================================
# Floor plan
# ==============================================================================
# Rows and channels stack from the bottom. The capacitor pins need a drop on
# metal4 beside their plates, on the r row's upper side and the c row's lower
# side.

proc height {row} {
    set tallest 0
    foreach key [array names ::cellat $row,*] {
        lassign [dict get $::cellat($key) bbox] x1 y1 x2 y2
        set tallest [expr {max($tallest, $y2 - $y1)}]
    }
    return $tallest
}

set y 0
foreach band {r nbot n ngate pgate p ptop c} {
    if {$band in $channels} {
        set base [expr {$y + [u $margin] + [u 0.15]}]
        set top [expr {$base + ($count($band) - 1) * [u $pitch]}]
        foreach net $order {
            if {![info exists trackof($band,$net)]} continue
            set offset [expr {$trackof($band,$net) * [u $pitch]}]
            set tracky($band,$net) [expr {$band eq "nbot" ? $base + $offset : $top - $offset}]
        }
        set y [expr {$y + 2 * [u $margin] + ($count($band) - 1) * [u $pitch] + [u 0.3]}]
        if {$band eq "ptop"} { set y [expr {$y + [u $viadrop]}] }
        continue
    }
    set tall [height $band]
    set rowtop($band) [expr {$y + $tall}]
    set rowy($band) [expr {$y + $tall / 2}]
    set y [expr {$y + $tall}]
    if {$band eq "r"} { set y [expr {$y + [u $viadrop]}] }
}

# ==============================================================================
# Placement
# ==============================================================================
# Capacitors sit against the channel they are wired to, the others on their
# row's centre line.

foreach instance [lsort [array names at]] {
    lassign $at($instance) name side k
    set info $cell($name)
    set row $rowof($name)
    lassign [dict get $info bbox] x1 y1 x2 y2
    set y $rowy($row)
    if {$row eq "c"} { set y [expr {$rowtop(c) - [height c] - $y1}] }
    if {$row eq "r" && [dict get $info kind] eq "cap"} { set y [expr {$rowtop(r) - $y2}] }
    set yof($instance) $y

    box values 0 0 0 0
    set placed [getcell [dict get $info cell] [expr {$side < 0 ? "h" : "0"}] child 0 0 parent $xof($instance) $y]
    select cell $placed
    identify $instance

    set box [list [expr {$xof($instance) - max(abs($x1), abs($x2))}] [expr {$y + $y1}] \
                  [expr {$xof($instance) + max(abs($x1), abs($x2))}] [expr {$y + $y2}]]
    if {[info exists extent($row)]} { set box [bounds [list $box $extent($row)]] }
    set extent($row) $box
}
select clear

# A short transistor between two tall ones leaves a notch in the well, so one
# well covers the whole p row.
rect nwell {*}$extent(p)

proc where {instance term} {
    set name [lindex $::at($instance) 0]
    lassign [dict get $::cell($name) pin $term] px py
    list [expr {$::xof($instance) + $::signof($instance) * $px}] [expr {$::yof($instance) + $py}]
}

# ==============================================================================
# Wiring
# ==============================================================================
# Transistor pins drop to their track on metal1, resistor and capacitor pins
# on metal3, and metal4 links join the tracks of one net over the device named
# in the connection list.

proc stub {x y ty} {
    rect metal1 [expr {$x - [u 0.13]}] $y [expr {$x + [u 0.13]}] $ty
    via1 $x $ty
}

proc riser {x y rx ty} {
    rect metal1 [expr {min($x, $rx) - [u 0.13]}] [expr {$y - [u 0.16]}] [expr {max($x, $rx) + [u 0.13]}] [expr {$y + [u 0.16]}]
    via1 $rx $y
    via2 $rx $y
    rect metal3 [expr {$rx - [u 0.17]}] $y [expr {$rx + [u 0.17]}] $ty
    via2 $rx $ty
}

foreach net $order {
    foreach pin $pinsof($net) {
        lassign $pin instance term
        if {[string match @* $term]} continue
        set name [lindex $at($instance) 0]
        set row $rowof($name)
        set ty $tracky([channel $row $term],$net)
        lassign [where $instance $term] px py
        switch [dict get $cell($name) kind] {
            pfet - nfet { stub $px $py $ty }
            res { riser $px $py [pinx $instance $term] $ty }
            cap {
                set dir [expr {$row eq "c" ? -1 : 1}]
                if {$term eq "b"} {
                    rect metal3 [expr {$px - [u 0.17]}] $ty [expr {$px + [u 0.17]}] [expr {$py - $dir * [u 0.3]}]
                } else {
                    set vy [expr {$py + $dir * [u $viadrop]}]
                    rect metal4 [expr {$px - [u 0.2]}] $vy [expr {$px + [u 0.2]}] [expr {$py - $dir * [u 0.5]}]
                    via3 $px $vy
                    rect metal3 [expr {$px - [u 0.17]}] $ty [expr {$px + [u 0.17]}] $vy
                }
                via2 $px $ty
            }
        }
    }

    # links across channels
    if {[dict size $reach($net)] > 1} {
        set ys {}
        foreach ch [dict keys $reach($net)] { lappend ys $tracky($ch,$net) }
        foreach lx $linksof($net) {
            rect metal4 [expr {$lx - [u 0.2]}] [tcl::mathfunc::min {*}$ys] [expr {$lx + [u 0.2]}] [tcl::mathfunc::max {*}$ys]
            # the pad brings the stacked vias up to the metal3 minimum area
            foreach ty $ys {
                via2 $lx $ty
                via3 $lx $ty
                centred metal3 $lx $ty 0.40 0.62
            }
        }
    }

    # tracks
    foreach ch [dict keys $reach($net)] {
        lassign $spanof($ch,$net) x1 x2
        set ty $tracky($ch,$net)
        rect metal2 $x1 [expr {$ty - [u 0.15]}] $x2 [expr {$ty + [u 0.15]}]
        if {![info exists label($net)]} { set label($net) [list $x1 $ty] }
    }
}

# ==============================================================================
# Ports
# ==============================================================================
# Guard rings that share a strip would overlap across subcells, which Magic's
# rules refuse, so the cell is flattened before its ports are labelled.

select top cell
flatten ringamp
load ringamp

foreach net $ports {
    lassign $label($net) lx ly
    box values $lx [expr {$ly - [u 0.15]}] [expr {$lx + [u 0.3]}] [expr {$ly + [u 0.15]}]
    label $net c metal2
    port make
}

save ringamp
gds write ringamp.gds
quit -noprompt
