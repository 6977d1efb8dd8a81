# HERON core layout, drawn with the kit's device generators (magic -dnull -noconsole)

set out build/gds/core.gds

# routing grid
set track_pitch 0.8
set track_width 0.4
set stub_width 0.28
set riser_width 0.4

# A half-grid edge must round up even when float error leaves it just under
# the half, or a via cut comes out 0.255 um tall.
proc um {v} {
    return [format %.3fum [expr {round($v * 200.0 + 1e-6) / 200.0}]]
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

# x of every source/drain column: even columns are d, odd are s
proc columns {name which} {
    global dev
    set pitch [expr {$dev($name,l) + 0.29}]
    set x0 [expr {$dev($name,x) - $dev($name,nf) * $pitch / 2.0}]
    set xs {}
    for {set k 0} {$k <= $dev($name,nf)} {incr k} {
        if {($which eq "d" && $k % 2 == 0) || ($which eq "s" && $k % 2 == 1)} {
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

# Block nets are scoped by the block's name; nets between blocks keep theirs.
set shared {SHOUT VBL VTH CLR ZPRE ZFAST ZHOLD ARM HIT ZREF VDDA VDDD VSS ARMT ZCO}
set scope ""
set renamed {}

proc net_of {net} {
    global shared scope renamed
    if {$net in $shared} {
        return $net
    }
    if {[dict exists $renamed $net]} {
        return [dict get $renamed $net]
    }
    return ${scope}_$net
}

# channels of horizontal met3 tracks, listed bottom up

array set chan {}
array set span {}

# A net named twice gets a shield track for each further name: it runs the
# whole width of the channel and is joined only at its riser. Nets joined by
# a bar (a2|pb) share one track height and must not overlap along it.
proc channel {name y0 nets} {
    global chan track_pitch column chan_column shields
    set chan_column($name) $column
    set i 0
    foreach entry $nets {
        set y [expr {$y0 + $i * $track_pitch}]
        foreach net [split $entry |] {
            set net [net_of $net]
            if {[info exists chan($name,$net)]} {
                lappend shields($name,$net) $y
            } else {
                set chan($name,$net) $y
            }
        }
        incr i
    }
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

proc record {layer net x1 y1 x2 y2} {
    global straps
    lappend straps [list $layer $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

proc strap {layer net x1 y1 x2 y2} {
    record $layer $net $x1 $y1 $x2 $y2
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
    set dir [expr {$yt > $y ? 1 : -1}]
    rect m2 [expr {$x - $stub_width / 2}] [expr {$y - 0.13 * $dir}] [expr {$x + $stub_width / 2}] [expr {$yt + 0.13 * $dir}]
    record m2 $net [expr {$x - $stub_width / 2}] [expr {$y - 0.18 * $dir}] [expr {$x + $stub_width / 2}] [expr {$yt + 0.18 * $dir}]
    cut 2 $x $yt
    reach $ch $net $x
}

# join a device terminal (d, s, g, or a resistor's t and b heads) to its net's track
proc link {name term ch net} {
    global dev
    set net [net_of $net]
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
    global riser_width shields
    set ys {}
    foreach ch $chans {
        set y [track $ch $net]
        lappend ys $y
        cut 3 $x $y
        reach $ch $net $x
        if {[info exists shields($ch,$net)]} {
            foreach y $shields($ch,$net) {
                lappend ys $y
                cut 3 $x $y
            }
        }
    }
    set ys [lsort -real $ys]
    strap m4 $net [expr {$x - $riser_width / 2}] [expr {[lindex $ys 0] - 0.2}] \
        [expr {$x + $riser_width / 2}] [expr {[lindex $ys end] + 0.2}]
}

# A fast net gets its riser beside its own devices instead of in the field,
# so that its tracks end there.
set local_nets {}

proc local_riser {net x chans} {
    global local_nets
    set net [net_of $net]
    if {$net ne "VSS"} {
        lappend local_nets $net
    }
    riser $net $x $chans
}

# tracks that leave their channel's column, left out of its shields' extent
set through {}

# VBL shields ZREF on both sides, so its own track runs the channel's width too.
set full_width {VBL}

proc channel_extent {ch} {
    global span through
    set xs {}
    foreach other [array names span $ch,*] {
        if {$other in $through} continue
        lappend xs {*}$span($other)
    }
    set xs [lsort -real $xs]
    return [list [lindex $xs 0] [lindex $xs end]]
}

proc draw_tracks {} {
    global span chan track_width shields full_width
    foreach key [array names span] {
        lassign [split $key ,] ch net
        set xs $span($key)
        if {$net in $full_width} {
            lappend xs {*}[channel_extent $ch]
        }
        set xs [lsort -real $xs]
        set y $chan($key)
        strap m3 $net [expr {[lindex $xs 0] - 0.35}] [expr {$y - $track_width / 2}] \
            [expr {[lindex $xs end] + 0.35}] [expr {$y + $track_width / 2}]
    }
    foreach key [array names shields] {
        lassign [split $key ,] ch net
        lassign [channel_extent $ch] x1 x2
        foreach y $shields($key) {
            strap m3 $net [expr {$x1 - 0.35}] [expr {$y - $track_width / 2}] \
                [expr {$x2 + 0.35}] [expr {$y + $track_width / 2}]
        }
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

# rows and channels are stacked bottom up from a cursor

set cursor 0

proc channel_here {name nets} {
    global cursor track_pitch
    channel $name [expr {$cursor + 0.5}] $nets
    set cursor [expr {$cursor + 1.0 + ([llength $nets] - 1) * $track_pitch}]
}

# transistors left to right in a guard ring; a pmos row gets its n-well.
# A spec may end in the device's centre, to line it up with a row above.
proc mos_row {x0 specs {gap 0.8}} {
    global cursor
    set h 0
    foreach spec $specs {
        set h [expr {max($h, [lindex $spec 2])}]
    }
    set half [expr {$h / 2.0 + 0.5}]
    set ring_lo [expr {$cursor + 0.3}]
    set y [expr {$ring_lo + 0.7 + $half}]
    set x [expr {$x0 + 1.0}]
    foreach spec $specs {
        lassign $spec name type w l nf centre
        set width [expr {$nf * ($l + 0.29) + 0.29}]
        if {$centre ne ""} {
            set x [expr {$centre - $width / 2.0}]
        }
        mos $name $type [expr {$x + $width / 2.0}] $y $w $l $nf
        set x [expr {$x + $width + $gap}]
    }
    set x1 [expr {$x - $gap + 1.0}]
    set ring_hi [expr {$y + $half + 0.7}]
    if {[string match pfet* [lindex $specs 0 1]]} {
        ntap_ring $x0 $ring_lo $x1 $ring_hi
    } else {
        ptap_ring $x0 $ring_lo $x1 $ring_hi
    }
    set cursor [expr {$ring_hi + 0.3}]
    return [list $x0 $ring_lo $x1 $ring_hi]
}

# centres that mos_row gives a row's devices
proc row_centres {x0 specs {gap 0.8}} {
    set x [expr {$x0 + 1.0}]
    set centres {}
    foreach spec $specs {
        lassign $spec name type w l nf
        set width [expr {$nf * ($l + 0.29) + 0.29}]
        lappend centres [expr {$x + $width / 2.0}]
        set x [expr {$x + $width + $gap}]
    }
    return $centres
}

# ring joined to its supply track in the channel below, or above from its top edge
proc tie_ring {ring ch net {edge bottom}} {
    lassign $ring x0 y0 - y1
    if {$edge eq "top"} {
        set y0 $y1
    }
    stub $ch [net_of $net] [expr {$x0 + 0.5}] $y0
}

# res_high_po segments side by side, drawn as one array by the generator
proc res_row {x0 width l names} {
    global cursor dev
    set n [llength $names]
    set pitch [expr {$width + 0.48}]
    set y [expr {$cursor + 0.5 + $l / 2.0 + 2.3}]
    set xc [expr {$x0 + 1.0 + $n * $pitch / 2.0}]
    set type [dict get {0.35 res_high_po_0p35 0.69 res_high_po_0p69 1.41 res_high_po_1p41} $width]
    set cell [generate $type w $width l $l nx $n guard 0]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $xc] [um $y]
    set i 0
    foreach name $names {
        set x [expr {$xc + ($i - ($n - 1) / 2.0) * $pitch}]
        array set dev [list $name,x $x $name,y $y $name,w $width $name,l $l $name,kind res]
        incr i
    }
    set cursor [expr {$y + $l / 2.0 + 2.3 + 0.5}]
}

# res_high_po arrays side by side in one band, each given as {x0 width length names}
proc res_band {arrays} {
    global cursor
    set base $cursor
    set top $cursor
    foreach array $arrays {
        set cursor $base
        res_row {*}$array
        set top [expr {max($top, $cursor)}]
    }
    set cursor $top
}

# transistor rows side by side in one band, each given as {x0 specs}; returns their rings
proc mos_band {rows} {
    global cursor
    set base $cursor
    set top $cursor
    set rings {}
    foreach row $rows {
        set cursor $base
        lappend rings [mos_row {*}$row]
        set top [expr {max($top, $cursor)}]
    }
    set cursor $top
    return $rings
}

# cap_mim_m3_1 above the cursor; both plates are reached on met4 from a channel
# below, the top plate at its centre and the bottom plate at its right-hand strip
proc mim {name x0 size} {
    global cursor dev
    set y [expr {$cursor + 1.6 + $size / 2.0 + 0.2}]
    set x [expr {$x0 + 1.0 + $size / 2.0}]
    set cell [generate cap_mim_m3_1 w $size l $size]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
    array set dev [list $name,x $x $name,y $y $name,size $size $name,kind mim]
    set cursor [expr {$y + $size / 2.0 + 0.5}]
}

proc cap_tap {name plate ch net} {
    global dev riser_width
    set net [net_of $net]
    set half [expr {$dev($name,size) / 2.0}]
    set x [expr {$plate eq "top" ? $dev($name,x) : $dev($name,x) + $half + 0.67}]
    set yt [track $ch $net]
    cut 3 $x $yt
    reach $ch $net $x
    strap m4 $net [expr {$x - $riser_width / 2}] [expr {$yt - 0.2}] \
        [expr {$x + $riser_width / 2}] [expr {$dev($name,y) - $half + 1.0}]
}

# terminal table: device, then pairs of terminal and net, all into one channel
proc wire {ch table} {
    foreach {name pins} $table {
        foreach {term net} $pins {
            link $name $term $ch $net
        }
    }
}

# arming comparator, SHOUT against VTH
# Each entry is one drawn unit {w l nf}.

set arm_sizes {
    MB    {5 2 1}
    MT1   {7.5 2 4}
    MT2   {5 2 2}
    M1    {10 1 2}
    M2    {4 1 1}
    M5    {2 1 1}
    M3    {4 0.5 1}
    M4    {4 0.5 2}
    MI1N  {0.5 0.15 1}
    MI2N  {1 0.15 1}
    MI1P  {1 0.15 1}
    MI2P  {2 0.15 1}
}
set arm_res_length 16.5

# a device for mos_row: its name, type, and the sizes of one entry of a size table, with an
# optional centre
proc sized {table name size type {centre ""}} {
    upvar #0 $table sizes
    return [list $name $type {*}[dict get $sizes $size] {*}$centre]
}

proc arm_spec {args} { sized arm_sizes {*}$args }

proc draw_arm {x0} {
    global dev arm_res_length
    set n nfet_01v8
    set lvt nfet_01v8_lvt
    set p pfet_01v8

    # bias and both tails, every terminal down
    channel_here arm_bias_sd {VSS IB tail1 tail2}
    set ring [mos_row $x0 [list \
        [arm_spec armMB MB $n] [arm_spec armMT1 MT1 $n] [arm_spec armMT2 MT2 $n]]]
    tie_ring $ring arm_bias_sd VSS
    wire arm_bias_sd {
        armMB {d IB s VSS g IB} armMT1 {d tail1 s VSS g IB} armMT2 {d tail2 s VSS g IB}
    }

    # The second stage sits under the input pair: its pmos row with gates
    # down, then its nmos row upside down over it, each nmos drain on the same
    # column as its pmos partner's, so both rows' drains meet in one channel.
    set pair [list \
        [arm_spec armD1 M1 $lvt] [arm_spec armM1P1 M1 $lvt] [arm_spec armM1N1 M1 $lvt] \
        [arm_spec armMCN M1 $lvt] [arm_spec armMCP M1 $lvt] \
        [arm_spec armM1N2 M1 $lvt] [arm_spec armM1P2 M1 $lvt] [arm_spec armD2 M1 $lvt]]
    lassign [row_centres $x0 $pair] - - - xcn xcp
    set x2n $xcn
    set x2p $xcp
    set x4n [expr {$x2n - 3.25}]
    set x4p [expr {$x2p + 2.3}]
    set xi1 [expr {$x4p + 3.2}]
    set xi2 [expr {$xi1 + 1.6}]

    channel_here arm_pmos_g {VDDA pn|pp|cmp VDDA armb}
    set ring [mos_row $x0 [list \
        [arm_spec armM4N M4 $p $x4n] [arm_spec armM3N M3 $p [expr {$x2n - 0.25}]] \
        [arm_spec armM3P M3 $p [expr {$x2p - 0.25}]] [arm_spec armM4P M4 $p $x4p] \
        [arm_spec armMI1P MI1P $p $xi1] [arm_spec armMI2P MI2P $p $xi2]]]
    tie_ring $ring arm_pmos_g VDDA
    wire arm_pmos_g {
        armM3P {g pp} armM3N {g pn} armM4P {g pp} armM4N {g pn} armMI1P {g cmp} armMI2P {g armb}
    }

    # pmos-only nets lie below the shared drains and nmos-only nets above them
    channel_here arm_stage_d {VDDA ARMT VDDA pn|pp|cmp|armb VSS nmir VSS tail2}
    set ring [mos_row $x0 [list \
        [arm_spec armM5A M5 $n [expr {$x4n + 0.645}]] [arm_spec armM2N M2 $n $x2n] \
        [arm_spec armM2P M2 $n $x2p] [arm_spec armM5B M5 $n [expr {$x4p + 0.645}]] \
        [arm_spec armMI1N MI1N $n $xi1] [arm_spec armMI2N MI2N $n $xi2]]]
    tie_ring $ring arm_stage_d VSS
    wire arm_stage_d {
        armM3P {d pp s VDDA} armM3N {d pn s VDDA} armM4P {d VDDA s cmp} armM4N {d VDDA s nmir}
        armMI1P {d armb s VDDA} armMI2P {d ARMT s VDDA}
        armM2P {d pp s tail2} armM2N {d pn s tail2} armM5A {d nmir s VSS g nmir}
        armM5B {d cmp s VSS g nmir} armMI1N {d armb s VSS} armMI2N {d ARMT s VSS}
    }

    # input pair: ABBA with the neutralization devices in the middle, each
    # second-stage gate under the neutralization device of its own net
    channel_here arm_pair_sd {cmp|armb VSS n1 VSS p1 VSS tail1}
    set ring [mos_row $x0 $pair]
    tie_ring $ring arm_pair_sd VSS
    channel_here arm_pair_g {VSS SHOUT VSS VTH VSS}
    wire arm_pair_sd {
        armD1 {d VSS s VSS} armD2 {d VSS s VSS}
        armM1P1 {d tail1 s p1} armM1P2 {d tail1 s p1} armM1N1 {d tail1 s n1} armM1N2 {d tail1 s n1}
        armMCP {d n1 s n1} armMCN {d p1 s p1}
        armM2P {g n1} armM2N {g p1} armMI1N {g cmp} armMI2N {g armb}
    }
    wire arm_pair_g {
        armD1 {g VSS} armD2 {g VSS} armM1P1 {g SHOUT} armM1P2 {g SHOUT} armMCP {g SHOUT}
        armM1N1 {g VTH} armM1N2 {g VTH} armMCN {g VTH}
    }

    # loads, two segments a side, interdigitated, over the middle of the pair
    set xm [expr {($xcn + $xcp) / 2.0}]
    channel_here arm_load_b {VSS n1 VDDA p1 VSS}
    res_row [expr {$xm - 3.49}] 0.35 $arm_res_length {armRD1 armR1P1 armR1N1 armR1N2 armR1P2 armRD2}
    channel_here arm_load_t {VSS p_mid n_mid}
    wire arm_load_b {
        armRD1 {b VSS} armRD2 {b VSS} armR1P1 {b VDDA} armR1N1 {b VDDA} armR1P2 {b p1} armR1N2 {b n1}
    }
    wire arm_load_t {
        armRD1 {t VSS} armRD2 {t VSS} armR1P1 {t p_mid} armR1P2 {t p_mid} armR1N1 {t n_mid} armR1N2 {t n_mid}
    }

    # local risers, a VSS riser between p1 and n1
    local_riser p1 [expr {$xm - 0.8}] {arm_pair_sd arm_load_b}
    local_riser VSS $xm {arm_pair_sd arm_pair_g arm_load_b}
    local_riser n1 [expr {$xm + 0.8}] {arm_pair_sd arm_load_b}
    local_riser pn [expr {$x2n - 1.15}] {arm_pmos_g arm_stage_d}
    local_riser pp [expr {$x2p + 0.65}] {arm_pmos_g arm_stage_d}
    local_riser cmp [expr {$xi1 - 1.3}] {arm_pmos_g arm_stage_d arm_pair_sd}
    local_riser armb [expr {$xi2 + 0.8}] {arm_pmos_g arm_stage_d arm_pair_sd}
    local_riser tail1 [expr {$x0 + 1.0}] {arm_bias_sd arm_pair_sd}
    local_riser tail2 [expr {$x0 + 1.8}] {arm_bias_sd arm_stage_d}
}

# zero-crossing comparator, SHOUT against the held reference ZREF
# Each entry is one drawn unit {w l nf}; pairs drawn as ABBA have two units a side.

set zc_sizes {
    MB    {10 2 1}
    MT1   {20 2 3}
    MT2   {20 2 4}
    MT3   {20 2 4}
    MT4   {20 2 3}
    M1    {10 1 4}
    M2A   {4 0.5 2}
    M2B   {4.225 0.5 2}
    M3    {3 0.15 1}
    MS    {3 0.15 1}
    M4    {2 0.35 1}
    MK    {1 2 1}
    M7    {3 0.5 2}
    MEN   {0.5 0.15 1}
    MI1N  {0.5 0.15 1}
    MI2N  {1 0.15 1}
    MENP  {1 0.15 1}
    M5    {6 0.35 4}
    MI1P  {1 0.15 1}
    MI2P  {2 0.15 1}
    MSW   {0.42 0.15 1}
    MSR   {0.42 20 1}
    MBLP  {1 0.15 1}
    MBLN  {0.5 0.15 1}
}
set zc_load1_length 15.3
set zc_load2_length 12.715
set zc_degen_length 13.085

# the reference loop: slow and fast integrators, their bias, switches and precharge
set loop_sizes {
    MRN   {1 10 1}
    MFT   {2 10 1}
    MRD   {3.5 8 1}
    MST   {1 8 1}
    MSI   {2 8 1}
    MSM   {4 6 1}
    MSC   {2 2 1}
    MFI   {8 2 1}
    MFM   {8 1 1}
    MFS1  {0.84 0.15 1}
    MFSX  {0.6 0.15 1}
    MFSY  {0.42 0.15 1}
    MFS3  {0.42 0.15 1}
    MFIN  {0.5 0.15 1}
    MPIN  {0.5 0.15 1}
    MPRN  {1 0.15 1}
    MRP   {10 4 1}
    MRS   {1 4 1}
    MSL   {20 8 1}
    MSO   {4 8 1}
    MFL   {4 2 2}
    MFO   {4 2 1}
    MPRP  {1 0.15 1}
    MPIP  {1 0.15 1}
    MFIP  {1 0.15 1}
    MUTR  {0.42 0.15 1}
    MUTI  {1 16 1}
    MUTC  {3 3 1}
    MUTP  {1 0.15 1}
    MUTN  {0.5 0.15 1}
    MUSW  {0.42 0.15 1}
    MUPS  {1 8 1}
    MUPB  {1 2 1}
    MUF   {5 0.15 1}
    MUCAP {4 4 1}
    MUPD  {12.25 8 2}
    MUMI  {4.85 2 1}
    MUCI  {5.3 2 1}
    MUMD  {4 6 1}
    MUCD  {2 2 1}
    MUMB  {4.5 1 12}
    MUCB  {5 1 3}
}
set zref_cap_size 38.7

proc zc_spec {args} { sized zc_sizes {*}$args }
proc loop_spec {args} { sized loop_sizes {*}$args }

proc draw_zc {x0} {
    global dev cursor zc_load1_length zc_load2_length zc_degen_length
    set n nfet_01v8
    set lvt nfet_01v8_lvt
    set p pfet_01v8

    # bias mirror and the three tails
    channel_here zc_bias_sd {VSS IB tail1 steer tail3 degen tail4}
    set ring [mos_row $x0 [list \
        [zc_spec zcMB MB $n] [zc_spec zcMT1 MT1 $n] [zc_spec zcMT2 MT2 $n] \
        [zc_spec zcMT3 MT3 $n] [zc_spec zcMT4 MT4 $n]]]
    tie_ring $ring zc_bias_sd VSS
    channel_here zc_bias_g {IB}
    wire zc_bias_sd {
        zcMB {d IB s VSS} zcMT1 {d tail1 s VSS} zcMT2 {d steer s VSS}
        zcMT3 {d tail3 s degen} zcMT4 {d tail4 s VSS}
    }
    wire zc_bias_g {zcMB {g IB} zcMT1 {g IB} zcMT2 {g IB} zcMT3 {g IB} zcMT4 {g IB}}

    # first-stage pair, ABBA with dummies, gates down and drains up to the loads
    channel_here zc_pair_g {VSS SHOUT VSS VBL ZREF VBL}
    set ring [mos_row $x0 [list \
        [zc_spec zcD1 M1 $lvt] [zc_spec zcM1P1 M1 $lvt] [zc_spec zcM1N1 M1 $lvt] \
        [zc_spec zcM1N2 M1 $lvt] [zc_spec zcM1P2 M1 $lvt] [zc_spec zcD2 M1 $lvt]]]
    tie_ring $ring zc_pair_g VSS
    channel_here zc_pair_sd {VSS p1 VSS n1 VSS tail1}
    wire zc_pair_sd {
        zcD1 {d VSS s VSS} zcD2 {d VSS s VSS}
        zcM1P1 {d tail1 s p1} zcM1P2 {d tail1 s p1} zcM1N1 {d tail1 s n1} zcM1N2 {d tail1 s n1}
    }
    wire zc_pair_g {
        zcD1 {g VSS} zcD2 {g VSS} zcM1P1 {g SHOUT} zcM1P2 {g SHOUT} zcM1N1 {g ZREF} zcM1N2 {g ZREF}
    }

    # Bias resistors of the fast inputs, side by side under the load channel,
    # every terminal up. The p1 and n1 ends sit just past those nets' last
    # stubs, so neither track grows by more than about 5 um.
    set resistor_ring [mos_row $x0 [list [zc_spec zcMFRN MSR $p [expr {$x0 + 11.6}]] \
        [zc_spec zcMFRP MSR $p [expr {$x0 + 33.5}]]]]

    # loads of both stages (ABBA) with the loop's input switches between them,
    # and the Widlar degeneration
    channel_here zc_load_b {VSS p1_filter n1_filter p1_fast n1_fast degen a_mid b_mid VSS n1 VDDA p1 VSS}
    tie_ring $resistor_ring zc_load_b VDDA
    set base $cursor
    # Each side's two switches face each other across its p1 or n1 column. The
    # n1 pair comes first, because p1's riser is nearer the row.
    set ring [mos_row [expr {$x0 + 14.0}] [list \
        [zc_spec zcMSWN MSW $p] [zc_spec zcMFWN MSW $p] [zc_spec zcMFWP MSW $p] [zc_spec zcMSWP MSW $p]]]
    tie_ring $ring zc_load_b VDDA
    set top $cursor
    set cursor $base
    # the fast inputs' shorting switch, where their tracks pass on the way to the field
    set ring [mos_row [expr {$x0 + 39.2}] [list [zc_spec zcMFWS MSW $p]]]
    tie_ring $ring zc_load_b VDDA
    set cursor $base
    res_band [list \
        [list [expr {$x0 + 5.0}] 0.69 $zc_load1_length {zcRD1 zcR1P1 zcR1N1 zcR1N2 zcR1P2 zcRD2}] \
        [list [expr {$x0 + 21.2}] 0.69 $zc_load2_length {zcRD3 zcR2A1 zcR2B1 zcR2B2 zcR2A2 zcRD4}] \
        [list [expr {$x0 + 29.6}] 1.41 $zc_degen_length {zcRD5 zcRG1 zcRG2 zcRD6}]]
    set cursor [expr {max($cursor, $top)}]
    channel_here zc_load_t {VSS b2 VSS a2 VSS p_mid n_mid VDDA degen_mid|en_filt|ZFAST fast_b}
    wire zc_load_b {
        zcMFRN {d n1_fast s n1 g VSS} zcMFRP {d p1 s p1_fast g VSS}
        zcRD1 {b VSS} zcRD2 {b VSS} zcRD3 {b VSS} zcRD4 {b VSS} zcRD5 {b VSS} zcRD6 {b VSS}
        zcR1P1 {b VDDA} zcR1P2 {b p1} zcR1N1 {b VDDA} zcR1N2 {b n1}
        zcR2A1 {b a_mid} zcR2A2 {b a_mid} zcR2B1 {b b_mid} zcR2B2 {b b_mid}
        zcRG1 {b degen} zcRG2 {b VSS}
        zcMSWN {d n1_filter s n1} zcMFWN {d n1 s n1_fast} zcMFWP {d p1_fast s p1} zcMSWP {d p1 s p1_filter}
        zcMFWS {d p1_fast s n1_fast}
    }
    wire zc_load_t {
        zcRD1 {t VSS} zcRD2 {t VSS} zcRD3 {t VSS} zcRD4 {t VSS} zcRD5 {t VSS} zcRD6 {t VSS}
        zcR1P1 {t p_mid} zcR1P2 {t p_mid} zcR1N1 {t n_mid} zcR1N2 {t n_mid}
        zcR2A1 {t VDDA} zcR2A2 {t a2} zcR2B1 {t VDDA} zcR2B2 {t b2}
        zcRG1 {t degen_mid} zcRG2 {t degen_mid}
        zcMSWP {g en_filt} zcMSWN {g en_filt} zcMFWP {g fast_b} zcMFWN {g fast_b} zcMFWS {g ZFAST}
    }

    # second-stage pair (ABBA), latch pair and hold steering, gates down to
    # keep p1 and n1 short
    channel_here zc_logic_b {VSS ARM enb enbuf n1|b2 VSS p1|a2}
    set ring [mos_row $x0 [list \
        [zc_spec zcMENN MEN $n] [zc_spec zcMEBN MEN $n] \
        [zc_spec zcD3 M2A $lvt] [zc_spec zcM2A1 M2A $lvt] [zc_spec zcM2B1 M2B $lvt] \
        [zc_spec zcM2B2 M2B $lvt] [zc_spec zcM2A2 M2A $lvt] [zc_spec zcD4 M2A $lvt] \
        [zc_spec zcM3A M3 $lvt] [zc_spec zcM3B M3 $lvt] [zc_spec zcMS1 MS $n] [zc_spec zcMS2 MS $n]]]
    tie_ring $ring zc_logic_b VSS
    wire zc_logic_b {
        zcD3 {g VSS} zcD4 {g VSS}
        zcM2A1 {g n1} zcM2A2 {g n1} zcM2B1 {g p1} zcM2B2 {g p1} zcM3A {g b2} zcM3B {g a2}
        zcMS1 {g enbuf} zcMS2 {g enb} zcMENN {g ARM} zcMEBN {g enb}
    }

    # Level stage: its nmos row sits upside down over the logic row's drain
    # channel, each device under its pmos, with gates down and drains up. The
    # bleeds sit left of the pair, clear of the pmos stubs, and being long
    # they take their gates up as well.
    set pmos [list \
        [zc_spec zcM5A M5 $p] [zc_spec zcM5B M5 $p] [zc_spec zcM6B M5 $p] [zc_spec zcM6A M5 $p] \
        [zc_spec zcMI1P MI1P $p] [zc_spec zcMI2P MI2P $p]]
    lassign [row_centres [expr {$x0 + 25.0}] $pmos] x5a x5b x6b x6a xi1 xi2
    channel_here zc_logic_t {VSS a2 VSS b2 VSS tail2 steer tail3 enb enbuf nmir|zcb|blank_b VSS cmp|ZHOLD ARM}
    foreach ring [mos_band [list \
        [list $x0 [list [zc_spec zcMBLN1 MBLN $n] [zc_spec zcMBLN2 MBLN $n] [zc_spec zcMBIN MBLN $n]]] \
        [list [expr {$x0 + 19.2}] [list \
            [zc_spec zcMKA MK $n [expr {$x5a - 5.88}]] [zc_spec zcMKB MK $n [expr {$x5a - 2.5}]] \
            [zc_spec zcM4A M4 $n [expr {$x5a + 0.97}]] [zc_spec zcM4B M4 $n [expr {$x5a + 2.7}]] \
            [zc_spec zcM7A M7 $n $x6b] [zc_spec zcM7B M7 $n $x6a] \
            [zc_spec zcMI1N MI1N $n $xi1] [zc_spec zcMI2N MI2N $n $xi2]]]]] {
        tie_ring $ring zc_logic_t VSS
    }
    wire zc_logic_t {
        zcD3 {d VSS s VSS} zcD4 {d VSS s VSS}
        zcM2A1 {d tail2 s a2} zcM2A2 {d tail2 s a2} zcM2B1 {d tail2 s b2} zcM2B2 {d tail2 s b2}
        zcM3A {d a2 s tail3} zcM3B {d b2 s tail3}
        zcMS1 {d tail2 s steer} zcMS2 {d a2 s steer} zcMENN {d enb s VSS} zcMEBN {d enbuf s VSS}
        zcM4A {g a2} zcM4B {g b2} zcM7A {g nmir} zcM7B {g nmir} zcMI1N {g cmp} zcMI2N {g zcb}
        zcMBLN1 {g ARM} zcMBLN2 {g ZHOLD} zcMBIN {g enb}
    }
    # Both rows' drains meet in one channel. An nmos stub rises from below and
    # a pmos stub drops from above at nearly the same x, so every net that only
    # the nmos reach lies below the shared nets and every pmos-only net above.
    channel_here zc_level_d {IB VSS tail4 pa|nmir|zcb|blank_b VSS pb|cmp|ZCO|en_filt VDDA enb enbuf blank_x}
    wire zc_level_d {
        zcMKA {d VSS s pa g IB} zcMKB {d VSS s pb g IB}
        zcM4A {d pa s tail4} zcM4B {d pb s tail4} zcM7A {d VSS s nmir} zcM7B {d VSS s cmp}
        zcMI1N {d zcb s VSS} zcMI2N {d ZCO s VSS}
        zcMBLN1 {d blank_b s VSS} zcMBLN2 {d blank_b s VSS} zcMBIN {d en_filt s VSS}
    }

    # enable inverters and the blanking gate on the left, the level stage's
    # mirrors and the buffer
    foreach ring [mos_band [list \
        [list $x0 [list [zc_spec zcMENP MENP $p] [zc_spec zcMEBP MENP $p] \
            [zc_spec zcMBLP1 MBLP $p] [zc_spec zcMBLP2 MBLP $p] [zc_spec zcMBIP MBLP $p]]] \
        [list [expr {$x0 + 25.0}] $pmos]]] {
        tie_ring $ring zc_level_d VDDA
    }
    wire zc_level_d {
        zcMENP {d enb s VDDA} zcMEBP {d enbuf s VDDA} zcM5A {d VDDA s pa} zcM5B {d VDDA s pb}
        zcM6A {d VDDA s cmp} zcM6B {d VDDA s nmir} zcMI1P {d zcb s VDDA} zcMI2P {d ZCO s VDDA}
        zcMBLP1 {d VDDA s blank_x} zcMBLP2 {d blank_x s blank_b} zcMBIP {d en_filt s VDDA}
    }
    channel_here zc_pmos_g {VSS ARM enb pb|cmp VSS pa|zcb ZHOLD blank_b}
    wire zc_pmos_g {
        zcMENP {g ARM} zcMEBP {g enb} zcM5A {g pa} zcM5B {g pb} zcM6A {g pa} zcM6B {g pb}
        zcMI1P {g cmp} zcMI2P {g zcb} zcMBLP1 {g ARM} zcMBLP2 {g ZHOLD} zcMBIP {g enb}
    }

    # Sense filter and the sense nodes' shorting switch, at the top of the
    # column. The filter devices are matched, so they sit side by side in one
    # orientation.
    channel_here zc_filter_sd {p1_filter n1_filter VSS p1_sense n1_sense VDDA}
    set ring [mos_row $x0 [list \
        [zc_spec zcMSWS MSW $p] [zc_spec zcMSRP MSR $p] [zc_spec zcMSRN MSR $p]]]
    tie_ring $ring zc_filter_sd VDDA
    channel_here zc_filter_g {blank_b}
    wire zc_filter_sd {
        zcMSWS {d p1_sense s n1_sense}
        zcMSRP {d p1_sense s p1_filter g VSS} zcMSRN {d n1_sense s n1_filter g VSS}
    }
    wire zc_filter_g {zcMSWS {g blank_b}}

    # risers of the fast nets over their own devices, a VSS riser between the
    # two sides of each differential pair
    set x [expr {($dev(zcM2B1,x) + $dev(zcM2B2,x)) / 2.0}]
    local_riser n1 [expr {$x - 0.8}] {zc_pair_sd zc_load_b zc_logic_b}
    local_riser VSS $x {zc_pair_sd zc_load_b zc_load_t zc_logic_b}
    local_riser p1 [expr {$x + 0.8}] {zc_pair_sd zc_load_b zc_logic_b}
    set x [expr {($dev(zcM3A,x) + $dev(zcM3B,x)) / 2.0}]
    local_riser b2 [expr {$x - 0.8}] {zc_load_t zc_logic_b zc_logic_t}
    local_riser VSS $x {zc_load_t zc_logic_b zc_logic_t}
    local_riser a2 [expr {$x + 0.8}] {zc_load_t zc_logic_b zc_logic_t}
    local_riser pa [expr {$dev(zcM4A,x) + 0.5}] {zc_level_d zc_pmos_g}
    local_riser pb [expr {$dev(zcM4B,x) + 0.47}] {zc_level_d zc_pmos_g}
    local_riser nmir [expr {$dev(zcM7A,x) + 1.27}] {zc_logic_t zc_level_d}
    local_riser cmp [expr {$dev(zcM7B,x) + 1.52}] {zc_logic_t zc_level_d zc_pmos_g}
    local_riser zcb [expr {$dev(zcMI1N,x) + 0.78}] {zc_logic_t zc_level_d zc_pmos_g}

    # blanking gate's nets at the column's left edge
    local_riser blank_b [expr {$x0 + 0.4}] {zc_logic_t zc_level_d zc_pmos_g zc_filter_g}
    local_riser en_filt [expr {$x0 + 1.2}] {zc_load_t zc_level_d}
    local_riser ZHOLD [expr {$x0 + 2.0}] {zc_logic_t zc_pmos_g}
}

proc draw_loop {x0} {
    global zref_cap_size cursor
    set n nfet_01v8
    set lvt nfet_01v8_lvt
    set p pfet_01v8

    # bias of the slow tail, and the fast tail
    channel_here loop_n1_sd {VSS slow_ref fast_tail slow_bias slow_tail}
    set ring [mos_row $x0 [list \
        [loop_spec lpMRN MRN $n] [loop_spec lpMFT MFT $n] [loop_spec lpMRD MRD $n] [loop_spec lpMST MST $n]]]
    tie_ring $ring loop_n1_sd VSS
    channel_here loop_n1_g {IB slow_bias}
    wire loop_n1_sd {
        lpMRN {d slow_ref s VSS} lpMFT {d fast_tail s VSS} lpMRD {d slow_bias s VSS} lpMST {d slow_tail s VSS}
    }
    wire loop_n1_g {lpMRN {g IB} lpMFT {g IB} lpMRD {g slow_bias} lpMST {g slow_bias}}

    # slow integrator pair and its cascoded mirror
    channel_here loop_n2_sd {VBL ZREF VBL VSS slow_tail slow_up slow_down slow_mirror slow_drain slow_cascode}
    set ring [mos_row $x0 [list \
        [loop_spec lpMSU MSI $n] [loop_spec lpMSD MSI $n] [loop_spec lpMSMD MSM $n] [loop_spec lpMSMO MSM $n] \
        [loop_spec lpMSMC MSC $n] [loop_spec lpMSMK MSC $n]]]
    tie_ring $ring loop_n2_sd VSS
    channel_here loop_n2_g {VSS n1_sense VSS p1_sense VSS slow_mirror slow_cascode slow_down slow_up VSS su_m su_c su_p}
    wire loop_n2_sd {
        lpMSU {d slow_up s slow_tail} lpMSD {d slow_down s slow_tail}
        lpMSMD {d slow_mirror s VSS} lpMSMO {d slow_drain s VSS}
        lpMSMC {d slow_cascode s slow_mirror} lpMSMK {d ZREF s slow_drain}
    }
    wire loop_n2_g {
        lpMSU {g n1_sense} lpMSD {g p1_sense} lpMSMD {g slow_mirror} lpMSMO {g slow_mirror}
        lpMSMC {g slow_cascode} lpMSMK {g slow_cascode}
    }

    # Start-up of the slow integrator, between its gate channel and the fast
    # integrator. The switches sit right over the slow nodes' tracks, so each
    # slow node gains one drain stub. A short device needs its gate on the
    # other side from source and drain, so the sources drop to the buses as
    # well, above a VSS track. The gates go up, and su_en and su_enb never
    # enter a channel with a slow node.
    lassign [mos_band [list \
        [list [expr {$x0 + 7.9}] [list [loop_spec lpMUTI MUTI $p] [loop_spec lpMUTC MUTC $p]]] \
        [list [expr {$x0 + 32.54}] [list [loop_spec lpMUSWM MUSW $n] [loop_spec lpMUSWC MUSW $n]]] \
        [list [expr {$x0 + 38.4}] [list [loop_spec lpMUSWD MUSW $p] [loop_spec lpMUSWU MUSW $p]]]]] \
        timer mirror_switches load_switches
    wire loop_n2_g {
        lpMUSWM {d su_m s slow_mirror} lpMUSWC {d su_c s slow_cascode}
        lpMUSWD {d su_p s slow_down} lpMUSWU {d su_p s slow_up}
    }

    # timer inverters
    channel_here loop_su1 {slow_ref VDDA su_t VSS su_en su_enb}
    tie_ring $timer loop_su1 VDDA top
    tie_ring $mirror_switches loop_su1 VSS top
    tie_ring $load_switches loop_su1 VDDA top
    lassign [mos_band [list \
        [list [expr {$x0 + 10.0}] [list [loop_spec lpMUT1P MUTP $p] [loop_spec lpMUT2P MUTP $p]]] \
        [list [expr {$x0 + 15.86}] [list [loop_spec lpMUT1N MUTN $n] [loop_spec lpMUT2N MUTN $n]]]]] \
        pmos_ring nmos_ring
    tie_ring $pmos_ring loop_su1 VDDA
    tie_ring $nmos_ring loop_su1 VSS
    wire loop_su1 {
        lpMUTI {g slow_ref d su_t s VDDA} lpMUTC {g su_t d VDDA s VDDA}
        lpMUSWM {g su_en} lpMUSWC {g su_en} lpMUSWD {g su_enb} lpMUSWU {g su_enb}
        lpMUT1P {d su_enb s VDDA} lpMUT2P {d su_en s VDDA} lpMUT1N {d su_enb s VSS} lpMUT2N {d su_en s VSS}
    }

    # load bus: tail copies, follower and its sink
    channel_here loop_su2 {su_t su_enb VDDA su_p VSS}
    set ring [mos_row $x0 [list \
        [loop_spec lpMUPC MUCAP $n] [loop_spec lpMUPS2 MUPS $n] [loop_spec lpMUPS1 MUPS $n] \
        [loop_spec lpMUPB MUPB $n] [loop_spec lpMUPA MUF $lvt]]]
    tie_ring $ring loop_su2 VSS
    wire loop_su2 {
        lpMUT1P {g su_t} lpMUT1N {g su_t} lpMUT2P {g su_enb} lpMUT2N {g su_enb}
        lpMUPB {d su_p s VSS} lpMUPA {d VDDA s su_p}
    }

    # bus loads and the followers' capacitors
    channel_here loop_su3 {IB VSS slow_bias su_sp1 su_gp VDDA su_p}
    lassign [mos_band [list \
        [list $x0 [list [loop_spec lpMUPD MUPD $p] [loop_spec lpMUMI MUMI $p] [loop_spec lpMUCI MUCI $p]]] \
        [list [expr {$x0 + 27.2}] [list [loop_spec lpMUMC MUCAP $n] [loop_spec lpMUCC MUCAP $n]]]]] \
        ring capacitors
    tie_ring $ring loop_su3 VDDA
    wire loop_su3 {
        lpMUPC {g su_gp d VSS s VSS} lpMUPS2 {d VSS s su_sp1 g slow_bias} lpMUPS1 {d su_sp1 s su_gp g slow_bias}
        lpMUPB {g IB} lpMUPA {g su_gp}
        lpMUPD {d VDDA s su_gp g su_p} lpMUMI {g su_p s VDDA} lpMUCI {g su_p s VDDA}
    }

    # mirror bus: five units like the slow mirror, and both followers
    channel_here loop_su4 {su_gc su_gm VSS}
    tie_ring $capacitors loop_su4 VSS top
    set ring [mos_row [expr {$x0 + 0.8}] [list \
        [loop_spec lpMUMD1 MUMD $n] [loop_spec lpMUMD2 MUMD $n] [loop_spec lpMUMD3 MUMD $n] \
        [loop_spec lpMUMD4 MUMD $n] [loop_spec lpMUMD5 MUMD $n] \
        [loop_spec lpMUMA MUF $lvt] [loop_spec lpMUCA MUF $lvt]]]
    tie_ring $ring loop_su4 VSS
    wire loop_su4 {
        lpMUMI {d su_gm} lpMUCI {d su_gc} lpMUMC {g su_gm d VSS s VSS} lpMUCC {g su_gc d VSS s VSS}
        lpMUMD1 {d su_gm s VSS} lpMUMD2 {d su_gm s VSS} lpMUMD3 {d su_gm s VSS}
        lpMUMD4 {d su_gm s VSS} lpMUMD5 {d su_gm s VSS} lpMUMA {g su_gm} lpMUCA {g su_gc}
    }

    # cascode bus: five units like the slow cascode, and both diodes
    channel_here loop_su5 {VDDA su_m su_c su_gc VSS}
    set ring [mos_row $x0 [list \
        [loop_spec lpMUCD1 MUCD $n] [loop_spec lpMUCD2 MUCD $n] [loop_spec lpMUCD3 MUCD $n] \
        [loop_spec lpMUCD4 MUCD $n] [loop_spec lpMUCD5 MUCD $n] \
        [loop_spec lpMUCB MUCB $lvt] [loop_spec lpMUMB MUMB $lvt [expr {$x0 + 31.87}]]]]
    tie_ring $ring loop_su5 VSS
    wire loop_su5 {
        lpMUMD1 {g su_m} lpMUMD2 {g su_m} lpMUMD3 {g su_m} lpMUMD4 {g su_m} lpMUMD5 {g su_m}
        lpMUMA {d VDDA s su_m} lpMUCA {d VDDA s su_c}
        lpMUCD1 {d su_gc s su_m g su_c} lpMUCD2 {d su_gc s su_m g su_c} lpMUCD3 {d su_gc s su_m g su_c}
        lpMUCD4 {d su_gc s su_m g su_c} lpMUCD5 {d su_gc s su_m g su_c}
        lpMUCB {d su_c s su_m g su_c} lpMUMB {d VSS s su_m g su_m}
    }
    local_riser su_p [expr {$x0 + 31.0}] {loop_n2_g loop_su2 loop_su3}
    local_riser su_m [expr {$x0 + 32.2}] {loop_n2_g loop_su5}
    local_riser su_c [expr {$x0 + 36.6}] {loop_n2_g loop_su5}
    local_riser su_enb [expr {$x0 + 20.9}] {loop_su1 loop_su2}
    local_riser su_gc [expr {$x0 + 17.5}] {loop_su4 loop_su5}

    # Fast integrator, its mirror, the output switch with its VBL clamp and the
    # precharge switch. The start-up timer's pull-down MUTR sits at the end of
    # this row with its gate on the pre_b track already here, so pre_b gains
    # only a gate stub. Its drain su_t drops to the timer on its own riser.
    channel_here loop_n3_sd {VBL ZREF VBL VSS fast_tail fast_up fast_down fast_mirror fast_drain fast_cascode fast_out fast_b pre_b}
    set ring [mos_row $x0 [list \
        [loop_spec lpMFU MFI $n] [loop_spec lpMFD MFI $n] [loop_spec lpMFMD MFM $n] [loop_spec lpMFMO MFM $n] \
        [loop_spec lpMFMC MFM $n] [loop_spec lpMFMK MFM $n] [loop_spec lpMFS1 MFS1 $lvt] \
        [loop_spec lpMFSX MFSX $lvt] [loop_spec lpMFSY MFSY $n] [loop_spec lpMFS3 MFS3 $n] \
        [loop_spec lpMFIN MFIN $n] [loop_spec lpMPIN MPIN $n] [loop_spec lpMPRN MPRN $n] \
        [loop_spec lpMUTR MUTR $n [expr {$x0 + 29.5}]]]]
    tie_ring $ring loop_n3_sd VSS
    channel_here loop_n3_g {VSS n1_fast VSS p1_fast VSS fast_mirror fast_cascode ZFAST fast_b ZPRE su_t}
    wire loop_n3_sd {
        lpMFU {d fast_up s fast_tail} lpMFD {d fast_down s fast_tail}
        lpMFMD {d fast_mirror s VSS} lpMFMO {d fast_drain s VSS}
        lpMFMC {d fast_cascode s fast_mirror} lpMFMK {d fast_out s fast_drain}
        lpMFS1 {d ZREF s fast_out} lpMFSX {d ZREF s ZREF} lpMFSY {d ZREF s ZREF} lpMFS3 {d fast_out s VBL}
        lpMFIN {d fast_b s VSS} lpMPIN {d pre_b s VSS} lpMPRN {d ZREF s VBL} lpMUTR {g pre_b}
    }
    wire loop_n3_g {
        lpMFU {g n1_fast} lpMFD {g p1_fast} lpMFMD {g fast_mirror} lpMFMO {g fast_mirror}
        lpMFMC {g fast_cascode} lpMFMK {g fast_cascode} lpMFS1 {g ZFAST} lpMFSX {g fast_b}
        lpMFSY {g ZFAST} lpMFS3 {g fast_b} lpMFIN {g ZFAST} lpMPIN {g ZPRE} lpMPRN {g ZPRE}
        lpMUTR {d su_t s VSS}
    }
    local_riser su_t [expr {$x0 + 8.0}] {loop_su1 loop_su2 loop_n3_g}

    # slow tail reference: one wide device against five narrow ones in series
    channel_here loop_p1_sd {VDDA slow_ref slow_s1 slow_s2 slow_s3 slow_s4 slow_bias}
    set ring [mos_row $x0 [list \
        [loop_spec lpMRP MRP $p] [loop_spec lpMRS1 MRS $p] [loop_spec lpMRS2 MRS $p] \
        [loop_spec lpMRS3 MRS $p] [loop_spec lpMRS4 MRS $p] [loop_spec lpMRS5 MRS $p]]]
    tie_ring $ring loop_p1_sd VDDA
    channel_here loop_p1_g {slow_ref}
    wire loop_p1_sd {
        lpMRP {d slow_ref s VDDA} lpMRS1 {d slow_s1 s VDDA} lpMRS2 {d slow_s2 s slow_s1}
        lpMRS3 {d slow_s3 s slow_s2} lpMRS4 {d slow_s4 s slow_s3} lpMRS5 {d slow_bias s slow_s4}
    }
    wire loop_p1_g {
        lpMRP {g slow_ref} lpMRS1 {g slow_ref} lpMRS2 {g slow_ref} lpMRS3 {g slow_ref}
        lpMRS4 {g slow_ref} lpMRS5 {g slow_ref}
    }

    # slow integrator loads and outputs, each output beside its diode
    channel_here loop_p2_sd {VDDA slow_up slow_down slow_cascode VBL ZREF VBL}
    set ring [mos_row $x0 [list \
        [loop_spec lpMSUO MSO $p] [loop_spec lpMSUL MSL $p] [loop_spec lpMSDL MSL $p] [loop_spec lpMSDO MSO $p]]]
    tie_ring $ring loop_p2_sd VDDA
    channel_here loop_p2_g {slow_up slow_down}
    wire loop_p2_sd {
        lpMSUO {d ZREF s VDDA} lpMSUL {d slow_up s VDDA} lpMSDL {d slow_down s VDDA} lpMSDO {d slow_cascode s VDDA}
    }
    wire loop_p2_g {lpMSUO {g slow_up} lpMSUL {g slow_up} lpMSDL {g slow_down} lpMSDO {g slow_down}}

    # fast integrator loads and outputs, precharge pmos and the two inverters
    channel_here loop_p3_sd {VDDA fast_up fast_down fast_out fast_cascode pre_b fast_b VBL ZREF VBL}
    set ring [mos_row $x0 [list \
        [loop_spec lpMFUO MFO $p] [loop_spec lpMFUL MFL $p] [loop_spec lpMFDL MFL $p] [loop_spec lpMFDO MFO $p] \
        [loop_spec lpMPRP MPRP $p] [loop_spec lpMPIP MPIP $p] [loop_spec lpMFIP MFIP $p]]]
    tie_ring $ring loop_p3_sd VDDA
    channel_here loop_p3_g {fast_up fast_down pre_b ZPRE ZFAST}
    wire loop_p3_sd {
        lpMFUO {d fast_out s VDDA} lpMFUL {d fast_up s VDDA} lpMFDL {d fast_down s VDDA}
        lpMFDO {d fast_cascode s VDDA} lpMPRP {d ZREF s VBL} lpMPIP {d pre_b s VDDA} lpMFIP {d fast_b s VDDA}
    }
    wire loop_p3_g {
        lpMFUO {g fast_up} lpMFUL {g fast_up} lpMFDL {g fast_down} lpMFDO {g fast_down}
        lpMPRP {g pre_b} lpMPIP {g ZPRE} lpMFIP {g ZFAST}
    }

    # reference hold capacitor
    channel_here zref_cap {VBL ZREF VBL}
    mim CZ $x0 $zref_cap_size
    cap_tap CZ top zref_cap ZREF
    cap_tap CZ bottom zref_cap VBL
}

# arming and hit latches with the HIT driver, on VDDD
# Each gate is a pmos and an nmos of L 0.15, given by their widths.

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

# The nmos row sits half a pitch right of the pmos row, so that the stubs of
# both rows can share the middle channel.
proc draw_latch {x0} {
    global dev through latch_sizes latch_nets track_pitch cursor

    set bottom {VSS arm_n arm_q arm_b ARM HIT hit_w hit_q hit_n|hit_b}
    set middle {ARMT|ZCO hit_q CLR arm_q arm_n|hit_n arm_b ARM|hit_b VDDD HIT arm_x|hit_z arm_y|hit_y}
    set top {hit_n|ZCO|hit_b arm_b hit_q ARMT arm_q CLR arm_n}

    channel_here latch_bottom $bottom
    set ring_n1 [expr {$cursor + 0.3}]
    set yn [expr {$ring_n1 + 2.9}]
    set ring_n2 [expr {$yn + 2.9}]
    set cursor [expr {$ring_n2 + 0.3}]
    channel_here latch_middle $middle
    set ring_p1 [expr {$cursor + 0.3}]
    set yp [expr {$ring_p1 + 4.4}]
    set ring_p2 [expr {$yp + 4.4}]
    set cursor [expr {$ring_p2 + 0.3}]
    channel_here latch_top $top

    set x [expr {$x0 + 1.6}]
    foreach {name size} $latch_sizes {
        lassign $size wp wn
        lassign [dict get $latch_nets $name] gate pd ps nd ns
        mos latch${name}P pfet_01v8 $x $yp $wp 0.15 1
        mos latch${name}N nfet_01v8 [expr {$x + 0.7}] $yn $wn 0.15 1
        link latch${name}P g latch_top $gate
        link latch${name}P d latch_middle $pd
        link latch${name}P s latch_middle $ps
        link latch${name}N g latch_middle $gate
        link latch${name}N d latch_bottom $nd
        link latch${name}N s latch_bottom $ns
        set x [expr {$x + 1.4}]
    }
    set x1 [expr {$x + 0.5}]

    # ZCO comes straight across on its track in the level stage's channel, and
    # the hit latch's own nets rise over their devices
    local_riser ZCO [expr {$dev(latchMH1P,x) + 0.35}] {zc_level_d latch_middle latch_top}
    lappend through zc_level_d,ZCO
    local_riser hit_n [expr {$dev(latchMH3P,x) + 1.1}] {latch_bottom latch_middle latch_top}
    local_riser hit_q [expr {$dev(latchMH5P,x) + 2.1}] {latch_bottom latch_middle latch_top}
    local_riser hit_b [expr {$dev(latchMD2P,x) - 0.4}] {latch_bottom latch_middle latch_top}

    ptap_ring $x0 $ring_n1 $x1 $ring_n2
    ntap_ring $x0 $ring_p1 $x1 $ring_p2
    tie_ring [list $x0 $ring_n1] latch_bottom VSS
    tie_ring [list $x0 $ring_p1] latch_middle VDDD
}

# Every net with tracks in more than one channel gets one met4 riser in the
# field. The shielded nets come first, each between VSS risers, and ZREF
# between VBL risers.
proc riser_field {x0 columns order} {
    global span chan chan_column local_nets
    set where {}
    foreach key [array names chan] {
        lassign [split $key ,] ch net
        if {$chan_column($ch) in $columns} {
            dict lappend where $net $ch
        }
    }
    foreach key [array names chan] {
        lassign [split $key ,] ch net
        if {$chan_column($ch) eq "bridge" && [dict exists $where $net]} {
            dict lappend where $net $ch
        }
    }
    set nets $order
    foreach net [lsort [dict keys $where]] {
        if {$net ni $nets && $net ni $local_nets && [llength [dict get $where $net]] > 1} {
            lappend nets $net
        }
    }
    set x $x0
    foreach net $nets {
        if {[dict exists $where $net]} {
            riser $net $x [dict get $where $net]
            set x [expr {$x + 0.8}]
        }
    }
    return $x
}

set ports {SHOUT VBL VTH CLR ZPRE ZFAST ZHOLD ARM HIT ZREF IB_ARM IB_ZC VDDA VDDD VSS}

# Floor plan, left to right: the reference loop with its capacitor, a riser
# field, the zero-crossing comparator, its field, the field of the right-hand
# column, then the arming comparator, the latches and the VTH filter. Nets
# that pass between columns meet in the bridge channel under all of them.

cellname create core
load core
box values 0 0 0 0

set loop_x 0.0
set loop_field 43.2
set zc_x 69.2
set zc_field 116.2
set right_field 139.2
set right_x 163.2

set column bridge
set scope zc
set renamed {IB IB_ZC}
# The bridge's top track lies one pitch under the columns' first tracks, so
# another bridge track means starting the bridge a pitch lower.
set cursor -12.0
channel_here bridge {VSS SHOUT VSS VBL ZREF VBL VDDA ARM fast_b ZFAST p1_fast n1_fast IB p1_sense n1_sense}

set column loop
set cursor 0
draw_loop $loop_x
set column zc
set cursor 0
draw_zc $zc_x

set column right
set cursor 0
set scope arm
set renamed {IB IB_ARM}
draw_arm $right_x
set scope latch
set renamed {}
# Keep the latch rows where the level stage's ZCO track passes between their
# channels.
set cursor [expr {max($cursor, 96.6)}]
draw_latch $right_x
set scope core
channel_here vth_cap {VSS VTH VSS VBL VSS}
mim CVTH $right_x 30
cap_tap CVTH top vth_cap VTH
cap_tap CVTH bottom vth_cap VBL

# The sense and filter risers share 90 um of height, and coupling between them
# would bypass the 1 Mohm, so a VSS riser lies between them. Another
# keeps the ARM riser off the filter ends. In the loop's field the sense
# risers stand between VSS and VDDA, away from the fast inputs.
# Magic couples risers up to 8 um apart and gives a shield riser between them
# little credit, so in the loop's field pre_b stands among the fast
# integrator's risers, more than 8 um from every slow node. The field ends with
# the two short slow risers, which stay below the blanking gate's risers at the
# edge of the next column.
set ends [list \
    [riser_field $loop_field loop {VBL ZREF VBL VSS zc_p1_sense zc_n1_sense VDDA IB_ZC VSS
        ZFAST ZPRE zc_pre_b zc_fast_b zc_fast_cascode zc_fast_down zc_fast_mirror zc_fast_out zc_fast_tail
        zc_fast_up VSS zc_n1_fast zc_p1_fast VSS zc_slow_bias zc_slow_ref zc_slow_cascode zc_slow_down
        zc_slow_up VSS zc_slow_tail zc_slow_mirror}] \
    [riser_field $zc_field zc {VSS SHOUT VSS VBL ZREF VBL zc_p1_sense zc_n1_sense VSS zc_n1_filter zc_p1_filter VSS}] \
    [riser_field $right_field right {VSS SHOUT VSS VTH VSS VBL VSS}]]
puts "riser fields end at $ends"
set overlap [expr {[lindex $ends 0] > $zc_x - 0.5 || [lindex $ends 1] > $right_field - 0.5 \
    || [lindex $ends 2] > $right_x - 0.5}]
if {$overlap} {
    puts "riser fields overlap"
}

draw_tracks
set clashes [check_straps]

# each port is labelled at the left end of one of its tracks
proc port {name} {
    global span chan
    foreach key [array names span] {
        lassign [split $key ,] ch net
        if {$net eq $name} {
            label_at $name metal3 [expr {[lindex [lsort -real $span($key)] 0] - 0.3}] $chan($key)
            return 1
        }
    }
    puts "port $name has no track"
    return 0
}
set unlabelled 0
foreach name $ports {
    if {![port $name]} {
        incr unlabelled
    }
}

select top cell
puts "core bbox [box values]"
file mkdir [file dirname $out]
gds write $out

# Magic's full rules; the DRC style also switches the output style, so the GDS is written first
drc style drc(full)
drc check
drc catchup
set errors [drc listall count total]
puts "magic drc: $errors"
puts "strap clashes: $clashes"
if {$errors > 0} {
    puts [drc listall why]
}
if {$errors > 0 || $clashes > 0 || $overlap || $unlabelled > 0} {
    file delete $out
    puts "layout rejected"
    exit 1
}
puts "layout clean"
quit -noprompt
