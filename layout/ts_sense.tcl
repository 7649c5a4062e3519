# ==============================================================================
# ts_sense.tcl  -  layout of the reference and sensing core
# ==============================================================================

# Coordinates are in um, relative to the cell's centre. Every array is drawn by
# the kit's generator in its own cell, saved, and read back, so that gates,
# contact columns and diffusion ends come from the drawn cell. Nets leave an
# array on metal3 and run on metal4 trunks and tracks.

set out [lindex $argv end]
if {![string match *.gds $out]} {set out build/gds/ts_sense.gds}
set base [file rootname $out]
set cells [file normalize [file join [file dirname $out] cells]]
file mkdir $cells
drc off

proc u {value} {return [expr {round($value * 200.0)}]}

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc cut {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    erase $layer
}

proc pad {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}
proc hwire {layer y x1 x2 {width 0.3}} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

# port label over a whole wire cross-section
proc pin {net layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    label $net c $layer
    port make
}

# via stack from metal $from up to metal $to (0 is li)
proc stack {x y from to} {
    set sizes {
        0 {li   0.23 mcon 0.17 m1 0.29}
        1 {m1   0.32 via1 0.26 m2 0.32}
        2 {m2   0.37 via2 0.28 m3 0.34}
        3 {m3   0.38 via3 0.32 m4 0.38}
    }
    for {set level $from} {$level < $to} {incr level} {
        lassign [dict get $sizes $level] lower below via size upper above
        pad $lower $x $y $below $below
        pad $upper $x $y $above $above
        pad $via $x $y $size $size
    }
}

proc place {cell x y {orient 0}} {
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $cell $orient child 0 0 parent [u $x] [u $y]
}

# ------------------------------------------------------------------------------
# Generated arrays
# ------------------------------------------------------------------------------

# rectangles of a saved cell, by layer, in um
proc shapes {name} {
    set scale 0.01
    set layer ""
    set result [dict create]
    set file [open $::cells/$name.mag]
    foreach line [split [read $file] \n] {
        switch -glob -- $line {
            "magscale *" {set scale [expr {0.01 * [lindex $line 1] / [lindex $line 2]}]}
            "<< * >>"    {set layer [lindex $line 1]}
            "rect *"     {dict lappend result $layer [lmap v [lrange $line 1 4] {expr {$v * $scale}}]}
            "string FIXED_BBOX *" {dict set result bbox [lmap v [lrange $line 2 5] {expr {$v * $scale}}]}
        }
    }
    close $file
    return $result
}

# x intervals of a list of rectangles, merged where they touch
proc spans {rects} {
    set merged {}
    foreach r [lsort -real -index 0 $rects] {
        lassign $r x1 - x2
        if {[llength $merged] && $x1 <= [lindex $merged end 1] + 1e-6} {
            lset merged end 1 [expr {max($x2, [lindex $merged end 1])}]
        } else {
            lappend merged [list $x1 $x2]
        }
    }
    return $merged
}

# Draw an array with the generator, save it and read back its gates, contact
# columns, diffusion islands, gate contact row and guard ring.
proc generate {name kind w l nf {overlap 1}} {
    load $name
    box values 0 0 0 0
    set device [expr {$kind eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    set parameters [sky130::${device}_defaults]
    foreach {key value} [list w $w l $l nf $nf botc 0 topc 1 doverlap $overlap guard 1] {
        dict set parameters $key $value
    }
    sky130::${device}_draw $parameters
    cellname filepath $name $::cells
    save

    set shapes [shapes $name]
    set type [expr {$kind eq "n" ? "nmos" : "pmos"}]
    set diffusion [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set gates [spans [dict get $shapes $type]]
    set columns [lmap span [spans [dict get $shapes ${diffusion}c]] {
        expr {([lindex $span 0] + [lindex $span 1]) / 2.0}
    }]
    set islands [spans [concat [dict get $shapes $diffusion] [dict get $shapes ${diffusion}c] \
        [dict get $shapes $type]]]
    set ys [concat {*}[lmap r [dict get $shapes $type] {lrange $r 1 1}] \
        {*}[lmap r [dict get $shapes $type] {lrange $r 3 3}]]
    set contact [lindex [dict get $shapes polycont] 0]
    lassign [dict get $shapes bbox] rx1 ry1 rx2 ry2

    set fingers {}
    set sa {}
    set sb {}
    foreach gate $gates {
        lassign $gate x1 x2
        lappend fingers [expr {($x1 + $x2) / 2.0}]
        foreach island $islands {
            lassign $island i1 i2
            if {$i1 <= $x1 && $x2 <= $i2} {
                lappend sa [expr {$x1 - $i1}]
                lappend sb [expr {$i2 - $x2}]
            }
        }
    }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    return [dict create name $name kind $kind w $w l $l gates_x $gates fingers $fingers \
        columns_x $columns sa $sa sb $sb y1 $y1 y2 $y2 yc [expr {($y1 + $y2) / 2.0}] \
        yg [expr {([lindex $contact 1] + [lindex $contact 3]) / 2.0}] \
        xr [expr {($rx2 - $rx1) / 2.0}] yr [expr {($ry2 - $ry1) / 2.0}]]
}

# Wire an array inside its own cell from the net of each gate and of each
# contact column. Columns and gates on the body net go to the guard ring on
# li. A run of gates on one net gets a metal1 bar, which also covers a column
# of that net at the end of its diffusion. A column between two gates of its
# own net rises to their bar; the other columns of a net are joined by a
# metal2 strap, one height a net. Returns where each net can be reached.
proc wire {array body gates columns} {
    dict with array {}
    load $name
    set count [llength $fingers]
    set reach [dict create]
    set level 0

    # the finger on each side of a column, -1 at the end of its diffusion
    set sides {}
    foreach xc $columns_x {
        set left -1
        set right -1
        for {set j 0} {$j < $count} {incr j} {
            lassign [lindex $gates_x $j] x1 x2
            if {$x2 < $xc && $xc - $x2 < 0.3} {set left $j}
            if {$x1 > $xc && $x1 - $xc < 0.3} {set right $j}
        }
        lappend sides [list $left $right]
    }

    foreach net $columns xc $columns_x {
        if {$net eq $body} {vwire li $xc $yc [expr {-$yr}] 0.17}
    }
    foreach net $gates x $fingers {
        if {$net eq $body} {vwire li $x $yg $yr 0.17}
    }

    foreach net [lsort -unique [concat $gates $columns]] {
        if {$net eq $body} {continue}

        # a bar over each run of gates on the net
        for {set j 0} {$j < $count} {incr j} {
            if {[lindex $gates $j] ne $net} {continue}
            set first $j
            while {$j + 1 < $count && [lindex $gates $j+1] eq $net} {incr j}
            set x1 [expr {[lindex $gates_x $first 0] + 0.02}]
            set x2 [expr {[lindex $gates_x $j 1] - 0.02}]
            foreach column $columns xc $columns_x side $sides {
                if {$column ne $net} {continue}
                if {$side eq [list -1 $first]} {set x1 [expr {$xc - 0.115}]}
                if {$side eq [list $j -1]} {set x2 [expr {$xc + 0.115}]}
            }
            hwire m1 $yg $x1 $x2 0.23
            dict lappend reach $net bar
        }

        # columns under their own bar rise to it, the rest share a strap
        set own {}
        set loose {}
        foreach column $columns xc $columns_x side $sides {
            if {$column ne $net} {continue}
            set around [lmap j $side {expr {$j < 0 ? $net : [lindex $gates $j]}}]
            if {$around eq [list $net $net] && $side ne {-1 -1}} {
                vwire m1 $xc $yc $yg 0.23
                lappend own $xc
            } else {
                lappend loose $xc
            }
        }
        if {[llength $loose] && [llength $own] + [llength $loose] > 1} {
            set y [expr {$yc + $w / 4.0 * [lindex {0 -1 1} $level]}]
            incr level
            set xs [lsort -real [concat $own $loose]]
            foreach x $xs {stack $x $y 1 2}
            hwire m2 $y [lindex $xs 0] [lindex $xs end] 0.3
            dict lappend reach $net [list strap $y]
        } elseif {[llength $loose]} {
            dict lappend reach $net [list column [lindex $loose 0]]
        }
    }
    dict set reach $body ring
    return $reach
}

proc repeat {count args} {
    set list {}
    for {set i 0} {$i < $count} {incr i} {lappend list {*}$args}
    return $list
}

# An array with the net of every gate and contact column and the schematic
# device of every finger (dummy for a dummy).
proc array {name kind w l body gates columns devices {overlap 1}} {
    set geometry [generate $name $kind $w $l [llength $gates] $overlap]
    dict set geometry reach [wire $geometry $body $gates $columns]
    dict set geometry owners $devices
    set ::arrays($name) $geometry
}

# A core array: dummies on the source each side (or on the drain, where the
# strip ends on one), then real fingers with sources and drains alternating.
proc core {name l dummies real gate source drain device} {
    lassign $dummies left right
    set far [expr {$real % 2 ? $drain : $source}]
    set columns [repeat $left $source]
    for {set i 0} {$i <= $real} {incr i} {lappend columns [expr {$i % 2 ? $drain : $source}]}
    array $name n 4 $l $source \
        [concat [repeat $left $source] [repeat $real $gate] [repeat $right $far]] \
        [concat $columns [repeat $right $far]] \
        [concat [repeat $left dummy] [repeat $real $device] [repeat $right dummy]]
}

# Where an array's net is reached: the gate bar above a finger, its strap
# above a column, its lone column, or the bottom of the ring below a finger,
# the first of these unless one is asked for. Returns x, y and the metal level
# of the point, in the array's own cell, and the bar's height. On a narrow
# device the point is lifted above its bar, clear of the contact columns.
proc terminal {name net index {kind ""}} {
    set array $::arrays($name)
    set ways [dict get $array reach $net]
    set way [lindex $ways 0]
    foreach one $ways {if {[lindex $one 0] eq $kind} {set way $one}}
    set finger [lindex [dict get $array fingers] $index]
    switch [lindex $way 0] {
        bar {
            set yg [dict get $array yg]
            set lift [expr {[dict get $array w] < 1 ? 0.4 : 0.045}]
            return [list $finger [expr {$yg + $lift}] 1 $yg]
        }
        strap  {return [list [lindex [dict get $array columns_x] $index] [lindex $way 1] 2 ""]}
        column {return [list [lindex $way 1] [dict get $array yc] 1 ""]}
        ring   {return [list $finger [expr {-[dict get $array yr]}] 0 ""]}
    }
}

# Arrays as placed in the top cell (name x y orientation) for the report,
# and each array's place in its parent cell.
set placed {}
set at [dict create]
proc at {name} {return [dict get $::at $name]}
proc put {name x y} {
    place $name $x $y
    dict set ::at $name [list $x $y]
}
proc transform {x y orient dx dy} {
    switch $orient {
        0   {return [list [expr {$x + $dx}] [expr {$y + $dy}]]}
        180 {return [list [expr {$x - $dx}] [expr {$y - $dy}]]}
    }
}

# A metal3 riser from a point on metal $level to metal4 at height y.
proc riser {net x y1 level y} {
    stack $x $y1 $level 3
    set middle [expr {($y1 + $y) / 2.0}]
    set half [expr {max(abs($y1 - $y) / 2.0, 0.4)}]
    vwire m3 $x [expr {$middle - $half}] [expr {$middle + $half}] 0.34
    stack $x $y 3 4
    dict lappend ::reach $net $x
}

# Lift a net of a placed array to metal4 at height y, from the point above
# finger or column $index, moved along the bar or strap by dx.
proc drop {name net index y {dx 0} {kind ""}} {
    lassign [at $name] x0 y0
    lassign [terminal $name $net $index $kind] ax ay level bar
    set x [expr {$x0 + $ax + $dx}]
    if {$bar ne ""} {vwire m1 $x [expr {$y0 + $bar}] [expr {$y0 + $ay}] 0.32}
    riser $net $x [expr {$y0 + $ay}] $level $y
}

# metal4 track of a net over every x that reached it
proc track {net y} {
    set xs [lsort -real [dict get $::reach $net]]
    set x1 [expr {[lindex $xs 0] - 0.19}]
    set x2 [expr {[lindex $xs end] + 0.19}]
    hwire m4 $y $x1 $x2 0.3
    dict unset ::reach $net
    return [list $x1 $x2]
}

# ------------------------------------------------------------------------------
# Core arrays
# ------------------------------------------------------------------------------

# A1 at the cell's centre; one half of each split device in a row
core core_a1 2.36 {3 3} 10 g1 vss  n1   xcore.MA1
core core_b1 2    {2 2} 18 g1 n1   g1   xcore.MB1
core core_a2 2.36 {4 4} 2  g2 n1   n2   xcore.MA2
core core_b2 2    {2 2} 12 g2 n2   g2   xcore.MB2
core core_a3 2.36 {5 4} 1  g3 n2   ptat xcore.MA3
core core_b3 2    {2 2} 12 g3 ptat g3   xcore.MB3

# ------------------------------------------------------------------------------
# Core row
# ------------------------------------------------------------------------------

# The upper row is drawn once as a cell; the lower row is the same cell turned
# 180 degrees about the centre. Pockets n1, n2 and ptat share one deep n-well
# with n-well stripes between them and a ring round it. Arrays in one pocket
# abut, sharing a side of their guard rings.
set margin 0.3
set stripe 0.84
set ring   1.45
set plan {n1 {core_b1 core_a2} n2 {core_b2 core_a3} ptat {core_b3}}
set row_half [expr {$ring + 2 * $stripe / 2.0}]
foreach {pocket names} $plan {
    set row_half [expr {$row_half + $margin}]
    foreach name $names {set row_half [expr {$row_half + [dict get $arrays($name) xr]}]}
}
set pocket_half [expr {[dict get $arrays(core_b1) yr] + $margin}]
set row_top [expr {$pocket_half + $ring}]

load core_row
box values 0 0 0 0
set reach [dict create]
set pocket_list {}
set x [expr {-$row_half + $ring}]
foreach {pocket names} $plan {
    set start $x
    set x [expr {$x + $margin}]
    foreach name $names {
        set x [expr {$x + [dict get $arrays($name) xr]}]
        put $name $x 0
        set x [expr {$x + [dict get $arrays($name) xr]}]
    }
    set x [expr {$x + $margin}]
    lappend pocket_list [list $pocket $start $x]
    set x [expr {$x + $stripe}]
}

# n-well round and between the pockets, deep n-well under them
rect nwell [expr {-$row_half}] [expr {-$row_top}] $row_half $row_top
rect dnwell [expr {-$row_half + 0.4}] [expr {-$row_top + 0.4}] [expr {$row_half - 0.4}] [expr {$row_top - 0.4}]
foreach item $pocket_list {
    lassign $item pocket x1 x2
    cut nwell $x1 [expr {-$pocket_half}] $x2 $pocket_half
}

# deep n-well tap along the inner side of the ring, at wb
set tap_y [expr {-$pocket_half - $ring / 2.0 - 0.2}]
set tap_x [expr {$row_half - 0.6}]
rect nsd  [expr {-$tap_x}]       [expr {$tap_y - 0.3}]   $tap_x                [expr {$tap_y + 0.3}]
rect nsc  [expr {-$tap_x + 0.2}] [expr {$tap_y - 0.085}] [expr {$tap_x - 0.2}] [expr {$tap_y + 0.085}]
rect li   [expr {-$tap_x + 0.1}] [expr {$tap_y - 0.17}]  [expr {$tap_x - 0.1}] [expr {$tap_y + 0.17}]
rect mcon [expr {-$tap_x + 0.2}] [expr {$tap_y - 0.085}] [expr {$tap_x - 0.2}] [expr {$tap_y + 0.085}]
rect m1   [expr {-$tap_x + 0.1}] [expr {$tap_y - 0.2}]   [expr {$tap_x - 0.1}] [expr {$tap_y + 0.2}]

# metal4 trunks over the row; each reaches the middle, where the verticals
# between the rows drop
set trunks {g1 1.75 n1 1.05 g2 0.35 n2 -0.35 g3 -1.05 ptat -1.75}
set verticals {g1 -1.75 n1 -1.05 g2 -0.35 n2 0.35 g3 1.05 ptat 1.75}
foreach {name net index} {
        core_b1 g1 5   core_b1 n1 12
        core_a2 g2 4   core_a2 n2 5
        core_b2 g2 10  core_b2 n2 12
        core_a3 g3 5   core_a3 ptat 8
        core_b3 g3 6   core_b3 ptat 3} {
    drop $name $net $index [dict get $trunks $net]
}
dict for {net y} $trunks {
    set xs [lsort -real [concat [dict get $reach $net] -2.0 2.0]]
    hwire m4 $y [expr {[lindex $xs 0] - 0.19}] [expr {[lindex $xs end] + 0.19}] 0.3
}

# ------------------------------------------------------------------------------
# Reference arrays
# ------------------------------------------------------------------------------

# Two PMOS units share a source in each strip; a dummy ends the strip on each
# drain with its gate on that drain, so that it drops out of LVS. The six
# units then see the same diffusion on every side.
array bias_pu1 p 2 4 vdd {g1 vbp vbp x}   {g1 g1 vdd x x}     {dummy xcore.MF1 xbias.MP2 dummy}
array bias_pu2 p 2 4 vdd {g2 vbp vbp vbp} {g2 g2 vdd vbp vbp} {dummy xcore.MF2 xbias.MP1 dummy}
array bias_pu3 p 2 4 vdd {g3 vbp vbp s}   {g3 g3 vdd s s}     {dummy xcore.MF3 xbias.MP3 dummy}

# M3 and M4 share no source or drain, nor do M1 and the M2 units, so each
# is a strip of its own with dummies on its ends; M1 sits between the two
# M2 strips
array bias_m3  n 4 4 vss {x x y}     {x x y y}     {dummy xbias.M3 dummy}
array bias_m4  n 4 4 vss {vbp x g}   {vbp vbp g g} {dummy xbias.M4 dummy}
array bias_m2a n 4 1 vss [repeat 6 g] {g g g r g g g} {dummy dummy xbias.M2A xbias.M2B dummy dummy}
array bias_m1  n 4 1 vss {y y g vss vss vss} {y y y vss vss vss vss} {dummy dummy xbias.M1 dummy dummy dummy}
array bias_m2c n 4 1 vss [repeat 6 g] {g g g r g g g} {dummy dummy xbias.M2C xbias.M2D dummy dummy}

# power-down switches, the kick and the deep n-well bias, single devices
array bias_mw  p 0.42 1   vdd {wb}  {vdd wb}  xcore.MW  0
array bias_mws p 0.42 1   vdd {en}  {vdd wb}  xcore.MWS 0
array bias_mpu p 0.42 1   vdd {en}  {vdd vbp} xbias.MPU 0
array bias_mep p 0.42 0.5 vdd {en}  {vdd enb} xbias.MEP 0
array bias_mks p 0.42 0.5 vdd {enb} {vdd k}   xbias.MKS 0
array bias_mk  p 0.42 1   vdd {s}   {k x}     xbias.MK  0
array bias_men n 0.42 0.5 vss {en}  {vss enb} xbias.MEN 0
array bias_md  n 0.42 1   vss {enb enb enb} {vss g vss x vss s} {xbias.MGD xbias.MXD xbias.MSD} 0

# R1 as one serpentine with a dummy stripe each side. Each bend adds about
# 0.08 um to the extracted length. The segment is kept to whole 10 nm, since
# the generator centres it and an odd 5 nm half extracted 0.4 % long.
proc resistor {name segments length} {
    load $name
    box values 0 0 0 0
    set parameters [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    foreach {key value} [list w 0.35 l $length nx $segments snake [expr {$segments > 1}] guard 0] {
        dict set parameters $key $value
    }
    sky130::sky130_fd_pr__res_high_po_0p35_draw $parameters
    cellname filepath $name $::cells
    save
    return [lmap r [dict get [shapes $name] xpolycontact] {
        list [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}]
    }]
}

# MIM capacitors: the top plate is metal4 over the middle, the bottom plate
# metal3 with a metal4 pad at one side
proc capacitor {name size} {
    load $name
    box values 0 0 0 0
    set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    foreach {key value} [list w $size l $size] {dict set parameters $key $value}
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
    cellname filepath $name $::cells
    save
    set shapes [shapes $name]
    lassign [lindex [dict get $shapes mimcapcontact] 0] x1 y1 x2 y2
    lassign [lindex [dict get $shapes via3] 0] v1 - v2
    return [dict create top [expr {($x1 + $x2) / 2.0}] pad [expr {($v1 + $v2) / 2.0}]]
}

set pitch 0.83
set r_length 1683.0
set r_left  [expr {-$row_half + 0.6}]
set r_right [expr {-[dict get $arrays(core_a1) xr] - 0.6}]
set segments [expr {int(floor(($r_right - $r_left - 0.35) / $pitch)) - 1}]
set segments [expr {$segments - $segments % 2}]
set segment [expr {round(($r_length - 0.08 * ($segments - 1)) / $segments * 100) / 100.0}]
set r_ends [resistor bias_r $segments $segment]
set r_dummy_ends [resistor bias_rdummy 1 [expr {$segment - 4.16}]]
set cx [capacitor bias_cx 7]
set cs [capacitor bias_cs 10]

# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------

# The band between the rows holds A1 at the centre, R1 with the capacitors
# on the left, and the reference arrays on the right. Nets rise on metal3
# to metal4 tracks across the band.
load ts_sense
box values 0 0 0 0
set reach [dict create]
set band_half [expr {ceil(($segment / 2.0 + 0.56) * 200) / 200.0}]
set row_y [expr {$band_half + $row_top}]
place core_row 0 $row_y
place core_row 0 [expr {-$row_y}] 180
foreach {pocket names} $plan {
    foreach name $names {
        lassign [at $name] x
        lappend placed [list $name $x $row_y 0] [list $name [expr {-$x}] [expr {-$row_y}] 180]
    }
}

# A1 with its gate centres on the cell's centre
set a1_y [expr {-[dict get $arrays(core_a1) yc]}]
put core_a1 0 $a1_y
lappend placed [list core_a1 0 $a1_y 0]

# metal3 verticals join the two rows' trunks through the band
dict for {net x} $verticals {
    set y [expr {$row_y + [dict get $trunks $net]}]
    stack $x $y 3 4
    stack $x [expr {-$y}] 3 4
    vwire m3 $x [expr {-$y}] $y 0.3
}
lassign [terminal core_a1 g1 0] - y
stack [dict get $verticals g1] [expr {$a1_y + $y}] 1 3
lassign [terminal core_a1 n1 0] - y
stack [dict get $verticals n1] [expr {$a1_y + $y}] 2 3

# Reference arrays. The PMOS units are stacked beside A1 and the switches
# lie in a row, each n-well 4.5 um clear of the deep n-wells; the NMOS
# strips sit between them in two tiers, MD and MEN at the far end.
proc width {name} {return [expr {2 * [dict get $::arrays($name) xr]}]}
proc height {name} {return [expr {2 * [dict get $::arrays($name) yr]}]}
set layout {}
set x [expr {[dict get $arrays(core_a1) xr] + [dict get $arrays(bias_pu1) xr] + 0.65}]
foreach name {bias_pu1 bias_pu2 bias_pu3} y {1 0 -1} {
    lappend layout $name $x [expr {$y * [height $name]}]
}
set nmos_x [expr {$x + [dict get $arrays(bias_pu1) xr] + 0.8}]
foreach tier {{bias_m3 bias_m4} {bias_m2a bias_m1 bias_m2c}} y [list [expr {[height bias_m3] + 0.5}] 0] {
    set x $nmos_x
    foreach name $tier {
        lappend layout $name [expr {$x + [width $name] / 2.0}] $y
        set x [expr {$x + [width $name]}]
    }
}
set x [expr {$nmos_x + [width bias_m3] + [width bias_m4] + 1.0}]
foreach name {bias_mw bias_mws bias_mpu bias_mep bias_mks bias_mk} {
    lappend layout $name [expr {$x + [width $name] / 2.0}] 0
    set x [expr {$x + [width $name]}]
}
set x [expr {$x + 0.7}]
foreach name {bias_md bias_men} {
    lappend layout $name [expr {$x + [width $name] / 2.0}] 0
    set x [expr {$x + [width $name] + 0.6}]
}
foreach {name x y} $layout {
    put $name $x $y
    lappend placed [list $name $x $y 0]
}

# R1 and its dummy stripes
set r_x [expr {$r_right - ($segments + 1) / 2.0 * $pitch - 0.175}]
place bias_r $r_x 0
set r_dummies {}
foreach side {-1 1} {
    set x [expr {$r_x + $side * ($segments + 1) / 2.0 * $pitch}]
    place bias_rdummy $x 0
    lappend r_dummies $x
}

# capacitors at the left end, stacked, their bottom plates' pads outward
set cap_x [expr {[lindex $r_dummies 0] + 7.33}]
set cs_y [expr {-$band_half + 5.5}]
set cx_y [expr {$cs_y + 10.1}]
place bias_cs $cap_x $cs_y h
place bias_cx $cap_x $cx_y h

# ------------------------------------------------------------------------------
# Band wiring
# ------------------------------------------------------------------------------

# guard rings of the NMOS tiers, and of MD and MEN, joined on li
lassign [at bias_m3] - y
foreach x [list [expr {$nmos_x + 3.0}] [expr {$nmos_x + 18.0}]] {
    rect li [expr {$x - 0.3}] [dict get $arrays(bias_m1) yr] [expr {$x + 0.3}] \
        [expr {$y - [dict get $arrays(bias_m3) yr]}]
}
set x [expr {[lindex [at bias_md] 0] + [dict get $arrays(bias_md) xr]}]
rect li $x -0.3 [expr {$x + 0.6}] 0.3

# metal4 tracks: five under the top of the band, x and s on the capacitors,
# g between the NMOS tiers, and three over R1's contacts at the bottom
set tracks [dict create x $cx_y s $cs_y]
foreach net {g1 g2 g3 vbp en} step {0 1 2 3 4} {
    dict set tracks $net [expr {$band_half - 0.54 - 0.7 * $step}]
}
lassign [at bias_m3] - y
dict set tracks g [expr {($y - [dict get $arrays(bias_m3) yr] + [dict get $arrays(bias_m1) yr]) / 2.0}]
set y_end [lindex $r_ends 0 1]
foreach net {enb r vss} dy {0.3 -0.4 -1.1} {dict set tracks $net [expr {$y_end + $dy}]}
proc to {net} {return [dict get $::tracks $net]}

# the PMOS units: drains to the core, one riser through the three vbp bars
foreach name {bias_pu1 bias_pu2 bias_pu3} net {g1 g2 g3} dx {-1.2 -0.2 0.8} {
    drop $name $net 0 [to $net] $dx
}
foreach net {g1 g2 g3} {
    stack [dict get $verticals $net] [to $net] 3 4
    dict lappend reach $net [dict get $verticals $net]
}
foreach name {bias_pu1 bias_pu2 bias_pu3} {
    lassign [at $name] x0 y0
    lassign [terminal $name vbp 1] - y
    stack $x0 [expr {$y0 + $y}] 1 3
}
lassign [at bias_pu3] x0 y0
riser vbp $x0 [expr {$y0 + $y}] 3 [to vbp]
drop bias_pu1 x 3 [to x]
drop bias_pu3 s 3 [to s]

# NMOS strips; y runs straight from M3's strap down to M1's
drop bias_m3 x 1 [to x]
drop bias_m4 vbp 0 [to vbp]
drop bias_m4 x 1 [to x]
drop bias_m4 g 2 [to g]
foreach name {bias_m2a bias_m2c} {
    drop $name g 0 [to g]
    drop $name r 3 [to r]
}
drop bias_m1 g 2 [to g]
lassign [at bias_m3] x0 y0
lassign [terminal bias_m3 y 3 strap] - y3
lassign [at bias_m1] x1 y1
lassign [terminal bias_m1 y 0 strap] - y
set x [expr {($x0 + [lindex [dict get $arrays(bias_m3) columns_x] 2] + $x1 \
    + [lindex [dict get $arrays(bias_m1) columns_x] 2]) / 2.0}]
stack $x [expr {$y0 + $y3}] 2 3
stack $x [expr {$y1 + $y}] 2 3
vwire m3 $x [expr {$y1 + $y}] [expr {$y0 + $y3}] 0.34

# switches, the start-up kick and the discharge devices
drop bias_mws en  0 [to en]
drop bias_mpu en  0 [to en] -0.15
drop bias_mpu vbp 1 [to vbp]
drop bias_mep en  0 [to en]
drop bias_mep enb 1 [to enb]
drop bias_mks enb 0 [to enb]
drop bias_mk x   1 [to x]
drop bias_mk s   0 [to s]
drop bias_md enb 0 [to enb]
drop bias_md g   1 [to g]
drop bias_md x   3 [to x]
drop bias_md s   5 [to s]
drop bias_men en  0 [to en]
drop bias_men enb 1 [to enb]

# k from MKS to MK, wb from MWS to MW, on metal2
proc jumper {a ia b ib} {
    lassign [at $a] xa ya
    lassign [at $b] xb yb
    set y [expr {$ya + [dict get $::arrays($a) yc]}]
    set x1 [expr {$xa + [lindex [dict get $::arrays($a) columns_x] $ia]}]
    set x2 [expr {$xb + [lindex [dict get $::arrays($b) columns_x] $ib]}]
    stack $x1 $y 1 2
    stack $x2 $y 1 2
    hwire m2 $y $x1 $x2 0.3
    return $x1
}
jumper bias_mks 1 bias_mk 0
set wb_x [jumper bias_mw 1 bias_mws 1]

# wb: both rows' deep n-well taps, MW and MWS
set tap [expr {$row_y + $tap_y}]
lassign [at bias_mw] - y
stack $wb_x [expr {-$tap}] 1 3
stack $wb_x $tap 1 3
stack $wb_x [expr {$y + [dict get $arrays(bias_mw) yc]}] 2 3
vwire m3 $wb_x [expr {-$tap}] $tap 0.34
set wb_pin [expr {$band_half - 0.1}]
stack $wb_x $wb_pin 3 4
pad m4 $wb_x $wb_pin 0.38 0.7

# R1: r at its end beside A1, vss at the far end joined to the dummy
# stripes. Contacts on a stripe's own contact head fail Magic's check of
# contacts overlapping between cells, so li is led past the head first.
lassign [lindex $r_ends 0] x_far
lassign [lindex $r_ends 1] x_near
set x_far [expr {$r_x + $x_far}]
set x_near [expr {$r_x + $x_near}]
set y_end [to r]
stack $x_near [to r] 0 4
pad m3 $x_near [to r] 0.38 0.7
dict lappend reach r $x_near
set y_out [expr {abs([lindex $r_dummy_ends 0 1]) + 1.33}]
foreach x $r_dummies {
    foreach side {-1 1} {
        vwire li $x [expr {$side * ($y_out - 1.5)}] [expr {$side * ($y_out + 0.115)}] 0.23
        stack $x [expr {$side * $y_out}] 0 1
    }
    vwire m1 $x [expr {-$y_out}] $y_out 0.32
}
lassign $r_dummies x_left x_right
stack $x_far $y_end 0 1
hwire m1 $y_end $x_left $x_far 0.32
stack $x_right [to vss] 1 4
pad m3 $x_right [to vss] 0.38 0.7
dict lappend reach vss $x_right

# capacitors: top plates on their tracks, bottom plates' pads to the vss
# riser at the far end
foreach name {bias_cx bias_cs} cap [list $cx $cs] net {x s} {
    set y [dict get $tracks $net]
    dict lappend reach $net [expr {$cap_x - [dict get $cap top]}]
    set pad [expr {$cap_x - [dict get $cap pad]}]
    hwire m4 $y [expr {$x_left - 0.19}] $pad 0.6
    stack $x_left $y 3 4
}
stack $x_left $y_end 1 3
vwire m3 $x_left $y_end $cx_y 0.34

# vss: the NMOS and A1 rings, and a riser down to the strap
drop core_a1 vss 5 [to vss]
lassign [at bias_m1] x0 y0
riser vss [expr {$x0 + 2.2}] [expr {$y0 - [dict get $arrays(bias_m1) yr]}] 0 [to vss]
lassign [at bias_md] x0 y0
riser vss [expr {$x0 - 2.9}] [expr {$y0 - [dict get $arrays(bias_md) yr]}] 0 [to vss]
set vss_x [expr {[lindex [at bias_pu3] 0] + 8.4}]
dict lappend reach vss $vss_x

set spans [dict create]
dict for {net y} $tracks {dict set spans $net [track $net $y]}

# ------------------------------------------------------------------------------
# Supplies and pins
# ------------------------------------------------------------------------------

# metal4 straps over the rows' outer rings, vdd along the top and vss along
# the bottom, reached by metal3 through the rows
set strap_y [expr {$row_y + $pocket_half + $ring / 2.0}]
hwire m4 $strap_y [expr {-$row_half}] $row_half 1.2
hwire m4 [expr {-$strap_y}] [expr {-$row_half}] $row_half 1.2
lassign [at bias_pu1] x0 y0
lassign [at bias_mpu] x1 y1
foreach x [list [expr {$x0 - 1.6}] [expr {$x1 - [dict get $arrays(bias_mpu) xr]}]] \
        y [list [expr {$y0 + [dict get $arrays(bias_pu1) yr]}] [expr {$y1 + [dict get $arrays(bias_mpu) yr]}]] {
    stack $x $y 0 3
    vwire m3 $x $y $strap_y 0.34
    stack $x $strap_y 3 4
}
foreach x [list $x_left $vss_x] y [list $y_end [to vss]] {
    vwire m3 $x [expr {-$strap_y}] $y 0.34
    stack $x [expr {-$strap_y}] 3 4
}
stack $vss_x [to vss] 3 4

# one n-well over the PMOS units and one over the switches
proc well {first last} {
    lassign [at $first] x1 y1
    lassign [at $last] x2 y2
    rect nwell [expr {$x1 - [dict get $::arrays($first) xr] - 0.265}] \
        [expr {$y1 + [dict get $::arrays($first) yr] + 0.265}] \
        [expr {$x2 + [dict get $::arrays($last) xr] + 0.265}] \
        [expr {$y2 - [dict get $::arrays($last) yr] - 0.265}]
}
well bias_pu1 bias_pu3
well bias_mw bias_mk

# pins across their wires
pin vdd m4 [expr {-$row_half}] [expr {$strap_y - 0.6}] [expr {-$row_half + 2.0}] [expr {$strap_y + 0.6}]
pin vss m4 [expr {-$row_half}] [expr {-$strap_y - 0.6}] [expr {-$row_half + 2.0}] [expr {-$strap_y + 0.6}]
foreach net {g1 n1 n2 ptat} x {-4.0 -4.0 -4.0 4.0} {
    set y [expr {$row_y + [dict get $trunks $net]}]
    rect m4 [expr {$x - 1.0}] [expr {$y - 0.15}] [expr {$x + 1.0}] [expr {$y + 0.15}]
    pin $net m4 [expr {$x - 1.0}] [expr {$y - 0.15}] [expr {$x + 1.0}] [expr {$y + 0.15}]
}
pin wb m4 [expr {$wb_x - 0.19}] [expr {$wb_pin - 0.35}] [expr {$wb_x + 0.19}] [expr {$wb_pin + 0.35}]
foreach net {vbp en} {
    lassign [dict get $spans $net] - x
    set y [dict get $tracks $net]
    pin $net m4 [expr {$x - 1.0}] [expr {$y - 0.15}] $x [expr {$y + 0.15}]
}

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

# the cell's boundary, 1 um outside every shape, on the grid
set half_x [expr {ceil(($row_half + 1.0) * 200 - 1e-6) / 200.0}]
set half_y [expr {ceil(($row_y + $row_top + 1.0) * 200 - 1e-6) / 200.0}]
property FIXED_BBOX "[u -$half_x] [u -$half_y] [u $half_x] [u $half_y]"

# pockets of both rows, as ts_pockets takes them
set report [open ${base}_pockets.txt w]
puts $report "name net area_um2 perimeter_um"
foreach row {upper lower} {
    foreach item $pocket_list {
        lassign $item pocket x1 x2
        set width [expr {$x2 - $x1}]
        set height [expr {2 * $pocket_half}]
        set line [format "%s_%s %s %.2f %.2f" $pocket $row $pocket [expr {$width * $height}] [expr {2 * ($width + $height)}]]
        puts $line
        puts $report $line
    }
}
close $report

# Every finger of every placed array, then each device over its real fingers,
# the pairs, the box and the DRC count. SA is taken on the left in the top
# cell, so it swaps with SB in a turned array.
proc zero {value} {return [expr {abs($value) < 5e-4 ? 0.0 : $value}]}
proc stress {file placed box errors} {
    set lines {
        "# finger CELL INDEX DEVICE MODEL W L SA SB X Y"
        "# device DEVICE MODEL W L FINGERS MEAN X Y"
        "# pair NAME DEVICE_A DEVICE_B DIFFERENCE OFFSET"
        "# box X1 Y1 X2 Y2"
        "# drc COUNT"
        "# lengths in um from the cell's centre, MEAN of 1/(SA + L/2) + 1/(SB + L/2) in 1/um"
    }
    set devices [dict create]
    foreach item $placed {
        lassign $item name x0 y0 orient
        set array $::arrays($name)
        set model [expr {[dict get $array kind] eq "n" ? "nfet" : "pfet"}]
        set w [dict get $array w]
        set l [dict get $array l]
        set index 0
        foreach owner [dict get $array owners] x [dict get $array fingers] \
                left [dict get $array sa] right [dict get $array sb] {
            if {$orient in {180 h}} {lassign [list $left $right] right left}
            lassign [transform $x0 $y0 $orient $x [dict get $array yc]] x y
            lappend lines [format "finger %s %d %s %s %.3f %.3f %.3f %.3f %.3f %.3f" \
                $name $index $owner $model $w $l $left $right [zero $x] [zero $y]]
            incr index
            if {$owner ne "dummy"} {
                dict lappend devices $owner [list $model $w $l \
                    [expr {1.0 / ($left + $l / 2.0) + 1.0 / ($right + $l / 2.0)}] $x $y]
            }
        }
    }
    set means [dict create]
    foreach device [lsort [dict keys $devices]] {
        set list [dict get $devices $device]
        set count [llength $list]
        lassign [lindex $list 0] model w l
        set sums {0 0 0}
        foreach finger $list {
            lassign $finger - - - lod x y
            set sums [lmap s $sums v [list $lod $x $y] {expr {$s + $v}}]
        }
        lassign [lmap s $sums {expr {$s / $count}}] mean x y
        dict set means $device [list $mean [expr {hypot($x, $y)}]]
        lappend lines [format "device %s %s %.3f %.3f %d %.5f %.3f %.3f" $device $model $w $l $count $mean \
            [zero $x] [zero $y]]
    }
    foreach {pair a b} {pair1 xcore.MA1 xcore.MB1 pair2 xcore.MA2 xcore.MB2 pair3 xcore.MA3 xcore.MB3} {
        lassign [dict get $means $a] mean_a offset_a
        lassign [dict get $means $b] mean_b offset_b
        lappend lines [format "pair %s %s %s %.5f %.3f" $pair $a $b \
            [zero [expr {$mean_a - $mean_b}]] [zero [expr {max($offset_a, $offset_b)}]]]
    }
    lappend lines [format "box %.3f %.3f %.3f %.3f" {*}$box] "drc $errors"
    set report [open $file w]
    foreach line $lines {
        puts $line
        puts $report $line
    }
    close $report
}

# GDS first: after a check in Magic's full DRC style, its GDS output drops
# the resistor implant
gds write $out
select top cell
drc style drc(full)
drc check
drc catchup
stress ${base}_stress.txt $placed [list -$half_x -$half_y $half_x $half_y] [drc list count total]
quit -noprompt
