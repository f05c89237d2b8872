# Driver layout

# Device sizes, kept equal to xschem/driver.sch. MOS rows give drain, gate,
# source, bulk, w, l, ng; resistors their ends and body; capacitors their top
# and bottom plates.
set sizes {
    MB0  p ib     ib     avdd   avdd  30   1    3
    MB1  p vbn    ib     avdd   avdd  30   1    3
    MB2  n vbn    vbn    vss    vss   15   3    2
    MB3  p vbnc   ib     avdd   avdd  30   1    3
    MB4  n vbnc   vbnc   vbnr   vss   40   1.5  4
    MB5  n vbpc   vbn    vss    vss   15   3    2
    MB6  p vbpc   vbpc   vbpr   avdd  36   1    4
    MB7  p vbn_ab ib     avdd   avdd  60   1    6
    MB8  n vbn_ab vbn_ab nmid   vss   4    1    1
    MB9  n nmid   nmid   vss    vss   50   0.5  5
    MB10 n vbp_ab vbn    vss    vss   30   3    4
    MB11 p vbp_ab vbp_ab pmid   avdd  12   1    2
    MB12 p pmid   pmid   avdd   avdd  49   0.5  7
    MT   p tail   ib     avdd   avdd  135  1    15
    MP1  p fold1  inn    s1     tail  20   0.5  2
    MP2  p fold2  vcm    s2     tail  20   0.5  2
    MN1  n fold1  fl_bot vss    vss   220  1.25 22
    MN2  n fold2  fl_bot vss    vss   220  1.25 22
    MN3  n fl_bot vbnc   fold1  vss   200  1.5  20
    MN4  n gb     vbnc   fold2  vss   200  1.5  20
    MP3  p ctop1  ib     avdd   avdd  135  1    15
    MP4  p ctop2  ib     avdd   avdd  135  1    15
    MP5  p fl_top vbpc   ctop1  avdd  160  1    16
    MP6  p ga     vbpc   ctop2  avdd  160  1    16
    MN7  n fl_top vbn_ab fl_bot vss   4.5  1    1
    MP7  p fl_bot vbp_ab fl_top avdd  13.5 1    2
    MN8  n ga     vbn_ab gb     vss   4.5  1    1
    MP8  p gb     vbp_ab ga     avdd  13.5 1    2
    MNO  n out    gb     vss    vss   450  0.5  45
    MPO  p out    ga     avdd   avdd  320  0.5  32
    MI1  p pdb    pd     avdd   avdd  2    0.45 1
    MI2  n pdb    pd     vss    vss   1    0.45 1
    MS1  p ib     pdb    avdd   avdd  2    0.45 1
    MS2  p ga     pdb    avdd   avdd  2    0.45 1
    MS3  p vbp_ab pdb    avdd   avdd  2    0.45 1
    MS4  p vbpc   pdb    avdd   avdd  2    0.45 1
    MS5  n gb     pd     vss    vss   2    0.45 1
    MS6  n vbn    pd     vss    vss   1    0.45 1
    MS7  n vbnc   pd     vss    vss   1    0.45 1
    MS8  n vbn_ab pd     vss    vss   1    0.45 1
    MS9  n fl_bot pd     vss    vss   1    0.45 1
    RS1  r tail   s1     -      vss   1    4.4  1
    RS2  r tail   s2     -      vss   1    4.4  1
    RIN  r vin    inn    -      vss   1    38   1
    RF1  r out    fbm    -      vss   1    38   1
    RF2  r fbm    inn    -      vss   1    38   1
    RB1  r vbnr   vss    -      vss   1    66   1
    RB2  r avdd   vbpr   -      vss   1    66   1
    CM1  c ga     out    -      -     13   13   1
    CM2  c gb     out    -      -     13   13   1
}

# Floorplan, bottom row first. A flipped row has its gates and drains at the
# bottom. Groups: kind, guard region, members, finger width (one for all, some
# members' own, or - for the schematic's), dummy net (- for none) and,
# optionally, the number of groups that share the members' width. A member's
# count splits it into units, which are interleaved about the group's centre.
# In a stack, the resistors after | lie below the dummies.
set floorplan {
    {normal
        {units  nmos {MB4 1} - -}
        {strip  nmos {MB2 MB5 MB10} 7.5 vss}
        {units  nmos {MB9 2 MNO 1} {MB9 5} vss}}
    {normal
        {strip  nmos {MN1 MN2} 10 vss}
        {units  nmos {MI2 1 MS5 1 MS6 1 MS7 1 MS8 1 MS9 1} - -}}
    {normal
        {units  nmos {MN3 2 MN4 2} - vss}
        {units  nmos {MN7 2 MN8 2 MB8 1} {MN7 2.25 MN8 2.25} vss}}
    {normal
        {stack  nmos {RF1 RIN RF2 | RB1 RB2} - vss}}
    {flipped
        {caps   -    {CM1} - -}
        {res    -    {RS1 1 RS2 1} - tail 2}
        {units  tail {MP1 2 MP2 2} - tail}
        {res    -    {RS2 1 RS1 1} - tail 2}
        {caps   -    {CM2} - -}}
    {flipped
        {units  pmos {MI1 1 MS1 1 MS2 1 MS3 1 MS4 1} - -}
        {units  pmos {MPO 2 MB12 1} - avdd}
        {units  pmos {MP7 2 MP8 2 MB11 1} - avdd}}
    {flipped
        {units  pmos {MB6 1} - -}
        {units  pmos {MP5 2 MP6 2} - avdd}}
    {flipped
        {strip  pmos {MB0 MB1 MB3 MB7 MT MP3 MP4} 7.5 avdd}}
}

# Guard regions with their tie type and net, and those that only their own
# nets cross
set regions {nmos {p vss} pmos {n avdd} tail {n tail}}
set quiet {tail}

# Track and spine widths
set widths {avdd {0.8 2.0} vss {0.8 2.0} out {0.6 0.6}}
set ports {avdd vss vin vcm out ib pd}

set output build/layout/driver.gds

# Spacing in um
set unit_gap 0.8
set group_gap 2.5
set region_gap 5.0
set ring_margin 1.2
set clearance 0.6
set track_space 0.4
set strip_pitch 3.6
set stack_pitch 2.0
set fan_step 0.8
set jumper_step 6.0

crashbackups stop
drc off
set cells [dict create]

# Snap to the 5 nm grid
proc um {value} {
    return "[format %.3f [expr {round($value * 200.0) / 200.0}]]um"
}

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc width_of {net which} {
    global widths
    if {[dict exists $widths $net]} {return [lindex [dict get $widths $net] $which]}
    return 0.3
}

# Draw each kit cell once
proc kit_cell {generator args} {
    global cells
    set key [list $generator {*}$args]
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sg13g2::$generator {*}$args]
    }
    return [dict get $cells $key]
}

proc cell_box {name} {
    load $name
    select top cell
    return [box values]
}

proc label_point {name text} {
    load $name
    findlabel $text
    return [lrange [box values] 0 1]
}

# Interleave units about the centre
proc interleave {counts} {
    set half {}
    set middle {}
    foreach {name count} $counts {
        set pairs [expr {$count / 2}]
        for {set k 0} {$k < $pairs} {incr k} {
            lappend half [list [expr {($k + 0.5) / $pairs}] $name]
        }
        if {$count % 2} {lappend middle $name}
    }
    set left [lmap item [lsort -real -index 0 $half] {lindex $item 1}]
    return [concat $left $middle [lreverse $left]]
}

proc fingers {name wf share} {
    global device
    set w [expr {double([dict get $device $name w]) / $share}]
    set count [expr {round(double($w) / $wf)}]
    if {$count < 1 || abs($count * $wf - $w) > 0.005 * $w} {
        error "$name: w = $w does not split into fingers of $wf"
    }
    return $count
}

proc finger_width {name wf} {
    global device
    if {[string is double -strict $wf]} {return $wf}
    if {[dict exists $wf $name]} {return [dict get $wf $name]}
    return [expr {round(100.0 * [dict get $device $name w] / [dict get $device $name ng]) / 100.0}]
}

# Build a MOS unit; drains and gates leave on the gate side
proc mos_unit {type wf l columns drains gate {dummy 0}} {
    set generator [expr {$type eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
    set nf [expr {[llength $columns] - 1}]
    set cell [kit_cell $generator w $wf l $l nf $nf m 1 guard 0 topc 1 botc 0 \
        viagate 0 conn_gates 1 doports 1]
    lassign [cell_box $cell] bx0 by0 bx1 by1
    set gy [lindex [label_point $cell G] 1]

    # Find columns and gate contacts as the generator spaces them: diffusion
    # contacts 0.19 um from the gate, the poly contact 0.22 um past the channel
    set pitch [expr {$l + 0.38}]
    set cx [expr {($bx0 + $bx1) / 2.0}]
    set first [expr {$cx - $nf * $pitch / 2.0}]
    set yd [expr {$gy - $wf / 2.0 - 0.22}]
    set core [list [expr {$first - 0.15}] [expr {$yd - $wf / 2.0 - 0.18}] \
        [expr {$first + $nf * $pitch + 0.15}] [expr {$gy + 0.25}]]
    set pins {}
    set shapes {}
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {$first + $j * $pitch}]
        set side [expr {!$dummy && [lsearch $drains $j] >= 0 ? "gate" : "source"}]
        lappend pins [list $x $yd [lindex $columns $j] $side]
    }
    if {$dummy} {
        # Tie gates to the first column
        lappend shapes [list m1 [expr {$first - 0.15}] [expr {$yd + $wf / 2.0 - 0.1}] \
            [expr {$first + 0.15}] [expr {$gy + 0.08}]]
    } else {
        # Take the gate up at every fourth finger
        for {set k 0} {$k < $nf} {incr k 4} {
            set x [expr {$first + ($k + 0.5) * $pitch}]
            set yv [expr {$gy + 0.065}]
            lappend shapes [list m1 [expr {$x - 0.16}] [expr {$gy - 0.08}] [expr {$x + 0.16}] [expr {$gy + 0.25}]]
            lappend shapes [list via1 [expr {$x - 0.1}] [expr {$yv - 0.1}] [expr {$x + 0.1}] [expr {$yv + 0.1}]]
            lappend pins [list $x $yv $gate gate]
        }
    }
    return [dict create cell $cell box [list $bx0 $by0 $bx1 $by1] core $core pins $pins shapes $shapes]
}

proc rppd_cell {w l} {
    set cell [kit_cell rppd w $w l $l m 1 nx 1 bar 0 guard 0 doports 1]
    lassign [cell_box $cell] bx0 by0 bx1 by1
    # Add the EXTBlock that Magic leaves out over rppd, as a mask hint on
    # the cell; Magic writes only the first rectangle of a longer hint
    load $cell
    property MASKHINTS_EXTBLOCK "[expr {$bx0 - 0.18}] [expr {$by0 - 0.18}] [expr {$bx1 + 0.18}] [expr {$by1 + 0.18}]"
    return [list $cell $bx0 $by0 $bx1 $by1 [lindex [label_point $cell R1] 1] [lindex [label_point $cell R2] 1]]
}

# Build a standing resistor
proc res_unit {w l plus minus} {
    lassign [rppd_cell $w $l] cell bx0 by0 bx1 by1 y1 y2
    set cx [expr {($bx0 + $bx1) / 2.0}]
    # Widen the ends' Metal1, which is below its minimum area on a 0.5 um rppd
    set shapes [lmap y [list $y1 $y2] {list m1 [expr {$cx - 0.15}] [expr {$y - 0.18}] [expr {$cx + 0.15}] [expr {$y + 0.18}]}]
    return [dict create cell $cell box [list $bx0 $by0 $bx1 $by1] core [list $bx0 $by0 $bx1 $by1] \
        pins [list [list $cx $y1 $plus gate] [list $cx $y2 $minus source]] shapes $shapes]
}

# Bring both plates down to Metal2
proc cap_unit {w l top bottom} {
    set cell [kit_cell cap_cmim w $w l $l doports 1]
    lassign [cell_box $cell] bx0 by0 bx1 by1
    set cx [expr {($bx0 + $bx1) / 2.0}]
    set edge $by1
    set xb [expr {$cx - 3.0}]
    set xt [expr {$cx + 3.0}]
    set yb [expr {$edge + 0.9}]
    set yt [expr {$edge + 1.7}]
    set shapes [list \
        [list m5 [expr {$xb - 0.5}] [expr {$edge - 0.5}] [expr {$xb + 0.5}] [expr {$edge + 1.3}]] \
        [list m6 [expr {$xt - 0.82}] [expr {$edge - 1.5}] [expr {$xt + 0.82}] [expr {$edge + 2.4}]] \
        [list m5 [expr {$xt - 0.8}] [expr {$edge + 1.0}] [expr {$xt + 0.8}] [expr {$edge + 2.4}]] \
        [list via5 [expr {$xt - 0.31}] [expr {$yt - 0.31}] [expr {$xt + 0.31}] [expr {$yt + 0.31}]]]
    foreach x [list $xb $xt] y [list $yb $yt] {
        foreach layer {via4 via3 via2} {
            lappend shapes [list $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]]
        }
        foreach layer {m4 m3 m2} {
            lappend shapes [list $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]]
        }
    }
    return [dict create cell $cell box [list $bx0 $by0 $bx1 $by1] core [list $bx0 $by0 $bx1 [expr {$edge + 2.4}]] \
        pins [list [list $xb $yb $bottom gate] [list $xt $yt $top gate]] shapes $shapes]
}

# Read the sizes
set device [dict create]
foreach {name type n1 n2 n3 n4 w l ng} $sizes {
    dict set device $name [dict create type $type nets [list $n1 $n2 $n3 $n4] w $w l $l ng $ng]
}

# Expand a group into units
proc group_units {kind members wf dummy share} {
    global device
    set units {}
    set first [lindex $members 0]
    set type [dict get $device $first type]
    set l [dict get $device $first l]
    switch $kind {
        strip {
            lassign [dict get $device $first nets] - gate source
            set counts {}
            foreach name $members {
                lassign [dict get $device $name nets] - g s
                if {$g ne $gate || $s ne $source || [dict get $device $name l] != $l} {
                    error "$name does not share gate, source and length with $first"
                }
                set count [fingers $name $wf $share]
                if {$count % 2} {error "$name has an odd number of fingers of $wf"}
                lappend counts $name [expr {$count / 2}]
            }
            set columns [list $source]
            set drains {}
            foreach name [interleave $counts] {
                lappend drains [llength $columns]
                lappend columns [lindex [dict get $device $name nets] 0] $source
            }
            lappend units [mos_unit $type $wf $l $columns $drains $gate]
            set dummy_wf $wf
        }
        units {
            set split {}
            foreach {name count} $members {
                set width [finger_width $name $wf]
                set total [fingers $name $width $share]
                if {$total % $count} {error "$name: $total fingers do not split into $count units"}
                dict set split $name [list $width [expr {$total / $count}]]
            }
            foreach name [interleave $members] {
                lassign [dict get $split $name] width nf
                lassign [dict get $device $name nets] d g s
                set columns {}
                set drains {}
                for {set j 0} {$j <= $nf} {incr j} {
                    lappend columns [expr {$j % 2 ? $d : $s}]
                    if {$j % 2} {lappend drains $j}
                }
                lappend units [mos_unit [dict get $device $name type] $width \
                    [dict get $device $name l] $columns $drains $g]
            }
            set dummy_wf [lindex [dict get $split $first] 0]
        }
        res {
            foreach name [interleave $members] {
                set count [dict get $members $name]
                lassign [dict get $device $name nets] plus minus
                lappend units [res_unit [expr {double([dict get $device $name w]) / $count / $share}] \
                    [dict get $device $name l] $plus $minus]
            }
            if {$dummy ne "-"} {
                set w [expr {double([dict get $device $first w]) / [dict get $members $first] / $share}]
                set end [res_unit $w $l $dummy $dummy]
                set units [concat [list $end] $units [list $end]]
            }
            return $units
        }
        caps {
            foreach name $members {
                lassign [dict get $device $name nets] top bottom
                lappend units [cap_unit [dict get $device $name w] [dict get $device $name l] $top $bottom]
            }
            return $units
        }
        stack {
            set split [lsearch $members |]
            set matched [expr {$split < 0 ? $members : [lrange $members 0 $split-1]}]
            set others [expr {$split < 0 ? {} : [lrange $members $split+1 end]}]
            if {$dummy ne "-"} {set matched [list - {*}$matched -]}
            return [list [stack_unit [concat $matched $others] $dummy]]
        }
    }
    if {$dummy ne "-"} {
        set end [mos_unit $type $dummy_wf $l [lrepeat 3 $dummy] {} $dummy 1]
        set units [concat [list $end] $units [list $end]]
    }
    return $units
}

# Lay resistors side by side along x, left ends aligned; their ends fan out
# so that each one has its own column. Put longer ones lower, so that no
# column crosses a resistor.
proc stack_unit {names dummy} {
    global device stack_pitch fan_step
    set count [llength $names]
    set first [lindex [lsearch -all -inline -not $names -] 0]
    set fan [expr {0.6 + ($count - 1) * $fan_step + 0.3}]
    set pins {}
    set shapes {}
    set places {}
    set longest 0
    set k 0
    foreach name $names {
        if {$name eq "-"} {
            set plus $dummy
            set minus $dummy
            set name $first
        } else {
            lassign [dict get $device $name nets] plus minus
        }
        set w [dict get $device $name w]
        lassign [rppd_cell $w [dict get $device $name l]] cell bx0 by0 bx1 by1 y1 y2
        set longest [expr {max($longest, $by1 - $by0)}]
        set y0 [expr {($count - 1 - $k) * $stack_pitch}]
        set yc [expr {$y0 + $w / 2.0}]
        lappend places [list $cell $fan $y0]
        foreach end [list [expr {$fan + $y2 - $by0}] [expr {$fan + $y1 - $by0}]] \
                net [list $minus $plus] dir {-1 1} {
            set x [expr {$end + $dir * (0.6 + $k * $fan_step)}]
            lappend shapes [list m1 [expr {$end - $dir * 0.2}] [expr {$yc - 0.15}] [expr {$x + $dir * 0.15}] [expr {$yc + 0.15}]]
            lappend shapes [list via1 [expr {$x - 0.1}] [expr {$yc - 0.1}] [expr {$x + 0.1}] [expr {$yc + 0.1}]]
            lappend pins [list $x $yc $net gate]
        }
        incr k
    }
    set core [list 0 0 [expr {2 * $fan + $longest}] [expr {($count - 1) * $stack_pitch + $w}]]
    return [dict create cell stack stack $places box {0 0 0 0} core $core pins $pins shapes $shapes]
}

# Build every unit
set rows {}
foreach row $floorplan {
    set orientation [lindex $row 0]
    set groups {}
    foreach group [lrange $row 1 end] {
        lassign $group kind region members wf dummy share
        if {$share eq ""} {set share 1}
        lappend groups [list $region [group_units $kind $members $wf $dummy $share]]
    }
    lappend rows [list $orientation $groups]
}

cellname create driver
load driver

# Place units along the rows, each row centred on x = 0
set placed {}
set heights {}
set row_index 0
foreach row $rows {
    lassign $row orientation groups
    set x 0
    set height 0
    set previous ""
    set row_units {}
    foreach group $groups {
        lassign $group region units
        if {$previous ne ""} {
            set x [expr {$x - $unit_gap + ($region eq $previous ? $group_gap : $region_gap)}]
        }
        set previous $region
        foreach unit $units {
            lassign [dict get $unit core] cx0 cy0 cx1 cy1
            dict set unit dx [expr {$x - $cx0}]
            dict set unit row $row_index
            dict set unit flip [expr {$orientation eq "flipped"}]
            dict set unit region $region
            lappend row_units $unit
            set x [expr {$x + $cx1 - $cx0 + $unit_gap}]
            set height [expr {max($height, $cy1 - $cy0)}]
        }
    }
    set shift [expr {($x - $unit_gap) / 2.0}]
    foreach unit $row_units {
        dict set unit dx [expr {[dict get $unit dx] - $shift}]
        lappend placed $unit
    }
    lappend heights $height
    incr row_index
}
set row_count [llength $rows]

# Map a unit's y into its row
proc local_y {unit v} {
    lassign [dict get $unit core] - cy0 - cy1
    return [expr {[dict get $unit flip] ? $cy1 - $v : $v - $cy0}]
}

# Collect pins by row
set row_pins [lrepeat $row_count {}]
foreach unit $placed {
    set r [dict get $unit row]
    set pins [lindex $row_pins $r]
    foreach pin [dict get $unit pins] {
        lassign $pin u v net side
        set up [expr {($side eq "gate") != [dict get $unit flip]}]
        lappend pins [list [expr {$u + [dict get $unit dx]}] [local_y $unit $v] $net $up]
    }
    lset row_pins $r $pins
}

# Find each region's rows and ring
set region_box [dict create]
foreach unit $placed {
    set region [dict get $unit region]
    if {$region eq "-"} continue
    lassign [dict get $unit core] cx0 - cx1 -
    set x0 [expr {$cx0 + [dict get $unit dx] - $ring_margin}]
    set x1 [expr {$cx1 + [dict get $unit dx] + $ring_margin}]
    set r [dict get $unit row]
    if {[dict exists $region_box $region]} {
        lassign [dict get $region_box $region] a b first last
        set x0 [expr {min($x0, $a)}]
        set x1 [expr {max($x1, $b)}]
        set first [expr {min($first, $r)}]
        set last [expr {max($last, $r)}]
    } else {
        lassign [list $r $r] first last
    }
    dict set region_box $region [list $x0 $x1 $first $last]
}

# Plan the channels. Channel c lies below row c: its lower tracks take the
# pins of row c - 1 that go up, its upper tracks the pins of row c that go
# down, and the band between them holds the tie strips. No stub crosses the
# band, so a jumper from a strip to its own net's track is always clear.
set channels {}
for {set c 0} {$c <= $row_count} {incr c} {
    set down_strips {}
    set up_strips {}
    dict for {region box} $region_box {
        lassign $box x0 x1 first last
        if {$last == $c - 1 || ($first <= $c - 1 && $last >= $c)} {lappend down_strips $region}
        if {$first == $c} {lappend up_strips $region}
    }
    set lower {}
    set upper {}
    if {$c > 0} {
        foreach pin [lindex $row_pins [expr {$c - 1}]] {
            if {[lindex $pin 3]} {lappend lower [lindex $pin 2]}
        }
    }
    if {$c < $row_count} {
        foreach pin [lindex $row_pins $c] {
            if {![lindex $pin 3]} {lappend upper [lindex $pin 2]}
        }
    }
    set lower_forced [lsort -unique [lmap region $down_strips {lindex [dict get $regions $region] 1}]]
    set upper_forced [lsort -unique [lmap region $up_strips {lindex [dict get $regions $region] 1}]]
    set lower [concat [lsort [lmap net [lsort -unique $lower] {expr {$net in $lower_forced ? [continue] : $net}}]] $lower_forced]
    set upper [concat $upper_forced [lsort [lmap net [lsort -unique $upper] {expr {$net in $upper_forced ? [continue] : $net}}]]]

    # Stack tracks and strips
    set y $clearance
    set tracks {}
    foreach net $lower {
        set w [width_of $net 0]
        dict set tracks lower $net [expr {$y + $w / 2.0}]
        set y [expr {$y + $w + $track_space}]
    }
    set strips {}
    set strip_list [concat [lmap r $down_strips {list $r down}] [lmap r $up_strips {list $r up}]]
    if {[llength $strip_list]} {
        set y [expr {$y + 0.8}]
        foreach item $strip_list {
            lappend strips [list {*}$item [expr {$y + 0.18}]]
            set y [expr {$y + $strip_pitch}]
        }
        set y [expr {$y - $strip_pitch + 0.36 + 0.8 + $track_space}]
    }
    foreach net $upper {
        set w [width_of $net 0]
        dict set tracks upper $net [expr {$y + $w / 2.0}]
        set y [expr {$y + $w + $track_space}]
    }
    set height [expr {$y - $track_space + $clearance}]
    lappend channels [dict create height $height tracks $tracks strips $strips]
}

# Stack channels and rows
set y 0
set row_base {}
for {set c 0} {$c <= $row_count} {incr c} {
    set channel [lindex $channels $c]
    dict set channel base $y
    lset channels $c $channel
    set y [expr {$y + [dict get $channel height]}]
    if {$c < $row_count} {
        lappend row_base $y
        set y [expr {$y + [lindex $heights $c]}]
    }
}
set top_y $y

# Draw the units
foreach unit $placed {
    set base [lindex $row_base [dict get $unit row]]
    set dx [dict get $unit dx]
    lassign [dict get $unit box] bx0 by0 bx1 by1
    if {[dict exists $unit stack]} {
        foreach place [dict get $unit stack] {
            lassign $place cell px py
            box values [um [expr {$px + $dx}]] [um [expr {$base + $py}]] [um [expr {$px + $dx}]] [um [expr {$base + $py}]]
            getcell $cell 90
        }
    } else {
        set ylow [expr {[dict get $unit flip] ? [local_y $unit $by1] : [local_y $unit $by0]}]
        box values [um [expr {$bx0 + $dx}]] [um [expr {$base + $ylow}]] [um [expr {$bx0 + $dx}]] [um [expr {$base + $ylow}]]
        getcell [dict get $unit cell] {*}[expr {[dict get $unit flip] ? "v" : ""}]
    }
    foreach shape [dict get $unit shapes] {
        lassign $shape layer u0 v0 u1 v1
        rect $layer [expr {$u0 + $dx}] [expr {$base + [local_y $unit $v0]}] \
            [expr {$u1 + $dx}] [expr {$base + [local_y $unit $v1]}]
    }
}

# Look up a track
proc track_y {c part net} {
    global channels
    set channel [lindex $channels $c]
    return [expr {[dict get $channel base] + [dict get $channel tracks $part $net]}]
}

# Run Metal2 stubs to the tracks
set track_x [dict create]
set net_x [dict create]
for {set r 0} {$r < $row_count} {incr r} {
    set base [lindex $row_base $r]
    foreach pin [lindex $row_pins $r] {
        lassign $pin x yl net up
        set y [expr {$base + $yl}]
        if {$up} {
            set key [list [expr {$r + 1}] lower $net]
            set dir 1
        } else {
            set key [list $r upper $net]
            set dir -1
        }
        set yt [track_y {*}$key]
        rect m2 [expr {$x - 0.1}] [expr {$y - $dir * 0.15}] [expr {$x + 0.1}] [expr {$yt + $dir * 0.15}]
        square via2 $x $yt 0.2
        dict lappend track_x $key $x
        dict lappend net_x $net $x
    }
}

# Draw a tie strip
proc tie {type x0 y0 x1 y1} {
    set diffusion [expr {$type eq "p" ? "hvpsd" : "hvnsd"}]
    set contact [expr {$type eq "p" ? "hvpsc" : "hvnsc"}]
    rect $diffusion $x0 $y0 $x1 $y1
    rect $contact [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    rect m1 [expr {$x0 + 0.03}] [expr {$y0 + 0.03}] [expr {$x1 - 0.03}] [expr {$y1 - 0.03}]
}

proc clear_of {x others gap} {
    foreach other $others {
        if {abs($other - $x) < $gap} {return 0}
    }
    return 1
}

# Draw rings, ties and wells
set ring_y [dict create]
for {set c 0} {$c <= $row_count} {incr c} {
    set channel [lindex $channels $c]
    set index 0
    foreach strip [dict get $channel strips] {
        lassign $strip region side ys
        lassign [dict get $region_box $region] x0 x1 first last
        lassign [dict get $regions $region] type net
        set ys [expr {[dict get $channel base] + $ys}]
        dict lappend ring_y $region $ys
        tie $type [expr {$x0 - 0.18}] [expr {$ys - 0.18}] [expr {$x1 + 0.18}] [expr {$ys + 0.18}]
        set key [list $c [expr {$side eq "down" ? "lower" : "upper"}] $net]
        set yt [track_y {*}$key]

        # Join the strip to its track, clear of the channel's stubs
        set taken {}
        dict for {other xs} $track_x {
            if {[lindex $other 0] == $c} {lappend taken {*}$xs}
        }
        for {set x [expr {$x0 + 1.0 + 2.0 * $index}]} {$x < $x1 - 0.5} {set x [expr {$x + $jumper_step}]} {
            if {![clear_of $x $taken 0.7]} continue
            square via1 $x $ys 0.2
            rect m2 [expr {$x - 0.1}] [expr {min($ys, $yt) - 0.15}] [expr {$x + 0.1}] [expr {max($ys, $yt) + 0.15}]
            square via2 $x $yt 0.2
            dict lappend track_x $key $x
        }
        incr index
    }
}
dict for {region ys} $ring_y {
    lassign [dict get $region_box $region] x0 x1
    lassign [dict get $regions $region] type net
    set y0 [tcl::mathfunc::min {*}$ys]
    set y1 [tcl::mathfunc::max {*}$ys]
    foreach x [list $x0 $x1] {
        tie $type [expr {$x - 0.18}] [expr {$y0 - 0.18}] [expr {$x + 0.18}] [expr {$y1 + 0.18}]
    }
    if {$type eq "n"} {
        rect nwell [expr {$x0 - 0.8}] [expr {$y0 - 0.8}] [expr {$x1 + 0.8}] [expr {$y1 + 0.8}]
    }
}

# Find the layout's extent
set left 1e9
set right -1e9
foreach unit $placed {
    lassign [dict get $unit core] cx0 - cx1 -
    set left [expr {min($left, $cx0 + [dict get $unit dx])}]
    set right [expr {max($right, $cx1 + [dict get $unit dx])}]
}
dict for {region box} $region_box {
    set left [expr {min($left, [lindex $box 0] - 0.8)}]
    set right [expr {max($right, [lindex $box 1] + 0.8)}]
}
set rails {vss avdd}

set net_tracks [dict create]
dict for {key xs} $track_x {
    dict lappend net_tracks [lindex $key 2] $key
}

# Mark areas that spines avoid
set obstacles {}
foreach unit $placed {
    if {[string match cap_cmim* [dict get $unit cell]]} {
        lassign [dict get $unit core] cx0 cy0 cx1 cy1
        set base [lindex $row_base [dict get $unit row]]
        lappend obstacles [list [expr {$cx0 + [dict get $unit dx]}] $base \
            [expr {$cx1 + [dict get $unit dx]}] [expr {$base + $cy1 - $cy0}] {}]
    }
}
foreach region $quiet {
    lassign [dict get $region_box $region] x0 x1
    set own {}
    foreach unit $placed {
        if {[dict get $unit region] eq $region} {
            lappend own {*}[lmap pin [dict get $unit pins] {lindex $pin 2}]
        }
    }
    set ys [dict get $ring_y $region]
    lappend obstacles [list [expr {$x0 - 1.0}] [tcl::mathfunc::min {*}$ys] [expr {$x1 + 1.0}] \
        [tcl::mathfunc::max {*}$ys] [lsort -unique $own]]
}

# Join each net's tracks with Metal4 spines
set spines {}
proc spine_free {net x w y0 y1} {
    global spines obstacles
    foreach spine $spines {
        lassign $spine sx sw sy0 sy1
        if {$sy0 < $y1 + 0.6 && $y0 < $sy1 + 0.6 && abs($x - $sx) < ($w + $sw) / 2.0 + 0.5} {return 0}
    }
    foreach box $obstacles {
        lassign $box ox0 oy0 ox1 oy1 allowed
        if {$net in $allowed} continue
        if {$oy0 < $y1 && $y0 < $oy1 && $x + $w / 2.0 + 0.5 > $ox0 && $x - $w / 2.0 - 0.5 < $ox1} {return 0}
    }
    return 1
}

set spine_x [dict create]
foreach net [concat $rails [lsort [dict keys $net_tracks]]] {
    if {![dict exists $net_tracks $net] || [dict exists $spine_x $net]} continue
    set keys [dict get $net_tracks $net]
    if {[llength $keys] < 2 && $net ni $rails} continue
    set ys [lmap key $keys {track_y {*}$key}]
    set w [width_of $net 1]
    set tw [width_of $net 0]
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - $tw / 2.0 - 0.1}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + $tw / 2.0 + 0.1}]
    if {$net in $rails} {
        # Run rails just outside what they feed
        set xs {}
        set reach [concat {*}[lmap key $keys {dict get $track_x $key}]]
        foreach edge [list [tcl::mathfunc::min {*}$reach] [tcl::mathfunc::max {*}$reach]] dir {-1 1} {
            set x [expr {$edge + $dir * (1.5 + $w / 2.0)}]
            while {![spine_free $net $x $w $y0 $y1]} {set x [expr {$x + $dir * 0.05}]}
            lappend xs $x
        }
    } else {
        set xs [dict get $net_x $net]
        set target [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        for {set step 0} {$step < 4000} {incr step} {
            set x [expr {$target + ($step % 2 ? 1 : -1) * ($step / 2) * 0.05}]
            if {$x > $left && $x < $right && [spine_free $net $x $w $y0 $y1]} break
        }
        if {$step == 4000} {error "no room for the spine of $net"}
        set xs [list $x]
    }
    foreach x $xs {
        lappend spines [list $x $w $y0 $y1]
        rect m4 [expr {$x - $w / 2.0}] $y0 [expr {$x + $w / 2.0}] $y1
        foreach key $keys yt $ys {
            rect via3 [expr {$x - $w / 2.0 + 0.05}] [expr {$yt - $tw / 2.0 + 0.05}] \
                [expr {$x + $w / 2.0 - 0.05}] [expr {$yt + $tw / 2.0 - 0.05}]
            dict lappend track_x $key [expr {$x - $w / 2.0 + 0.15}] [expr {$x + $w / 2.0 - 0.15}]
        }
    }
    dict set spine_x $net $xs
}

# Draw the tracks
dict for {key xs} $track_x {
    set net [lindex $key 2]
    set w [width_of $net 0]
    set yt [track_y {*}$key]
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$yt - $w / 2.0}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$yt + $w / 2.0}]
}

# Label the ports
set index 1
foreach net $ports {
    if {[dict exists $spine_x $net]} {
        set x [lindex [dict get $spine_x $net] 0]
        set keys [dict get $net_tracks $net]
        set y [track_y {*}[lindex $keys 0]]
        set layer m4
    } elseif {[dict exists $net_tracks $net]} {
        set key [lindex [dict get $net_tracks $net] 0]
        set x [lindex [dict get $track_x $key] 0]
        set y [track_y {*}$key]
        set layer m3
    } else {
        error "port $net has no wire"
    }
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
    port make $index
    incr index
}

# Write the GDS
file mkdir [file dirname $output]
select top cell
lassign [box values] x0 y0 x1 y1
gds write $output
puts "driver: wrote $output, [format %.1f [expr {$x1 - $x0}]] x [format %.1f [expr {$y1 - $y0}]] um"
quit -noprompt
