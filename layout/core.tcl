# HERON core layout, drawn with the kit's device generators (magic -dnull -noconsole)

set out [expr {[info exists env(CORE_GDS)] ? $env(CORE_GDS) : "build/gds/core.gds"}]
set blocks [expr {[info exists env(CORE_BLOCKS)] ? $env(CORE_BLOCKS) : "latch"}]
set top [expr {[info exists env(CORE_CELL)] ? $env(CORE_CELL) : "core"}]

# routing grid
set track_pitch 0.8
set track_width 0.4
set stub_width 0.28
set riser_width 0.4

proc um {v} {
    return [format %.3fum [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc cut {level x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $level]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::via${level}_draw
}

# via1 on a source or drain column, its metal1 end caps along the column so
# that neighbouring columns 0.44 um apart keep their spacing
proc column_cut {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc label_at {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# devices

array set dev {}
array set made {}

proc generate {type args} {
    global made
    set key [list $type {*}$args]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
    }
    return $made($key)
}

proc mos {name type x y w l nf} {
    global dev
    set cell [generate $type w $w l $l nf $nf guard 0]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
    array set dev [list $name,x $x $name,y $y $name,w $w $name,l $l $name,nf $nf $name,kind mos]

    # gate pads of short devices are under the metal1 minimum area
    if {$l < 0.5} {
        foreach xf [fingers $name] {
            foreach side {1 -1} {
                set yp [expr {$y + $side * ($w / 2.0 + 0.275)}]
                rect m1 [expr {$xf - 0.18}] [expr {$yp - 0.13}] [expr {$xf + 0.18}] [expr {$yp + 0.13}]
            }
        }
    }
}

# res_high_po segment, body vertical, one head at each end
proc res {name width x y l} {
    global dev
    set type [dict get {0.35 res_high_po_0p35 0.69 res_high_po_0p69 1.41 res_high_po_1p41} $width]
    set cell [generate $type w $width l $l guard 0]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
    array set dev [list $name,x $x $name,y $y $name,w $width $name,l $l $name,kind res]
}

# x of every source/drain column: even columns are d, odd are s
proc columns {name which} {
    global dev
    set pitch [expr {$dev($name,l) + 0.29}]
    set x0 [expr {$dev($name,x) - $dev($name,nf) * $pitch / 2.0}]
    set xs {}
    for {set k 0} {$k <= $dev($name,nf)} {incr k} {
        if {$which eq "all" || ($which eq "d" && $k % 2 == 0) || ($which eq "s" && $k % 2 == 1)} {
            lappend xs [expr {$x0 + $k * $pitch}]
        }
    }
    return $xs
}

proc fingers {name} {
    global dev
    set pitch [expr {$dev($name,l) + 0.29}]
    set x0 [expr {$dev($name,x) - $dev($name,nf) * $pitch / 2.0}]
    set xs {}
    for {set k 0} {$k < $dev($name,nf)} {incr k} {
        lappend xs [expr {$x0 + ($k + 0.5) * $pitch}]
    }
    return $xs
}

# channels of horizontal met3 tracks, listed bottom up

array set chan {}
array set span {}

proc channel {name y0 nets} {
    global chan track_pitch
    set i 0
    foreach net $nets {
        if {$net ne "-"} {
            set chan($name,$net) [expr {$y0 + $i * $track_pitch}]
        }
        incr i
    }
    set chan($name,top) [expr {$y0 + ($i - 1) * $track_pitch}]
}

proc track {ch net} {
    global chan
    if {![info exists chan($ch,$net)]} {
        error "no track for $net in channel $ch"
    }
    return $chan($ch,$net)
}

proc reach {ch net x} {
    global span
    lappend span($ch,$net) $x
}

# every strap is kept, to find two nets that touch on one layer
set straps {}

proc strap {layer net x1 y1 x2 y2} {
    global straps
    lappend straps [list $layer $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    rect $layer $x1 $y1 $x2 $y2
}

proc check_straps {} {
    global straps
    set space {m2 0.14 m3 0.3 m4 0.3}
    set found 0
    set n [llength $straps]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $straps $i] layer net ax1 ay1 ax2 ay2
        set gap [dict get $space $layer]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $straps $j] layer2 net2 bx1 by1 bx2 by2
            if {$layer2 ne $layer || $net2 eq $net} continue
            if {$bx1 < $ax2 + $gap && $ax1 < $bx2 + $gap && $by1 < $ay2 + $gap && $ay1 < $by2 + $gap} {
                puts "strap clash on $layer: $net ($ax1 $ay1 $ax2 $ay2) and $net2 ($bx1 $by1 $bx2 $by2)"
                incr found
            }
        }
    }
    return $found
}

# met2 stub from a via1 at (x, y) to the track
proc stub {ch net x y {column 0}} {
    global stub_width
    set yt [track $ch $net]
    if {$column} {
        column_cut $x $y
    } else {
        cut 1 $x $y
    }
    set pad [expr {$yt > $y ? 0.19 : -0.19}]
    strap m2 $net [expr {$x - $stub_width / 2}] [expr {$y - $pad}] [expr {$x + $stub_width / 2}] [expr {$yt + $pad}]
    cut 2 $x $yt
    reach $ch $net $x
}

# join a device terminal (d, s, g, or a resistor's t and b heads) to its net's track
proc link {name term ch net} {
    global dev
    set yt [track $ch $net]
    set up [expr {$yt > $dev($name,y)}]
    if {$dev($name,kind) eq "res"} {
        set head [expr {$dev($name,l) / 2.0 + 1.0}]
        set y [expr {$term eq "t" ? $dev($name,y) + $head : $dev($name,y) - $head}]
        stub $ch $net $dev($name,x) $y
        return
    }
    set hw [expr {$dev($name,w) / 2.0}]
    if {$term eq "g"} {
        set yp [expr {$dev($name,y) + ($up ? 1 : -1) * ($hw + 0.275)}]
        set xs [fingers $name]
        if {[llength $xs] > 1} {
            set pad [expr {max(0.145, ($dev($name,l) - 0.16) / 2.0 + 0.08)}]
            rect m1 [expr {[lindex $xs 0] - $pad}] [expr {$yp - 0.115}] \
                [expr {[lindex $xs end] + $pad}] [expr {$yp + 0.115}]
        }
        set xm [lindex $xs [expr {[llength $xs] / 2}]]
        stub $ch $net $xm $yp
        return
    }
    set y [expr {$dev($name,y) + ($up ? 1 : -1) * ($hw - 0.18)}]
    foreach x [columns $name $term] {
        stub $ch $net $x $y 1
    }
}

# met4 riser joining one net's tracks in several channels
proc riser {net x chans} {
    global riser_width
    set ys {}
    foreach ch $chans {
        set y [track $ch $net]
        lappend ys $y
        cut 3 $x $y
        reach $ch $net $x
    }
    set ys [lsort -real $ys]
    strap m4 $net [expr {$x - $riser_width / 2}] [expr {[lindex $ys 0] - 0.2}] \
        [expr {$x + $riser_width / 2}] [expr {[lindex $ys end] + 0.2}]
}

proc draw_tracks {} {
    global span chan track_width
    foreach key [array names span] {
        set xs [lsort -real $span($key)]
        set y $chan($key)
        strap m3 [lindex [split $key ,] 1] [expr {[lindex $xs 0] - 0.25}] [expr {$y - $track_width / 2}] \
            [expr {[lindex $xs end] + 0.25}] [expr {$y + $track_width / 2}]
    }
}

# guard rings, given by the centre line of their contacts

proc ring_metal {x1 y1 x2 y2} {
    foreach {ax ay bx by} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        if {$ay == $by} {
            rect mcon [expr {$ax + 0.3}] [expr {$ay - 0.085}] [expr {$bx - 0.3}] [expr {$ay + 0.085}]
            rect m1 [expr {$ax - 0.145}] [expr {$ay - 0.115}] [expr {$bx + 0.145}] [expr {$ay + 0.115}]
        } else {
            rect mcon [expr {$ax - 0.085}] [expr {$ay + 0.3}] [expr {$ax + 0.085}] [expr {$by - 0.3}]
            rect m1 [expr {$ax - 0.115}] [expr {$ay - 0.145}] [expr {$ax + 0.115}] [expr {$by + 0.145}]
        }
    }
}

proc ptap_ring {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::subconn_guard_draw
    ring_metal $x1 $y1 $x2 $y2
}

proc ntap_ring {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::nwell_draw
    rect nwell $x1 $y1 $x2 $y2
    ring_metal $x1 $y1 $x2 $y2
}

# a ring side joined to a track at x
proc ring_link {x y ch net} {
    stub $ch $net $x $y
}

cellname create $top
load $top
box values 0 0 0 0

# arming and hit latches with the HIT driver, on VDDD

set latch_sizes {
    MA1 {2 0.5}  MA2 {2 0.5}  MA3 {2 0.5}  MA4 {2 0.5}
    MH1 {2 1}    MH2 {2 1}    MH3 {2 0.5}  MH4 {2 0.5}  MH5 {2 0.5}
    MB1 {1 0.5}  MB2 {2 1}    MD1 {1.5 0.75}  MD2 {6 3}
}

# each device: gate, pmos drain and source, nmos drain and source
set latch_nets {
    MA1 {ARMT  arm_x VDDD   arm_n VSS}
    MA2 {arm_q arm_n arm_x  arm_n VSS}
    MA3 {CLR   arm_y VDDD   arm_q VSS}
    MA4 {arm_n arm_q arm_y  arm_q VSS}
    MH1 {ZCO   hit_z VDDD   hit_n hit_w}
    MH2 {arm_q hit_z VDDD   hit_w VSS}
    MH3 {hit_q hit_n hit_z  hit_n VSS}
    MH4 {CLR   hit_y VDDD   hit_q VSS}
    MH5 {hit_n hit_q hit_y  hit_q VSS}
    MB1 {arm_q arm_b VDDD   arm_b VSS}
    MB2 {arm_b ARM VDDD     ARM VSS}
    MD1 {hit_q hit_b VDDD   hit_b VSS}
    MD2 {hit_b HIT VDDD     HIT VSS}
}

proc draw_latch {x0 y0} {
    global latch_sizes latch_nets track_pitch

    set bottom {VSS arm_n arm_q hit_n hit_w hit_q arm_b ARM hit_b HIT}
    set middle {VDDD arm_x arm_n arm_y arm_q hit_z hit_n hit_y hit_q arm_b ARM hit_b HIT ARMT CLR ZCO}
    set top {ARMT arm_q CLR arm_n ZCO hit_q hit_n arm_b hit_b}

    channel latch_bottom $y0 $bottom
    set ring_n1 [expr {$y0 + [llength $bottom] * $track_pitch}]
    set yn [expr {$ring_n1 + 2.9}]
    set ring_n2 [expr {$yn + 2.9}]
    set ym [expr {$ring_n2 + 1.0}]
    channel latch_middle $ym $middle
    set ring_p1 [expr {$ym + [llength $middle] * $track_pitch + 0.2}]
    set yp [expr {$ring_p1 + 4.4}]
    set ring_p2 [expr {$yp + 4.4}]
    channel latch_top [expr {$ring_p2 + 1.0}] $top

    set x [expr {$x0 + 1.6}]
    foreach {name size} $latch_sizes {
        lassign $size wp wn
        lassign [dict get $latch_nets $name] gate pd ps nd ns
        mos ${name}P pfet_01v8 $x $yp $wp 0.15 1
        mos ${name}N nfet_01v8 [expr {$x + 0.7}] $yn $wn 0.15 1
        link ${name}P g latch_top $gate
        link ${name}P d latch_middle $pd
        link ${name}P s latch_middle $ps
        link ${name}N g latch_middle $gate
        link ${name}N d latch_bottom $nd
        link ${name}N s latch_bottom $ns
        set x [expr {$x + 1.4}]
    }
    set x1 [expr {$x + 0.5}]

    ptap_ring $x0 $ring_n1 $x1 $ring_n2
    ntap_ring $x0 $ring_p1 $x1 $ring_p2
    ring_link [expr {$x0 + 0.7}] $ring_n1 latch_bottom VSS
    ring_link [expr {$x0 + 0.7}] $ring_p1 latch_middle VDDD

    # risers between the three channels
    set rx [expr {$x1 + 0.8}]
    foreach {net chans} {
        arm_n {latch_bottom latch_middle latch_top}
        arm_q {latch_bottom latch_middle latch_top}
        hit_n {latch_bottom latch_middle latch_top}
        hit_q {latch_bottom latch_middle latch_top}
        arm_b {latch_bottom latch_middle latch_top}
        hit_b {latch_bottom latch_middle latch_top}
        ARM {latch_bottom latch_middle}
        HIT {latch_bottom latch_middle}
        ARMT {latch_middle latch_top}
        CLR {latch_middle latch_top}
        ZCO {latch_middle latch_top}
    } {
        riser $net $rx $chans
        set rx [expr {$rx + 0.8}]
    }
}

if {"latch" in $blocks} {
    draw_latch 0 0
}

draw_tracks
set clashes [check_straps]

# ports
proc port {name ch} {
    global span
    label_at $name metal3 [lindex [lsort -real $span($ch,$name)] 0] [track $ch $name]
}
if {$blocks eq "latch"} {
    foreach {name ch} {ARMT latch_top CLR latch_top ZCO latch_top ARM latch_bottom HIT latch_bottom VDDD latch_middle VSS latch_bottom} {
        port $name $ch
    }
}

select top cell
puts "core bbox [box values]"
drc style drc(full)
drc check
drc catchup
set errors [drc listall count total]
puts "magic drc: $errors"
puts "strap clashes: $clashes"
if {$errors > 0} {
    puts [drc listall why]
}
file mkdir [file dirname $out]
gds write $out
quit -noprompt
