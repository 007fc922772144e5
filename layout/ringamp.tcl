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
# Rows from the bottom: r (dead-zone resistors), n, p, c (capacitors). Slot 0
# sits on the axis, and every other slot holds a P-half device and its mirror
# image. Matched pairs are not split into fingers, because a finger of part of
# the width falls in another model bin and would no longer simulate as the
# schematic's device.

#   name   device             w       l       row  slot
set devices {
    mmp    pfet_01v8          0.84    0.15    p    0
    m1p    pfet_01v8          3.0     0.15    p    1
    maz    pfet_01v8_lvt      0.42    0.35    p    2
    m2p    pfet_01v8          3.36    0.15    p    3
    m3p    pfet_01v8          0.84    0.15    p    4
    mss    pfet_01v8_lvt      0.42    0.35    p    5
    msx    pfet_01v8_lvt      0.42    0.35    p    6
    mrs    pfet_01v8_lvt      0.42    0.35    p    7
    mrx    pfet_01v8_lvt      0.42    0.35    p    8
    mmn    nfet_01v8          0.42    0.15    n    0
    m1n    nfet_01v8          0.84    0.15    n    1
    m2n    nfet_01v8          1.68    0.15    n    2
    mmd    nfet_01v8_lvt      1.0     0.15    n    3
    men    nfet_01v8_lvt      1.0     0.15    n    4
    m3n    nfet_01v8          0.42    0.15    n    5
    rb     res_high_po_0p35   0.35    14      r    1
    ra     res_high_po_0p35   0.35    6       r    2
    rd     res_high_po_0p35   0.35    6       r    3
    coff   cap_mim_m3_1       22.2    22.2    c    1
    ccs    cap_mim_m3_1       3.39    3.39    c    2
    ccx    cap_mim_m3_1       3.39    3.39    c    3
}

# ==============================================================================
# Connections
# ==============================================================================
# Names are those of the P half. Nets ending in _p, and inn and outp, map to
# the N half. Pins are s, d and g of a transistor, whose bulk goes to vdd or
# vss, and t and b of a resistor or capacitor (t is the MIM top plate). The
# list order is the track order from the top of every channel. A link joins a
# net's channels over the named device.

#   net    pins                                  link
set nets {
    inn    {coff.b ccs.t ccx.t}                  -
    cs_p   {ccs.b mss.d mrs.d}                   -
    cx_p   {ccx.b msx.d mrx.d}                   -
    g_p    {coff.t maz.d m1p.g m1n.g}            m1p
    d1_p   {maz.s m1p.d m1n.d m2p.g m2n.g}       m2n
    bn_p   {m2n.d men.s m3n.g}                   m3n
    outp   {m3p.d m3n.d mss.s}                   msx
    outn   {msx.s}                               -
    modeb  {mmp.d mmn.d mmd.g}                   mmd
    mode   {mmp.g mmn.g}                         mmp
    azb    {maz.g mrs.g mrx.g}                   -
    enb    {mss.g msx.g}                         -
    en     {men.g}                               -
    vcm    {mrs.s mrx.s}                         -
    vdd    {mmp.s m1p.s m2p.s m3p.s}             -
    bp_p   {m2p.d m3p.g rb.t}                    m3p
    ra_p   {rb.b ra.t mmd.d}                     -
    rb_p   {ra.b mmd.s men.d}                    -
    vss    {mmn.s m1n.s m2n.s m3n.s rd.t rd.b}   -
    az     {}                                    -
}

set ports {inp inn outp outn vcm az azb en enb mode vdd vss}

# ==============================================================================
# Rules and spacing (um)
# ==============================================================================

set pitch    0.56
set margin   0.40
set capgap   1.50
set viadrop  1.70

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
    return [string map {inn inp inp inn outp outn outn outp} $net]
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
    set info [dict create cell $cell bbox [bounds $all]]

    # guard ring strips, for abutment
    foreach tap {psubdiffcont nsubdiffcont} {
        if {[dict exists $layers $tap]} {
            set strips [lsort -integer -index 0 [dict get $layers $tap]]
            dict set info left  [lindex [centre [lindex $strips 0]] 0]
            dict set info right [lindex [centre [lindex $strips end]] 0]
        }
    }

    switch $row {
        p - n {
            set contacts [expr {$row eq "p" ? "pdiffc" : "ndiffc"}]
            set columns [lsort -integer -index 0 [dict get $layers $contacts]]
            dict set info pin s [centre [lindex $columns 0]]
            dict set info pin d [centre [lindex $columns end]]
            dict set info pin g [centre [lindex [dict get $layers polycont] 0]]
            dict set info pin b [list [dict get $info left] 0]
        }
        r {
            set heads [lsort -integer -index 1 [dict get $layers xpolycontact]]
            dict set info pin b [centre [lindex $heads 0]]
            dict set info pin t [centre [lindex $heads end]]
        }
        c {
            set capm [bounds [concat [dict get $layers mimcap] [dict get $layers mimcapcontact]]]
            set plate [bounds [dict get $layers metal3]]
            set x [lindex [centre $capm] 0]
            set offset [expr {([lindex $capm 2] - [lindex $capm 0]) / 4}]
            dict set info pin t [list [expr {$x + $offset}] [lindex $capm 1]]
            dict set info pin b [list [expr {$x - $offset}] [lindex $plate 1]]
        }
    }
    return $info
}

load ringamp_draft
foreach {name device w l row slot} $devices {
    if {![info exists made($device,$w,$l,$row)]} {
        set made($device,$w,$l,$row) [make $device $w $l $row]
    }
    set cell($name) $made($device,$w,$l,$row)
    set rowof($name) $row
    set slotof($name) $slot
}

# ==============================================================================
# Nets, pins and channels
# ==============================================================================

proc channel {row term} {
    switch $row {
        p { return [expr {$term eq "g" ? "pgate" : "ptop"}] }
        n { return [expr {$term eq "g" ? "ngate" : "nbot"}] }
        r { return nbot }
        c { return ptop }
    }
}

set order {}
foreach {net pins link} $nets {
    foreach side {p n} {
        set name [expr {$side eq "p" ? $net : [mirror $net]}]
        if {$name ni $order} { lappend order $name }
        if {![info exists pinsof($name)]} { set pinsof($name) {} }
        foreach pin [concat $pins [list $link.link]] {
            lassign [split $pin .] device term
            if {$device eq "-"} continue
            if {$slotof($device) == 0} {
                if {$side eq "n"} continue
                set instance $device
            } else {
                set instance ${device}_$side
            }
            if {[list $instance $term] ni $pinsof($name)} { lappend pinsof($name) [list $instance $term] }
        }
    }
}

foreach {name device w l row slot} $devices {
    if {$row in {p n}} {
        set supply [expr {$row eq "p" ? "vdd" : "vss"}]
        foreach instance [expr {$slot == 0 ? $name : [list ${name}_p ${name}_n]}] {
            lappend pinsof($supply) [list $instance b]
        }
    }
}

set channels {nbot ngate pgate ptop}
foreach ch $channels { set tracks($ch) {} }
foreach net $order {
    set used {}
    foreach pin $pinsof($net) {
        lassign $pin instance term
        if {$term eq "link"} continue
        set device [regsub {_[pn]$} $instance ""]
        lappend used [channel $rowof($device) $term]
    }
    if {$used eq {}} { set used pgate }
    foreach ch $channels {
        if {$ch in $used} { lappend tracks($ch) $net }
    }
}

# ==============================================================================
# Floor plan
# ==============================================================================
# Rows and channels stack from the bottom. Transistors and resistors abut so
# that neighbouring guard rings share a strip.

proc height {name} {
    lassign [dict get $::cell($name) bbox] x1 y1 x2 y2
    expr {$y2 - $y1}
}

set y 0
foreach band {r nbot n ngate pgate p ptop c} {
    if {$band in $channels} {
        set count [llength $tracks($band)]
        set top [expr {$y + [u $margin] + ($count - 1) * [u $pitch] + [u 0.15]}]
        foreach net $tracks($band) {
            set tracky($band,$net) $top
            set top [expr {$top - [u $pitch]}]
        }
        set y [expr {$y + 2 * [u $margin] + ($count - 1) * [u $pitch] + [u 0.3]}]
        if {$band eq "ptop"} { set y [expr {$y + [u $viadrop]}] }
        continue
    }
    set tallest 0
    foreach {name device w l row slot} $devices {
        if {$row eq $band} { set tallest [expr {max($tallest, [height $name])}] }
    }
    if {$band eq "c"} {
        set rowy(c) $y
    } else {
        set rowy($band) [expr {$y + $tallest / 2}]
    }
    set y [expr {$y + $tallest}]
}

foreach band {r n p c} {
    set edge [expr {$band eq "c" ? [u $capgap] / 2 : 0}]
    foreach {name device w l row slot} [lsort -integer -stride 6 -index 5 $devices] {
        if {$row ne $band} continue
        set info $cell($name)
        if {$slot == 0} {
            set x($name) 0
            set edge [dict get $info right]
        } elseif {$band eq "c"} {
            lassign [dict get $info bbox] x1 y1 x2 y2
            set x($name) [expr {$edge - $x1}]
            set edge [expr {$x($name) + $x2 + [u $capgap]}]
        } else {
            set x($name) [expr {$edge - [dict get $info left]}]
            set edge [expr {$x($name) + [dict get $info right]}]
        }
    }
}

# ==============================================================================
# Placement
# ==============================================================================

proc place {instance name side} {
    set info $::cell($name)
    set y $::rowy($::rowof($name))
    if {$::rowof($name) eq "c"} {
        set y [expr {$y - [lindex [dict get $info bbox] 1]}]
    }
    set x [expr {$side eq "p" ? -$::x($name) : $::x($name)}]
    set orient [expr {$side eq "p" ? "h" : "0"}]
    box values 0 0 0 0
    set made [getcell [dict get $info cell] $orient child 0 0 parent $x $y]
    select cell $made
    identify $instance
    set ::at($instance) [list $name $x $y [expr {$side eq "p" ? -1 : 1}]]

    lassign [dict get $info bbox] x1 y1 x2 y2
    set row $::rowof($name)
    set box [list [expr {$x - max(abs($x1), abs($x2))}] [expr {$y + $y1}] [expr {$x + max(abs($x1), abs($x2))}] [expr {$y + $y2}]]
    if {[info exists ::extent($row)]} { set box [bounds [list $box $::extent($row)]] }
    set ::extent($row) $box
}

foreach {name device w l row slot} $devices {
    if {$slot == 0} {
        place $name $name n
    } else {
        place ${name}_p $name p
        place ${name}_n $name n
    }
}
select clear

# A short transistor between two tall ones leaves a notch in the well, so one
# well covers the whole p row.
rect nwell {*}$extent(p)

proc where {instance term} {
    lassign $::at($instance) name x y sign
    if {$term eq "link"} { return [list $x $y] }
    lassign [dict get $::cell($name) pin $term] px py
    list [expr {$x + $sign * $px}] [expr {$y + $py}]
}

# ==============================================================================
# Wiring
# ==============================================================================
# Each net has a metal2 track in every channel it reaches. Transistor pins drop
# to it on metal1, resistor and capacitor pins on metal3, and metal3 links join
# the tracks of one net over the device named in the connection list.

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
    set reach [dict create]
    set links {}
    foreach pin $pinsof($net) {
        lassign $pin instance term
        lassign [where $instance $term] px py
        if {$term eq "link"} { lappend links $px; continue }
        set name [lindex $at($instance) 0]
        set sign [lindex $at($instance) 3]
        set row $rowof($name)
        set ch [channel $row $term]
        set ty $tracky($ch,$net)
        switch $row {
            p - n { stub $px $py $ty }
            r {
                set rx [expr {$px + $sign * [u [expr {$term eq "t" ? -0.37 : 0.37}]]}]
                riser $px $py $rx $ty
                set px $rx
            }
            c {
                if {$term eq "b"} {
                    rect metal3 [expr {$px - [u 0.17]}] $ty [expr {$px + [u 0.17]}] [expr {$py + [u 0.3]}]
                } else {
                    set vy [expr {$py - [u $viadrop]}]
                    rect metal4 [expr {$px - [u 0.2]}] $vy [expr {$px + [u 0.2]}] [expr {$py + [u 0.5]}]
                    via3 $px $vy
                    rect metal3 [expr {$px - [u 0.17]}] $ty [expr {$px + [u 0.17]}] $vy
                }
                via2 $px $ty
            }
        }
        dict lappend reach $ch $px
    }

    # links across channels
    set used [dict keys $reach]
    foreach ch $channels {
        if {[info exists tracky($ch,$net)] && $ch ni $used} { dict set reach $ch {} }
    }
    if {[dict size $reach] > 1} {
        if {$links eq {}} { error "$net reaches [dict keys $reach] and has no link" }
        set ys {}
        dict for {ch xs} $reach { lappend ys $tracky($ch,$net) }
        foreach lx $links {
            rect metal3 [expr {$lx - [u 0.17]}] [tcl::mathfunc::min {*}$ys] [expr {$lx + [u 0.17]}] [tcl::mathfunc::max {*}$ys]
            foreach ty $ys { via2 $lx $ty }
            foreach ch [dict keys $reach] { dict lappend reach $ch $lx }
        }
    }

    # tracks
    dict for {ch xs} $reach {
        if {$xs eq {}} { set xs [list [lindex $extent(p) 0]] }
        set ty $tracky($ch,$net)
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - [u 0.25]}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + [u 0.25], $x1 + [u 1.0])}]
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
