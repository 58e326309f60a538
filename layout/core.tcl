drc off
crashbackups stop
load core
box 0 0 0 0

set out [expr {[info exists env(CORE_GDS)] ? $env(CORE_GDS) : "build/gds/core.gds"}]

# GRID
set stub_width 0.26
set track_width 0.3
set track_pitch 0.8
set channel_margin 0.9
set row_gap 1.5
set unit_gap 0.6
set trunk_pitch 1.0

set rows {}

# DEVICE UNITS
proc mos {type w l d g s} { return [list mos $type $w $l $d $g $s] }
proc res {w l top bottom} { return [list res $w $l $top $bottom] }
proc cap {size top bottom} { return [list cap $size $top $bottom] }
proc tap {net} { return [list tap $net] }

# Two units A and B in ABBA order, so both share one centroid.
proc abba {pairs a b} {
    set result {}
    for {set i 0} {$i < $pairs} {incr i} { lappend result $a $b $b $a }
    return $result
}

proc alternate {count a b} {
    set result {}
    for {set i 0} {$i < $count} {incr i} { lappend result $a $b }
    return $result
}

proc item_width {item} {
    switch [lindex $item 0] {
        mos { return [expr {[lindex $item 3] + 0.68}] }
        res { return [expr {[lindex $item 1] + 1.4}] }
        cap { return [expr {[lindex $item 1] + 1.2}] }
        tap { return 1.0 }
    }
}

proc item_reach {item} {
    switch [lindex $item 0] {
        mos { return [expr {[lindex $item 2] / 2.0 + 0.9}] }
        res { return [expr {[lindex $item 2] / 2.0 + 0.7}] }
        cap { return [expr {[lindex $item 1] / 2.0 + 0.6}] }
        tap { return 0.8 }
    }
}

# A pin's position is known before the row's height, so pins are
# collected first with the row origin at zero and shifted later.
proc item_pins {item x} {
    set result {}
    switch [lindex $item 0] {
        mos {
            lassign $item kind type w l d g s
            set dx [expr {$l / 2.0 + 0.19}]
            lappend result [list $d [expr {$x - $dx}] 0.095 up m2]
            lappend result [list $s [expr {$x + $dx}] 0.095 up m2]
            set gy [expr {-($w / 2.0 + 0.125)}]
            if {$l < 0.5} { set gy [expr {$gy - 0.45}] }
            lappend result [list $g $x $gy down m2]
        }
        res {
            lassign $item kind w l top bottom
            set dy [expr {$l / 2.0 + 0.28}]
            lappend result [list $top $x $dy up m2]
            lappend result [list $bottom $x [expr {-$dy}] down m2]
        }
        cap {
            lassign $item kind size top bottom
            set q [expr {$size / 4.0}]
            lappend result [list $top [expr {$x + $q}] [expr {$size / 2.0 - 1.2}] up m6]
            lappend result [list $bottom [expr {$x - $q}] [expr {-($size / 2.0 + 0.3)}] down m5]
        }
        tap {
            lappend result [list [lindex $item 1] $x 0 up m2]
        }
    }
    return $result
}

proc paint_box {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc paint_square {layer x y half} {
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc draw_item {item x y well} {
    switch [lindex $item 0] {
        mos {
            lassign $item kind type w l d g s
            # A short gate gets its via below the contact, clear of the drain and source pads
            set viagate [expr {$l < 0.5 ? 0 : 100}]
            set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf 1 m 1 topc 0 botc 1 viagate $viagate]
            set gy [expr {$y - ($w / 2.0 + 0.125)}]
            if {$l < 0.5} {
                paint_box metal1 [expr {$x - 0.15}] [expr {$gy - 0.6}] [expr {$x + 0.15}] $gy
                paint_square via1 $x [expr {$gy - 0.45}] 0.1
            }

            # Narrow drain and source contacts are short of the Metal1 area rule
            if {$w < 1} {
                foreach side {-1 1} {
                    set dx [expr {$x + $side * ($l / 2.0 + 0.19)}]
                    paint_box metal1 [expr {$dx - 0.15}] [expr {$y - 0.005}] [expr {$dx + 0.15}] [expr {$y + 0.545}]
                }
            }
        }
        res {
            lassign $item kind w l top bottom
            set cell [magic::gencell_makecell sg13g2::rppd w $w l $l m 1 nx 1 bar 0 guard 0]
        }
        cap {
            lassign $item kind size top bottom
            set cell [magic::gencell_makecell sg13g2::cap_cmim w $size l $size nx 1 ny 1 wmax 0 lmax 0]
        }
        tap {
            if {$well eq "pmos"} {
                paint_square nsd $x $y 0.5
                paint_square nsc $x $y 0.2
            } else {
                paint_square psd $x $y 0.5
                paint_square psc $x $y 0.2
            }
            paint_square metal1 $x $y 0.35
            paint_square via1 $x $y 0.1
            paint_square metal2 $x $y 0.2
            return
        }
    }
    load core
    box $x $y $x $y
    getcell $cell child 0 0
}

# ROWS
# Each row is placed left to right. Its pins go up into the channel above
# it or down into the channel below, and every net that is met in more
# than one channel is joined by its own trunk.
#
# Transistor rows get a tap at each end. Taps inside a row are placed by
# hand, so that every device stays well inside the 20 um latch-up distance.
proc row {kind items} {
    global rows
    if {$kind in {nmos pmos}} {
        set net [expr {$kind eq "nmos" ? "vss" : "vdd"}]
        set items [concat [list [tap $net]] $items [list [tap $net]]]
    }
    lappend rows [list $kind $items]
}

set nbunit_d [mos nmos 2 4 vss vss vss]
set pbunit_d [mos pmos 1 4 vdd vdd vdd]
set vss_tap [tap vss]
set vdd_tap [tap vdd]

# C1, four rows in a checkerboard, bottom plates on vss
set c1p_unit [cap 57.74 c1p vss]
set c1n_unit [cap 57.74 c1n vss]
row cap [list $c1n_unit $c1p_unit]
row cap [list $c1p_unit $c1n_unit]
row cap [list $c1n_unit $c1p_unit]
row cap [list $c1p_unit $c1n_unit]

# R2, R1 and the sense resistors, segments interleaved between dummy ends
# The 785.5 um sense resistors are drawn as five segments in series.
row res [list \
    [res 0.5 157.1 vss vss] \
    [res 0.5 157.1 fbp rsp1] [res 0.5 157.1 fbn rsn1] \
    [res 0.5 157.1 rsn2 rsn1] [res 0.5 157.1 rsp2 rsp1] \
    [res 0.5 157.1 rsp2 rsp3] [res 0.5 157.1 rsn2 rsn3] \
    [res 0.5 157.1 rsn4 rsn3] [res 0.5 157.1 rsp4 rsp3] \
    [res 0.5 157.1 rsp4 scm] [res 0.5 157.1 rsn4 scm] \
    [res 0.5 157.1 vss vss] \
    [res 1 150.55 vss vss] \
    [res 1 150.55 fbp r2p1] [res 1 150.55 fbn r2n1] \
    [res 1 150.55 r2n2 r2n1] [res 1 150.55 r2p2 r2p1] \
    [res 1 150.55 r2p2 r2p3] [res 1 150.55 r2n2 r2n3] \
    [res 1 150.55 vgn r2n3] [res 1 150.55 vgp r2p3] \
    [res 1 150.55 vss vss] \
    [res 1 38.65 vss vss] [res 1 38.65 c1p vgp] [res 1 38.65 c1n vgn] [res 1 38.65 vss vss]]

# C2, Miller and sense capacitors, each pair mirrored about the middle
set csp [cap 9 fbp scm]
set csn [cap 9 fbn scm]
row cap [list $csp $csn $csp [cap 27 vgp fbp] [cap 27 vgn fbn] $csn $csp $csn]
row cap [alternate 4 [cap 10 zp outp] [cap 10 zn outn]]

# Output sinks, two rows with one centroid
set m7 [mos nmos 2 4 outp nbsink vss]
set m8 [mos nmos 2 4 outn nbsink vss]
row nmos [concat [list $nbunit_d] [abba 1 $m7 $m8] [list $vss_tap] [abba 1 $m7 $m8] [list $vss_tap] \
    [abba 1 $m7 $m8] [list $vss_tap $m7 $m8 $nbunit_d]]
row nmos [concat [list $nbunit_d $m8 $m7 $vss_tap] [abba 1 $m7 $m8] [list $vss_tap] \
    [abba 1 $m7 $m8] [list $vss_tap] [abba 1 $m7 $m8] [list $nbunit_d]]

# Tail, reference and bias mirrors on nb
set mt [mos nmos 2 4 tail nb vss]
set mb [mos nmos 2 4 nbs nb vss]
row nmos [list \
    $nbunit_d $mt $mt $mt $mt $vss_tap \
    $mb [mos nmos 2 4 nb nb vss] [mos nmos 2 4 pbs nb vss] $mb $vss_tap \
    $mt $mt $mt $mt $nbunit_d]

# Bias follower, cascode diode, vcas start device and the NMOS park switches
set sink_park [mos nmos 0.5 0.5 nbsink pd vss]         ;# the size of the other gate line parks
set vcas_start [mos nmos 1 0.13 vsp nbd vcas]          ;# small, it only charges the cascode gates
row nmos [list \
    [mos nmos 0.5 0.5 nb pd vss] [mos nmos 0.5 0.5 nbd pd vss] $sink_park \
    [mos nmos 4 2 vdd nbd nb] [mos nmos 0.5 8 vcas vcas vss] $vss_tap \
    [mos nmos 0.5 0.13 vcas pd vss] $vcas_start \
    [mos nmos 1 0.13 outp pd vcm] [mos nmos 1 0.13 outn pd vcm]]

# Input pair, with the replica cascodes of the bias legs split between its ends
set m1 [mos nmos 5 2 xp vgn tail]
set m2 [mos nmos 5 2 xn vgp tail]
set mbc [mos nmos 5 2 nbd vcm nbs]
set mpnc [mos nmos 5 2 pb vcm pbs]
row nmos [list \
    [mos nmos 5 2 vss vss vss] $mbc $mpnc $mbc $m1 $m2 $m2 $m1 $vss_tap $m1 $m2 $m2 $m1 $vss_tap \
    $m1 $m2 $m2 $m1 $vss_tap $m1 $m2 $m2 $m1 $mbc $mpnc $mbc [mos nmos 5 2 vss vss vss]]

# Cascodes
set m9 [mos nmos 5 1 d1p vcas xp]
set m10 [mos nmos 5 1 d1n vcas xn]
row nmos [list [mos nmos 5 1 vss vss vss] $m9 $m10 $m10 $m9 $vss_tap $m9 $m10 $m10 $m9 [mos nmos 5 1 vss vss vss]]

# Zero resistors, mirrored about the sink gate resistor
set rs1 [res 0.5 18 nb rs1]                            ;# a quarter of 36 kOhm, short so the row stays low
set rs2 [res 0.5 18 rs2 rs1]
set rs3 [res 0.5 18 rs2 rs3]
set rs4 [res 0.5 18 nbsink rs3]
row res [list [res 1 7.7 vss vss] [res 1 7.7 d1p zp] $rs1 $rs2 $rs3 $rs4 [res 1 7.7 d1n zn] [res 1 7.7 vss vss]]

# Output drivers
set m5 [mos pmos 8 1 outp d1p vdd]
set m6 [mos pmos 8 1 outn d1n vdd]
row pmos [list [mos pmos 8 1 vdd vdd vdd] $m5 $m6 $m6 $m5 $vdd_tap $m5 $m6 $m6 $m5 [mos pmos 8 1 vdd vdd vdd]]

# Fixed loads and the cascode bias
set m3 [mos pmos 1 4 d1p pb vdd]
set m4 [mos pmos 1 4 d1n pb vdd]
row pmos [list $pbunit_d [mos pmos 1 4 pb pb vsp] $m3 $m4 $vdd_tap $m4 $m3 [mos pmos 1 4 vcas pb vsp] $pbunit_d]

# PMOS switches and park devices
row pmos [list \
    [mos pmos 2 0.13 nbd pd ib] [mos pmos 2 0.13 vsa pd vdd] [mos pmos 2 0.13 vsb pd vdd] \
    [mos pmos 1 0.13 vsp pd vdd] \
    [mos pmos 0.5 0.13 da pdb vdd] [mos pmos 0.5 0.13 db pdb vdd] $vdd_tap \
    [mos pmos 0.5 0.13 d1p pdb vdd] [mos pmos 0.5 0.13 d1n pdb vdd] \
    [mos pmos 0.5 0.13 pb pdb vdd] \
    [mos pmos 1 0.13 outp pdb vcm] [mos pmos 1 0.13 outn pdb vcm]]

# CMFB halves of the load and the CMFB diodes
set m3c [mos pmos 0.6 1.2 d1p da vdd]
set m4c [mos pmos 0.6 1.2 d1n da vdd]
set mda [mos pmos 0.6 1.2 da da vsa]
set mdb [mos pmos 0.6 1.2 db db vsb]
set pdummy [mos pmos 0.6 1.2 vdd vdd vdd]
row pmos [list $pdummy $mdb $mda $m3c $m4c $vdd_tap $m4c $m3c $mda $mdb $pdummy]

# CMFB pair mirrored about its tail, in the middle of the row
set mct [mos nmos 2 4 ctail nb vss]
set mca [mos nmos 5 2 da scm ctail]
set mcb [mos nmos 5 2 db vcm ctail]
set cdummy [mos nmos 5 2 vss vss vss]
row nmos [concat [list $cdummy] [abba 1 $mca $mcb] [list $vss_tap] [abba 1 $mca $mcb] [list $vss_tap $nbunit_d] \
    [list $mct $mct $mct $mct $nbunit_d $vss_tap] [abba 1 $mca $mcb] [list $vss_tap] [abba 1 $mca $mcb] [list $cdummy]]

# PLACEMENT
set y 0.0
set stubs {}
foreach row $rows {
    lassign $row kind items

    set x 1.0
    set reach 0.0
    set row_pins {}
    set placed {}
    foreach item $items {
        set width [item_width $item]
        set center [expr {$x + $width / 2.0}]
        lappend placed [list $item $center]
        foreach pin [item_pins $item $center] { lappend row_pins $pin }
        set reach [expr {max($reach, [item_reach $item])}]
        set x [expr {$x + $width + $unit_gap}]
    }

    set down_nets [lsort -unique [lmap pin $row_pins {expr {[lindex $pin 3] eq "down" ? [lindex $pin 0] : [continue]}}]]
    set up_nets [lsort -unique [lmap pin $row_pins {expr {[lindex $pin 3] eq "up" ? [lindex $pin 0] : [continue]}}]]

    # channel below
    set tracks {}
    set ty [expr {$y + $channel_margin}]
    foreach net $down_nets {
        dict set tracks $net $ty
        set ty [expr {$ty + $track_pitch}]
    }
    set origin [expr {$ty - $track_pitch + $channel_margin + $reach}]

    # channel above
    set up_tracks {}
    set ty [expr {$origin + $reach + $channel_margin}]
    foreach net $up_nets {
        dict set up_tracks $net $ty
        set ty [expr {$ty + $track_pitch}]
    }
    set y_end [expr {$ty - $track_pitch + $channel_margin}]
    set y [expr {$y_end + $row_gap}]

    puts [format "row of %s at y = %.2f um, up to x = %.2f um" $kind $origin [expr {$x - $unit_gap}]]

    # devices
    foreach entry $placed {
        lassign $entry item center
        draw_item $item $center $origin $kind
    }
    if {$kind eq "pmos"} {
        paint_box nwell 0.4 [expr {$origin - $reach + 0.3}] [expr {$x - $unit_gap + 0.6}] [expr {$origin + $reach - 0.3}]
    }

    foreach pin $row_pins {
        lassign $pin net px py dir layer
        set track [dict get [expr {$dir eq "up" ? $up_tracks : $tracks}] $net]
        lappend stubs [list $net $px [expr {$origin + $py}] $track $layer $dir]
    }
}

# STUBS
set cap_stacks {}
foreach stub $stubs {
    lassign $stub net x y1 y2 layer dir
    set s [expr {$dir eq "up" ? 1 : -1}]
    set end [expr {$y2 + $s * 0.15}]
    lappend track_use($net,$y2) $x
    switch $layer {
        m2 {
            paint_box metal2 [expr {$x - $stub_width / 2}] [expr {$dir eq "down" ? $y1 + 0.15 : $y1}] [expr {$x + $stub_width / 2}] $end
            paint_square via2 $x $y2 0.1
        }
        m5 {
            lappend cap_stacks [list $x $y2 $y2]

            # bottom plate tab
            paint_box metal5 [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] [expr {$y2 + $s * 0.5}]
            paint_square via4 $x $y2 0.1
            paint_square metal4 $x $y2 0.2
            paint_square via3 $x $y2 0.1
        }
        m6 {
            lappend cap_stacks [list $x $y2 $y2]

            # top plate tab, down to Metal3 through a via stack
            paint_box metal6 [expr {$x - 1.0}] $y1 [expr {$x + 1.0}] [expr {$y2 + 1.0}]
            paint_square via5 $x $y2 0.31
            paint_square metal5 $x $y2 0.6
            paint_square via4 $x $y2 0.1
            paint_square metal4 $x $y2 0.2
            paint_square via3 $x $y2 0.1
        }
    }
}

# TRACKS AND TRUNKS
set net_tracks {}
foreach key [array names track_use] {
    lassign [split $key ,] net ty
    dict lappend net_tracks $net [list $ty [tcl::mathfunc::min {*}$track_use($key)] [tcl::mathfunc::max {*}$track_use($key)]]
}

# Each trunk is placed just right of its own rightmost pin, shortest spans
# first, so that the tracks of the inner nodes stay short. Metal4 is used
# by nothing else but the capacitor via stacks, which are kept clear.
proc span_of {list} {
    set ys [lmap entry $list {lindex $entry 0}]
    return [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}

set trunked {}
foreach net [dict keys $net_tracks] {
    set list [dict get $net_tracks $net]
    if {[llength $list] > 1} {
        lassign [span_of $list] low high
        lappend trunked [list $net [expr {$high - $low}]]
    }
}

# The two halves of a differential net get neighbouring trunks.
proc partner {net} {
    if {[regexp {^(.*)p$} $net -> stem]} { return ${stem}n }
    if {[regexp {^(.*)n$} $net -> stem]} { return ${stem}p }
    return ""
}

proc free_x {x low high} {
    global trunks trunk_pitch
    set moved 1
    while {$moved} {
        set moved 0
        foreach trunk $trunks {
            lassign $trunk other_x other_low other_high
            if {abs($x - $other_x) < $trunk_pitch - 0.001 && $low < $other_high + 1.0 && $high > $other_low - 1.0} {
                set x [expr {$other_x + $trunk_pitch}]
                set moved 1
            }
        }
    }
    return $x
}

set trunks $cap_stacks
set trunk_at {}
foreach entry [lsort -real -index 1 $trunked] {
    set net [lindex $entry 0]
    if {[dict exists $trunk_at $net]} { continue }
    set group [list $net]
    set other [partner $net]
    if {$other ne "" && [lsearch -index 0 $trunked $other] >= 0} { lappend group $other }

    set tracks {}
    foreach member $group { lappend tracks {*}[dict get $net_tracks $member] }
    lassign [span_of $tracks] low high
    set trunk_x [expr {[tcl::mathfunc::max {*}[lmap track $tracks {lindex $track 2}]] + 1.0}]
    foreach member [lsort $group] {
        set trunk_x [free_x $trunk_x $low $high]
        lappend trunks [list $trunk_x $low $high]
        dict set trunk_at $member $trunk_x
    }
}

foreach net [lsort [dict keys $net_tracks]] {
    set list [dict get $net_tracks $net]
    if {[dict exists $trunk_at $net]} {
        set trunk_x [dict get $trunk_at $net]
        set ys {}
        foreach entry $list {
            lassign $entry ty x1 x2
            paint_box metal3 [expr {$x1 - 0.3}] [expr {$ty - $track_width / 2}] [expr {$trunk_x + 0.15}] [expr {$ty + $track_width / 2}]
            paint_square via3 $trunk_x $ty 0.1
            lappend ys $ty
        }
        paint_box metal4 [expr {$trunk_x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
            [expr {$trunk_x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
        set label_box [list [expr {$trunk_x - 0.15}] [tcl::mathfunc::min {*}$ys] [expr {$trunk_x + 0.15}] [tcl::mathfunc::min {*}$ys]]
        set label_layer metal4
    } else {
        lassign [lindex $list 0] ty x1 x2
        set x2 [expr {max($x2, $x1 + 0.6)}]
        paint_box metal3 [expr {$x1 - 0.3}] [expr {$ty - $track_width / 2}] [expr {$x2 + 0.3}] [expr {$ty + $track_width / 2}]
        set label_box [list $x1 $ty $x1 $ty]
        set label_layer metal3
    }
    dict set port_at $net [list $label_box $label_layer]
}

# PORTS
set index 1
foreach net {c1p c1n outp outn fbp fbn vcm ib pd pdb vdd vss} {
    lassign [dict get $port_at $net] label_box label_layer
    box {*}$label_box
    label $net c $label_layer
    port make $index
    incr index
}

# OUTPUT
select top cell
file mkdir [file dirname $out]
gds write $out
quit -noprompt
