# coordinates in um; Magic's internal unit in sky130A is 5 nm
proc u {x} { return [expr {round($x * 200.0)}] }
proc um {i} { return [expr {$i / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    box [u $x1]i [u $y1]i [u $x2]i [u $y2]i
    paint $layer
}

# rectangles of each layer of a cell's .mag file, in its own internal units
proc mag_rects {file} {
    set f [open $file]
    set layer ""
    set out [dict create]
    foreach line [split [read $f] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend out $layer [list $a $b $c $d]
        } elseif {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict set out bbox [list $a $b $c $d]
        }
    }
    close $f
    return $out
}

proc overlaps {r s} {
    lassign $r a b c d; lassign $s e f g h
    return [expr {$a < $g && $e < $c && $b < $h && $f < $d}]
}

# kit device generator with the corner of its outline at (x, y); returns its
# contacts as metal1 rectangles (sd left to right, gate, guard) and its box
proc dev {name type x y args} {
    set p [sky130::${type}_defaults]
    foreach {k v} $args { dict set p $k $v }
    box [u $x]i [u $y]i [u $x]i [u $y]i
    magic::gencell sky130::$type $name {*}$p
    select cell $name
    set cd [lindex [lindex [lindex [what -list] 2] 0] 1]
    set ibox [box values]
    writeall force $cd
    set g [mag_rects $cd.mag]
    lassign [dict get $g bbox] bx1 by1
    # the generator puts the corner of its FIXED_BBOX at the box's point
    set ox [expr {[u $x] - $bx1}]
    set oy [expr {[u $y] - $by1}]
    set res [dict create box [lmap v $ibox {um $v}]]
    foreach key {sd gate guard} { dict set res $key {} }
    set m1 [expr {[dict exists $g metal1] ? [dict get $g metal1] : {}}]
    foreach c [expr {[dict exists $g viali] ? [dict get $g viali] : {}}] {
        set kind ""
        foreach {layer k} {ndiffc sd pdiffc sd polycont gate xpolycontact sd \
                           psubdiffcont guard nsubdiffcont guard} {
            if {![dict exists $g $layer]} continue
            foreach r [dict get $g $layer] {
                if {[overlaps $c $r]} { set kind $k }
            }
        }
        if {$kind eq ""} continue
        # the metal1 rectangle around this contact
        lassign $c a b cc d
        set best $c
        foreach r $m1 {
            lassign $r e f gg h
            if {$e <= $a && $f <= $b && $gg >= $cc && $h >= $d} {
                set best [list [expr {min($e, [lindex $best 0])}] [expr {min($f, [lindex $best 1])}] \
                              [expr {max($gg, [lindex $best 2])}] [expr {max($h, [lindex $best 3])}]]
            }
        }
        lassign $best a b cc d
        dict lappend res $kind [list [um [expr {$a + $ox}]] [um [expr {$b + $oy}]] \
                                     [um [expr {$cc + $ox}]] [um [expr {$d + $oy}]]]
    }
    dict set res sd [lsort -real -index 0 [dict get $res sd]]
    dict set res gate [lsort -real -index 1 [dict get $res gate]]
    return $res
}

# one contact centred at (x, y) with its two metals
proc via {kind x y} {
    lassign [dict get {
        mcon {0.17 locali 0.33 metal1 0.29}
        via1 {0.26 metal1 0.32 metal2 0.32}
        via2 {0.28 metal2 0.5 metal3 0.5}
        via3 {0.32 metal3 0.5 metal4 0.5}
        via4 {1.18 metal4 1.6 metal5 1.6}
    } $kind] s lower ls upper us
    rect $lower [expr {$x - $ls/2}] [expr {$y - $ls/2}] [expr {$x + $ls/2}] [expr {$y + $ls/2}]
    rect $upper [expr {$x - $us/2}] [expr {$y - $us/2}] [expr {$x + $us/2}] [expr {$y + $us/2}]
    rect $kind [expr {$x - $s/2}] [expr {$y - $s/2}] [expr {$x + $s/2}] [expr {$y + $s/2}]
}

# contacts from one metal up to another at (x, y)
proc stack {x y from to} {
    set order {locali mcon metal1 via1 metal2 via2 metal3 via3 metal4 via4 metal5}
    set i [lsearch $order $from]
    set j [lsearch $order $to]
    for {incr i} {$i < $j} {incr i 2} { via [lindex $order $i] $x $y }
}


# wiring that knows its net
set reg_shapes {}
proc reg_wire {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    lappend ::reg_shapes [list $layer $net [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] \
                              [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]]
}
proc reg_via {net kind x y} {
    via $kind $x $y
    set pads {via1 {metal1 0.32 metal2 0.32} via2 {metal2 0.5 metal3 0.5} via3 {metal3 0.5 metal4 0.5}}
    foreach {layer s} [dict get $pads $kind] {
        set h [expr {$s / 2}]
        lappend ::reg_shapes [list $layer $net [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]]
    }
}
proc reg_note {net layer r} {
    lassign $r x1 y1 x2 y2
    lappend ::reg_shapes [list $layer $net $x1 $y1 $x2 $y2]
}

# routing channels: horizontal metal2 tracks, one per net
set reg_tracks [dict create]
set reg_spans [dict create]
proc reg_channel {ch y nets} {
    foreach item $nets {
        lassign $item net w
        if {$w eq ""} { set w 0.32 }
        dict set ::reg_tracks $ch $net [list [expr {$y + $w/2}] $w]
        set y [expr {$y + $w + 0.48}]
    }
    return $y
}
proc reg_ty {ch net} { lindex [dict get $::reg_tracks $ch $net] 0 }
proc reg_reach {ch net x} {
    set k [list $ch $net]
    set a $x; set b $x
    if {[dict exists $::reg_spans $k]} {
        lassign [dict get $::reg_spans $k] a b
        set a [expr {min($a, $x)}]; set b [expr {max($b, $x)}]
    }
    dict set ::reg_spans $k [list $a $b]
}

# metal1 from (x, y) to the net's track, with a via onto it
proc reg_drop {net ch x y} {
    set t [reg_ty $ch $net]
    reg_wire $net metal1 [expr {$x-0.15}] [expr {min($y,$t)}] [expr {$x+0.15}] [expr {max($y,$t)}]
    reg_via $net via1 $x $t
    reg_reach $ch $net $x
}

proc reg_tracks_draw {} {
    dict for {k span} $::reg_spans {
        lassign $k ch net
        lassign [dict get $::reg_tracks $ch $net] y w
        lassign $span a b
        reg_wire $net metal2 [expr {$a-0.16}] [expr {$y-$w/2}] [expr {$b+0.16}] [expr {$y+$w/2}]
    }
}

# vertical metal1 trunk joining a net's tracks in several channels
proc reg_trunk {net x w {extra {}}} {
    set ys $extra
    dict for {ch nets} $::reg_tracks {
        if {[dict exists $nets $net] && [dict exists $::reg_spans [list $ch $net]]} {
            set y [reg_ty $ch $net]
            lappend ys $y
            reg_via $net via1 $x $y
            reg_reach $ch $net $x
        }
    }
    set ys [lsort -real $ys]
    reg_wire $net metal1 [expr {$x-$w/2}] [expr {[lindex $ys 0]-0.16}] [expr {$x+$w/2}] [expr {[lindex $ys end]+0.16}]
}

# mosfet with gate, source and drain led out at its right side to the channels
# below (dn) or above (up); terminals are {net dir}, strips alternate s d s ...
proc reg_mos {name type x y w l nf guard s d g {extra {}}} {
    lassign $s snet sdir; lassign $d dnet ddir; lassign $g gnet gdir
    set body [expr {[string match *nfet* $type] ? "VSS" : "VDD"}]
    set p [list w $w l $l nf $nf]
    lappend p [expr {$guard eq "dn" ? "viagb" : "viagt"}] 100
    set m [dev $name $type $x $y {*}$p {*}$extra]
    lassign [dict get $m box] bx1 by1 bx2 by2
    set x1 [expr {$bx2 + 0.45}]
    set x2 [expr {$bx2 + 1.25}]
    set x3 [expr {$bx2 + 2.05}]

    # gate contacts joined at the right
    set ys {}
    foreach gy [lsort -unique -real [lmap c [dict get $m gate] {lindex $c 1}]] {
        set row [lmap c [dict get $m gate] {expr {[lindex $c 1] == $gy ? [lindex $c 0] : [continue]}}]
        set y2 [expr {$gy + 0.17}]
        reg_wire $gnet metal1 [tcl::mathfunc::min {*}$row] $gy [expr {$x1+0.15}] $y2
        lappend ys [expr {$gy + 0.085}]
    }
    set ys [lsort -real $ys]
    reg_wire $gnet metal1 [expr {$x1-0.15}] [expr {[lindex $ys 0]-0.085}] [expr {$x1+0.15}] [expr {[lindex $ys end]+0.085}]
    if {$gdir ne ""} {
        reg_drop $gnet [expr {$gdir eq "dn" ? $::reg_below : $::reg_above}] $x1 \
            [expr {$gdir eq "dn" ? [lindex $ys 0] : [lindex $ys end]}]
    }

    # source and drain bars on metal2
    set strips [dict get $m sd]
    lassign [lindex $strips 0] _ sy1 _ sy2
    set ysb [expr {$sy1 + 0.25*($sy2-$sy1)}]
    set ydb [expr {$sy1 + 0.75*($sy2-$sy1)}]
    set i 0
    foreach r $strips {
        set net [expr {$i % 2 ? $dnet : $snet}]
        set dir [expr {$i % 2 ? $ddir : $sdir}]
        reg_note $net metal1 $r
        lassign $r a b c e
        set xc [expr {($a+$c)/2}]
        if {$dir eq "tie"} {
            set gy [lindex [dict get $m guard] 0 [expr {$guard eq "dn" ? 1 : 3}]]
            reg_wire $net metal1 $a [expr {min($b,$gy)}] $c [expr {max($e,$gy)}]
        } elseif {$dir ne ""} {
            reg_via $net via1 $xc [expr {$i % 2 ? $ydb : $ysb}]
        }
        incr i
    }
    set xa [expr {([lindex $strips 0 0] + [lindex $strips 0 2])/2}]
    foreach {net dir xs yb} [list $snet $sdir $x2 $ysb $dnet $ddir $x3 $ydb] {
        if {$dir eq "" || $dir eq "tie"} continue
        reg_wire $net metal2 [expr {$xa-0.16}] [expr {$yb-0.16}] [expr {$xs+0.16}] [expr {$yb+0.16}]
        reg_via $net via1 $xs $yb
        reg_drop $net [expr {$dir eq "dn" ? $::reg_below : $::reg_above}] $xs $yb
    }

    # body tie straight into the channel on the guard's side
    set gr [lindex [dict get $m guard] 0]
    reg_note $body metal1 $gr
    lassign $gr a b c e
    if {$guard eq "dn"} {
        reg_drop $body $::reg_below [expr {($a+$c)/2}] $b
    } else {
        reg_drop $body $::reg_above [expr {($a+$c)/2}] $e
    }
    dict set m ys $ysb
    dict set m yd $ydb
    return $m
}

# res_high_po segments side by side, joined at alternate ends from the bottom
# of the first; returns the bottom and top contacts of every segment
proc reg_res {name type x y l nx side} {
    set r [dev $name $type $x $y l $l nx $nx via$side 100]
    set bot {}; set top {}
    foreach {p q} [dict get $r sd] {
        if {[lindex $p 1] > [lindex $q 1]} { lassign [list $q $p] p q }
        lappend bot $p; lappend top $q
    }
    for {set i 0} {$i < $nx - 1} {incr i} {
        set pads [expr {$i % 2 ? $bot : $top}]
        lassign [lindex $pads $i] a b; lassign [lindex $pads [expr {$i+1}]] _ _ c e
        reg_wire $name.$i metal1 $a $b $c $e
    }
    set gr [lindex [dict get $r guard] 0]
    reg_note VSS metal1 $gr
    reg_drop VSS $::reg_below [expr {([lindex $gr 0]+[lindex $gr 2])/2}] [lindex $gr 1]
    dict set r bot $bot
    dict set r top $top
    return $r
}
proc reg_mid {r} { lassign $r a b c e; return [expr {($a+$c)/2}] }

# lead from a resistor's contact down into the channel below
proc reg_tap {net r} {
    reg_note $net metal1 $r
    reg_drop $net $::reg_below [reg_mid $r] [lindex $r 1]
}

proc reg_cellrects {name} {
    select cell $name
    set cd [lindex [lindex [lindex [what -list] 2] 0] 1]
    return [mag_rects $cd.mag]
}

# a mim array placed so that its metal3 starts at (x, y); returns the metal3
# outline and the metal4 strip ends at its lower and upper edges
proc reg_mim {name w l nx ny x y} {
    set p [list w $w l $l nx $nx ny $ny]
    dev $name sky130_fd_pr__cap_mim_m3_1 $x $y {*}$p
    set g [reg_cellrects $name]
    lassign [dict get $g bbox] fx fy
    set m3 [lindex [dict get $g metal3] 0]
    foreach r [dict get $g metal3] {
        set m3 [list [expr {min([lindex $m3 0],[lindex $r 0])}] [expr {min([lindex $m3 1],[lindex $r 1])}] \
                     [expr {max([lindex $m3 2],[lindex $r 2])}] [expr {max([lindex $m3 3],[lindex $r 3])}]]
    }
    # the generator's corner is one unit, not the array, so place it again
    if {[lindex $m3 0] != $fx || [lindex $m3 1] != $fy} {
        select cell $name
        delete
        dev $name sky130_fd_pr__cap_mim_m3_1 [expr {$x + [um [expr {$fx - [lindex $m3 0]}]]}] \
            [expr {$y + [um [expr {$fy - [lindex $m3 1]}]]}] {*}$p
        set g [reg_cellrects $name]
    }
    set ox [expr {[u $x] - [lindex $m3 0]}]
    set oy [expr {[u $y] - [lindex $m3 1]}]
    set res [dict create]
    dict set res m3 [list $x $y [um [expr {[lindex $m3 2]+$ox}]] [um [expr {[lindex $m3 3]+$oy}]]]
    set m4 [dict get $g metal4]
    set lo [tcl::mathfunc::min {*}[lmap r $m4 {lindex $r 1}]]
    set hi [tcl::mathfunc::max {*}[lmap r $m4 {lindex $r 3}]]
    foreach edge {lo hi} {
        set tops {}; set bots {}
        foreach r $m4 {
            if {$edge eq "lo" && [lindex $r 1] != $lo} continue
            if {$edge eq "hi" && [lindex $r 3] != $hi} continue
            set kind tops
            foreach v [dict get $g via3] {
                if {[lindex $v 0] < [lindex $r 2] && [lindex $r 0] < [lindex $v 2]} { set kind bots }
            }
            set yy [expr {$edge eq "lo" ? [lindex $r 1] : [lindex $r 3]}]
            lappend $kind [list [um [expr {([lindex $r 0]+[lindex $r 2])/2 + $ox}]] [um [expr {$yy + $oy}]]]
        }
        if {$tops eq ""} {
            foreach r [dict get $g mimcapcontact] {
                set yy [expr {$edge eq "lo" ? [lindex $r 1] : [lindex $r 3]}]
                lappend tops [list [um [expr {([lindex $r 0]+[lindex $r 2])/2 + $ox}]] [um [expr {$yy + $oy}]]]
            }
        }
        dict set res $edge [list $tops $bots]
    }
    return $res
}

# metal4 from a plate's strip end down to its track, then onto metal2
proc reg_capdrop {net ch x y} {
    set t [reg_ty $ch $net]
    reg_wire $net metal4 [expr {$x-0.26}] $t [expr {$x+0.26}] $y
    reg_via $net via3 $x $t
    reg_via $net via2 $x $t
    reg_reach $ch $net $x
}

proc draw_reg {} {
    set ::reg_shapes {}
    set ::reg_tracks [dict create]
    set ::reg_spans [dict create]
    set nmos sky130_fd_pr__nfet_01v8
    set pmos sky130_fd_pr__pfet_01v8
    set plvt sky130_fd_pr__pfet_01v8_lvt

    # channels and rows, bottom to top
    reg_channel c0 0.6 {{VSS 1.5} VCTRL IB top mid nbias nbf vr0 vmid rz o1}
    set capy 14.0
    set row1 12.5
    reg_channel c1 31.6 {{VSS 1.0} sa1 sa2 sb1 sb2 sc1 sc2 nbf VCTRL IB vr0 vmid rz gate VREG EN enb}
    set row2 47.0
    reg_channel c2 95.0 {da o1 bias EN}
    set row3 99.2
    reg_channel c3 112.4 {{VDD 1.5} gate bias nbias top}
    set row4 118.6

    # reference string, XS2 to XS5 in two segments each and XS6 to XS9 in three
    # segments are shortened by the heads of the extra joints, so every resistor keeps its value
    set ::reg_below c0
    set a [reg_res xsa sky130_fd_pr__res_high_po_5p73 0.5 $row1 87.08 8 gl]
    set b [reg_res xsb sky130_fd_pr__res_high_po_5p73 52.4 $row1 123.9 12 gr]
    lassign [lindex [dict get $a bot] 7] p1 p2; lassign [lindex [dict get $b bot] 0] _ _ p3 p4
    reg_wire s3 metal1 $p1 $p2 $p3 $p4
    reg_tap top [lindex [dict get $a bot] 0]
    lassign [lindex [dict get $a bot] 3] p1 p2; lassign [lindex [dict get $a bot] 4] _ _ p3 p4
    reg_note mid metal1 [list $p1 $p2 $p3 $p4]
    reg_tap mid [lindex [dict get $a bot] 3]
    reg_tap VSS [lindex [dict get $b bot] 11]

    # bias and reference filter resistors
    set x 154.5
    foreach {name l nx n1 n2} {xb7 45 4 nbias nbf xf1 45 2 top vr0 xf2 45 2 mid vmid} {
        set r [reg_res $name sky130_fd_pr__res_high_po_0p35 $x $row1 $l $nx gl]
        reg_tap $n1 [lindex [dict get $r bot] 0]
        reg_tap $n2 [lindex [dict get $r bot] end]
        set x [expr {[lindex [dict get $r box] 2] + 1.0}]
    }

    # long nfets: tails, bias diode, second stage and bleed
    set ::reg_below c0; set ::reg_above c1
    set x 179.0
    foreach {name nf d g} {
        xb5 2 {nbias dn} {nbias dn}
        xa4 2 {sa1 up} {nbf dn}  xa5 2 {sa2 up} {nbf dn}
        xc4 2 {sb1 up} {nbf dn}  xc5 2 {sb2 up} {nbf dn}
        xd4 2 {sc1 up} {nbf dn}  xd5 2 {sc2 up} {nbf dn}
        xe2 8 {gate up} {nbf dn}
        xbl 2 {VREG up} {nbf dn}
    } {
        set m [reg_mos $name $nmos $x $row1 16 2 $nf dn {VSS dn} $d $g]
        set x [expr {[lindex [dict get $m box] 2] + 3.0}]
    }

    # mapping pairs with their degeneration, bias switch and discharge
    set ::reg_below c1; set ::reg_above c2
    set x 180.0
    foreach {name s d g r n1 n2} {
        xa1 sa1 da VCTRL xa3 sa1 sa2  xa2 sa2 o1 vmid {} {} {}
        xc1 sb1 o1 VREG xc3 sb1 sb2   xc2 sb2 da vr0 {} {} {}
        xd1 sc1 o1 VREG xd3 sc1 sc2   xd2 sc2 da vr0 {} {} {}
    } {
        set m [reg_mos $name $nmos $x $row2 5 0.5 2 dn [list $s dn] [list $d up] [list $g dn]]
        set x [expr {[lindex [dict get $m box] 2] + 3.0}]
        if {$r eq ""} continue
        set q [reg_res $r sky130_fd_pr__res_high_po_0p69 $x $row2 41.07 1 gl]
        reg_tap $n1 [lindex [dict get $q bot] 0]
        lassign [lindex [dict get $q top] 0] p1 p2 p3 p4
        set xr [expr {[lindex [dict get $q box] 2] + 0.45}]
        reg_wire $n2 metal1 $p1 $p2 [expr {$xr+0.15}] $p4
        reg_drop $n2 c1 $xr $p2
        set x [expr {$xr + 3.0}]
    }
    set q [reg_res xe3 sky130_fd_pr__res_high_po_0p35 $x $row2 15 1 gl]
    reg_tap gate [lindex [dict get $q bot] 0]
    lassign [lindex [dict get $q top] 0] p1 p2 p3 p4
    set xr [expr {[lindex [dict get $q box] 2] + 0.45}]
    reg_wire rz metal1 $p1 $p2 [expr {$xr+0.15}] $p4
    reg_drop rz c1 $xr $p2
    set x [expr {$xr + 3.0}]
    set m [reg_mos xb1 $nmos $x $row2 2 0.15 1 dn {bias up} {IB dn} {EN dn}]
    set x [expr {[lindex [dict get $m box] 2] + 3.0}]
    set m [reg_mos xdis $nmos $x $row2 2 0.15 1 dn {VSS dn} {VREG dn} {enb dn}]
    set x [expr {[lindex [dict get $m box] 2] + 3.0}]
    # too short for two vias, so the source meets the guard where the lower gate contact would be
    reg_mos xb6 $nmos $x $row2 0.5 0.15 1 dn {VSS tie} {nbf dn} {enb dn} {botc 0}

    # mirror load, second stage and enable pull-ups
    set ::reg_below c2; set ::reg_above c3
    set x 179.0
    set r3 {}
    foreach {name type w nf s d g extra} {
        xl1 plvt 7.5 4 {VDD up} {da dn} {da dn} {}
        xl2 plvt 7.5 4 {VDD up} {o1 dn} {da dn} {}
        xe1 plvt 10 4 {VDD up} {gate up} {o1 dn} {}
        xoff pmos 1 1 {VDD tie} {gate up} {EN dn} {topc 0}
        xb3 pmos 1 1 {VDD tie} {bias up} {EN dn} {topc 0}
    } {
        set l [expr {$type eq "plvt" ? 0.5 : 0.15}]
        set m [reg_mos $name [set $type] $x $row3 $w $l $nf up $s $d $g $extra]
        lappend r3 [dict get $m box]
        set x [expr {[lindex [dict get $m box] 2] + 3.0}]
    }
    rect nwell 179.0 [tcl::mathfunc::min {*}[lmap b $r3 {lindex $b 1}]] \
        [expr {$x - 3.0}] [tcl::mathfunc::max {*}[lmap b $r3 {lindex $b 3}]]

    # bias mirror and reference feed, then the pass device
    set ::reg_below c3; set ::reg_above ""
    set x 179.0
    set r4 {}
    foreach {name nf d} {xs1 4 top xb2 4 bias xb4 8 nbias} {
        set m [reg_mos $name $pmos $x $row4 12 4 $nf dn {VDD dn} [list $d dn] {bias dn}]
        lappend r4 [dict get $m box]
        set x [expr {[lindex [dict get $m box] 2] + 3.0}]
    }
    set mp [reg_mos xmp $pmos $x $row4 15 0.2 20 dn {VDD {}} {VREG {}} {gate dn}]
    lappend r4 [dict get $mp box]
    set xmpr [lindex [dict get $mp box] 2]
    rect nwell 179.0 [tcl::mathfunc::min {*}[lmap b $r4 {lindex $b 1}]] \
        $xmpr [tcl::mathfunc::max {*}[lmap b $r4 {lindex $b 3}]]

    # capacitors over the circuit, bottoms level with capy
    # the miller cap sits nearest the rows, because o1 on its bottom plate tolerates little extra load
    set k [reg_mim xb8 16 16 1 4 0.5 $capy]
    set x [expr {[lindex [dict get $k m3] 2] + 1.5}]
    set f3 [reg_mim xf3 30 30 1 4 $x $capy]
    set x [expr {[lindex [dict get $f3 m3] 2] + 1.5}]
    set f4 [reg_mim xf4 30 30 1 4 $x $capy]
    set x [expr {[lindex [dict get $f4 m3] 2] + 1.5}]
    set e [reg_mim xe4 20 20 1 1 $x $capy]
    set x [expr {[lindex [dict get $e m3] 2] + 1.5}]
    set cd [reg_mim xcd 30 30 11 4 $x $capy]
    foreach {c tnet bnet} [list $e rz o1 $k nbf VSS $f3 vr0 VSS $f4 vmid VSS] {
        lassign [dict get $c lo] tops bots
        foreach p $tops { reg_capdrop $tnet c0 {*}$p }
        foreach p $bots { reg_capdrop $bnet c0 {*}$p }
    }

    # decoupling plates joined beyond the strip ends
    lassign [dict get $cd m3] cx1 cy1 cx2 cy2
    lassign [dict get $cd lo] tops bots
    set yb [expr {$cy1 - 1.8}]
    foreach p $bots {
        lassign $p px py
        reg_wire VSS metal4 [expr {$px-0.26}] $yb [expr {$px+0.26}] $py
    }
    set bx1 [lindex $bots 0 0]; set bx2 [lindex $bots end 0]
    reg_wire VSS metal4 [expr {$bx1-0.26}] [expr {$yb-3.0}] [expr {$bx2+0.26}] $yb
    foreach p [lrange $bots 0 end-1] {
        reg_capdrop VSS c0 [expr {[lindex $p 0] + 1.5}] [expr {$yb - 1.5}]
    }
    lassign [dict get $cd hi] tops bots
    set yt [expr {$cy2 + 1.8}]
    foreach p $tops {
        lassign $p px py
        reg_wire VREG metal4 [expr {$px-0.26}] $py [expr {$px+0.26}] $yt
    }

    # right trunks and ports
    set xr [expr {$cx2 + 0.5}]
    set xvss [expr {$xr - 2.0}]
    set xvdd [expr {$xr - 7.0}]
    set xvreg [expr {$xr - 12.0}]
    set xenb [expr {$xr - 14.6}]
    set xen [expr {$xr - 15.4}]
    reg_wire VREG metal4 [expr {[lindex $tops 0 0]-0.26}] $yt [expr {$xvreg+1.6}] [expr {$yt+3.0}]
    foreach dx {-1.2 0 1.2} {
        foreach kind {via3 via2 via1} { reg_via VREG $kind [expr {$xvreg+$dx}] [expr {$yt+1.5}] }
    }

    # pass device bars to the supply and output trunks
    set ysb [dict get $mp ys]; set ydb [dict get $mp yd]
    set xa [lindex [dict get $mp sd] 0 0]
    foreach {net yb xt} [list VDD $ysb $xvdd VREG $ydb $xvreg] {
        reg_wire $net metal2 $xa [expr {$yb-1.0}] [expr {$xt+2.0}] [expr {$yb+1.0}]
        set i 0
        foreach r [dict get $mp sd] {
            if {($i % 2) == ($net eq "VREG")} {
                set xc [reg_mid $r]
                foreach dy {-0.6 0 0.6} { reg_via $net via1 $xc [expr {$yb+$dy}] }
            }
            incr i
        }
        foreach dx {-1.5 -0.75 0 0.75 1.5} { foreach dy {-0.6 0 0.6} { reg_via $net via1 [expr {$xt+$dx}] [expr {$yb+$dy}] } }
    }

    set ports {VSS 50.0 4.0 VDD 56.0 4.0 VREG 62.0 4.0 EN 68.0 0.5 enb 70.0 0.5}
    foreach {net yp h} $ports {
        set xt [dict get [list VSS $xvss VDD $xvdd VREG $xvreg EN $xen enb $xenb] $net]
        reg_wire $net metal2 [expr {$xt-0.16}] $yp $xr [expr {$yp+$h}]
        set nv [expr {$h > 1 ? 4 : 1}]
        for {set i 0} {$i < $nv} {incr i} { reg_via $net via1 $xt [expr {$yp + 0.25 + $i*($h-0.5)/max(1,$nv-1)}] }
    }
    reg_trunk VSS $xvss 4.0 {50.0 54.0}
    reg_trunk VDD $xvdd 4.0 [list 56.0 [expr {$ysb+1.0}]]
    reg_trunk VREG $xvreg 4.0 [list 66.0 [expr {$ydb+1.0}] [expr {$yt+2.7}]]
    reg_trunk EN $xen 0.3 {68.0 68.5}
    reg_trunk enb $xenb 0.3 {70.0 70.5}

    # left trunks between the string and the rows, ports at the left edge
    foreach net {VCTRL IB} { reg_reach c0 $net 0.16 }
    set x 168.0
    foreach net {VCTRL IB nbias nbf top vr0 vmid rz o1 gate bias} {
        reg_trunk $net $x 0.3
        set x [expr {$x + 0.8}]
    }
    reg_tracks_draw
    return [list $xr [expr {$yt + 3.0}]]
}


# via1 on each contact rectangle at height y, joined by a metal2 bar
proc core_strap {rects y} {
    set xs {}
    foreach r $rects {
        set x [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]
        via via1 $x $y
        lappend xs $x
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
    rect metal2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
    return [list $x1 $x2]
}

# joins the bottom and top gate contacts with metal1 bars and a spine on the left
proc core_gate_join {d} {
    set gates [dict get $d gate]
    set x0 [expr {[lindex [dict get $d sd] 0 0] - 0.415}]
    set low [lindex $gates 0 1]
    foreach g $gates {
        lassign $g a b c e
        set side [expr {abs($b - $low) < 0.01 ? "low" : "high"}]
        set y($side) [list $b $e]
        lappend xe($side) $c
    }
    foreach side {low high} {
        rect metal1 $x0 [lindex $y($side) 0] [tcl::mathfunc::max {*}$xe($side)] [lindex $y($side) 1]
    }
    rect metal1 $x0 $low [expr {$x0 + 0.2}] [lindex $y(high) 1]
    return [list $x0 [lindex $y(low) 0] [lindex $y(low) 1]]
}

# restorer column with its nfet hanging from nt and its pfet standing on pb,
# gates brought out on metal2 at x - 0.05 and drains on a metal1 riser at x + 1.175
proc core_column {name x nt pb wn wp nsrc psrc gate_top drain_top} {
    if {$wn > 0} {
        set hn [expr {$wn + 1.57}]
        set nb [expr {$nt - $hn}]
        dev ${name}n sky130_fd_pr__nfet_01v8 $x $nb w $wn l 0.15 nf 1 viagb 100
        rect metal1 [expr {$x + 0.395}] 3.9 [expr {$x + 1.185}] $nb
        rect metal1 [expr {$x + 0.645}] [expr {$nb + 0.3}] [expr {$x + 0.935}] [expr {$nb + 0.625}]
        rect metal1 [expr {$x - 0.21}] [expr {$nt - 0.62}] [expr {$x + 0.875}] [expr {$nt - 0.26}]
        via via1 [expr {$x - 0.05}] [expr {$nt - 0.42}]
        set yc [expr {$nb + 0.785 + $wn / 2.0}]
        if {$nsrc eq "rail"} {
            via via1 [expr {$x + 0.57}] $yc
            rect metal2 [expr {$x + 0.41}] 3.9 [expr {$x + 0.73}] $yc
        }
        rect metal1 [expr {$x + 0.895}] [expr {$nb + 0.785}] [expr {$x + 1.26}] [expr {$nt - 0.785}]
    }
    if {$wp > 0} {
        set hp [expr {$wp + 1.66}]
        set pt [expr {$pb + $hp}]
        dev ${name}p sky130_fd_pr__pfet_01v8 $x $pb w $wp l 0.15 nf 1 viagt 100
        rect metal1 [expr {$x + 0.395}] $pt [expr {$x + 1.185}] 19.1
        rect metal1 [expr {$x + 0.645}] [expr {$pt - 0.66}] [expr {$x + 0.935}] [expr {$pt - 0.36}]
        rect metal1 [expr {$x - 0.21}] [expr {$pb + 0.425}] [expr {$x + 0.875}] [expr {$pb + 0.595}]
        via via1 [expr {$x - 0.05}] [expr {$pb + 0.51}]
        set yc [expr {$pb + 0.83 + $wp / 2.0}]
        if {$psrc eq "rail"} {
            via via1 [expr {$x + 0.57}] $yc
            rect metal2 [expr {$x + 0.41}] $yc [expr {$x + 0.73}] 19.1
        }
        rect metal1 [expr {$x + 0.925}] [expr {$pb + 0.89}] [expr {$x + 1.26}] [expr {min($pb + 1.5, $pb + 0.83 + $wp)}]
    }
    set g1 [expr {$wn > 0 ? $nt - 0.58 : $gate_top}]
    set g2 [expr {$wp > 0 ? $pb + 0.67 : $gate_top}]
    rect metal2 [expr {$x - 0.21}] $g1 [expr {$x + 0.11}] $g2
    set d1 [expr {$wn > 0 ? $nt - 0.785 : $drain_top}]
    set d2 [expr {$wp > 0 ? $pb + 0.89 : $drain_top}]
    rect metal1 [expr {$x + 1.09}] $d1 [expr {$x + 1.26}] $d2
}

proc draw_core {} {
    set pitch 10.0
    set xr 24.4
    set y0 4.0
    set yn [expr {$y0 + 23.8}]
    set yp [expr {$yn + 4.82}]
    set ybar [expr {$yn + 4.22}]
    set ywrap [expr {$yn + 4.7}]
    set right [expr {$xr + 3 * $pitch + 1.2}]

    # rails
    foreach layer {metal1 metal2} {
        rect $layer 0 [expr {$yp + 5.675}] $right [expr {$yp + 9.7}]
        rect $layer $xr [expr {$yn - 2.4}] $right $yn
        rect $layer 0 0 $right $y0
        rect $layer 0 19.0 18.9 23.0
    }
    rect metal1 $xr [expr {$yn - 2.4}] $right [expr {$yn + 0.085}]
    for {set x 0.5} {$x < $right - 0.5} {set x [expr {$x + 1.0}]} {
        via via1 $x [expr {$yp + 7.7}]
        via via1 $x 2.0
        if {$x > $xr + 1.0} { via via1 $x [expr {$yn - 1.9}] }
        if {$x < 18.5} { via via1 $x 21.0 }
    }

    # ring columns in the order xr3, xr1, xr2, so only n3 comes back along the row
    foreach c {0 1 2} out {n1 n2 n3} tap {t1 t2 t3} {
        set x [expr {$xr + $c * $pitch}]

        # ring inverter
        set mn [dev rn$c sky130_fd_pr__nfet_01v8_lvt $x $yn w 2.05 l 0.3 nf 2 viagb 100]
        set mp [dev rp$c sky130_fd_pr__pfet_01v8 $x $yp w 4.1 l 0.15 nf 4 viagt 100]
        # the l = 0.3 fingers have poly contacts at both ends, so the top row alone is wired
        rect metal1 [expr {$x + 0.07}] [expr {$yn + 3.025}] [expr {$x + 1.54}] [expr {$yn + 3.195}]
        foreach px {0.72 1.31} {
            rect metal1 [expr {$x + $px}] [expr {$yn + 0.3}] [expr {$x + $px + 0.29}] [expr {$yn + 0.625}]
        }
        core_gate_join $mp
        rect metal1 [expr {$x + 0.07}] [expr {$yn + 3.025}] [expr {$x + 0.27}] [expr {$yp + 5.335}]
        set sd [dict get $mn sd]
        core_strap [list [lindex $sd 0] [lindex $sd 2]] [expr {$yn + 1.1}]
        rect metal2 [expr {$x + 0.41}] [expr {$yn - 0.1}] [expr {$x + 0.73}] [expr {$yn + 1.26}]
        via via1 [expr {$x + 1.16}] [expr {$yn + 2.45}]
        rect metal2 [expr {$x + 1.0}] [expr {$yn + 2.29}] [expr {$x + 1.32}] [expr {$ybar + 0.16}]
        set sd [dict get $mp sd]
        core_strap [list [lindex $sd 1] [lindex $sd 3]] [expr {$yp + 1.2}]
        rect metal2 [expr {$x + 0.89}] [expr {$ybar - 0.16}] [expr {$x + 1.21}] [expr {$yp + 1.36}]
        core_strap [list [lindex $sd 0] [lindex $sd 2] [lindex $sd 4]] [expr {$yp + 4.45}]
        rect metal2 [expr {$x + 0.41}] [expr {$yp + 4.29}] [expr {$x + 2.65}] [expr {$yp + 5.8}]

        # ring node on to the next stage's gate
        set end [expr {$c < 2 ? $x + $pitch + 0.33 : $x + 6.05}]
        rect metal2 [expr {$x + 0.89}] [expr {$ybar - 0.16}] $end [expr {$ybar + 0.16}]
        if {$c > 0} { via via1 [expr {$x + 0.17}] $ybar }
        box [u [expr {$x + 2.0}]]i [u $ybar]i [u [expr {$x + 2.0}]]i [u $ybar]i
        label $out c metal2

        # tap
        set tx [expr {$x + 3.56}]
        dev tn$c sky130_fd_pr__nfet_01v8_lvt $tx [expr {$yn + 1.05}] w 1 l 0.15 nf 1
        dev tp$c sky130_fd_pr__pfet_01v8 $tx $yp w 3 l 0.15 nf 1
        via via1 [expr {$tx + 0.57}] [expr {$yn + 2.15}]
        rect metal2 [expr {$tx + 0.41}] [expr {$yn - 0.1}] [expr {$tx + 0.73}] [expr {$yn + 2.31}]
        rect metal1 [expr {$tx + 0.09}] [expr {$yn + 3.0}] [expr {$tx + 0.875}] [expr {$yn + 3.36}]
        via via1 [expr {$tx + 0.25}] [expr {$yn + 3.2}]
        rect metal2 [expr {$tx + 0.09}] [expr {$yn + 3.04}] [expr {$tx + 0.41}] [expr {$ybar + 0.16}]
        rect metal1 [expr {$tx + 0.09}] [expr {$yp + 0.425}] [expr {$tx + 0.875}] [expr {$yp + 0.595}]
        via via1 [expr {$tx + 0.25}] [expr {$yp + 0.51}]
        rect metal2 [expr {$tx + 0.09}] [expr {$ybar - 0.16}] [expr {$tx + 0.41}] [expr {$yp + 0.67}]
        via via1 [expr {$tx + 0.57}] [expr {$yp + 3.5}]
        rect metal1 [expr {$tx + 0.645}] [expr {$yp + 4.0}] [expr {$tx + 0.935}] [expr {$yp + 4.3}]
        rect metal1 [expr {$tx + 0.645}] [expr {$yn + 1.35}] [expr {$tx + 0.935}] [expr {$yn + 1.675}]
        rect metal2 [expr {$tx + 0.41}] [expr {$yp + 3.34}] [expr {$tx + 0.73}] [expr {$yp + 5.8}]
        rect metal1 [expr {$tx + 0.925}] [expr {$yn + 1.895}] [expr {$tx + 1.26}] [expr {$yn + 2.775}]
        rect metal1 [expr {$tx + 1.09}] [expr {$yn + 2.775}] [expr {$tx + 1.26}] [expr {$yp + 1.5}]
        rect metal1 [expr {$tx + 0.925}] [expr {$yp + 0.89}] [expr {$tx + 1.26}] [expr {$yp + 1.5}]
        stack [expr {$tx + 1.175}] [expr {$yn + 2.3}] metal1 metal4
        box [u [expr {$tx + 1.175}]]i [u [expr {$yn + 2.3}]]i [u [expr {$tx + 1.175}]]i [u [expr {$yn + 2.3}]]i
        label $tap c metal1

        # node down to the bank
        rect metal2 [expr {$x + 5.64}] [expr {$yn + 0.95}] [expr {$x + 5.96}] [expr {$ybar + 0.16}]
        stack [expr {$x + 5.8}] [expr {$yn + 1.2}] metal2 metal4
        rect metal4 [expr {$x + 5.6}] [expr {$y0 + 18.0}] [expr {$x + 6.0}] [expr {$yn + 1.45}]

        # dummy tap load, or the coupling capacitor's lead for t1
        if {$c > 0} {
            dev ct$c sky130_fd_pr__cap_mim_m3_1 [expr {$x + 7.25}] [expr {$yn + 0.6}] w 2 l 2
            rect metal4 [expr {$tx + 0.925}] [expr {$yn + 2.05}] [expr {$x + 8.1}] [expr {$yn + 2.55}]
            rect metal3 [expr {$x + 7.25}] [expr {$yn - 1.45}] [expr {$x + 8.1}] [expr {$yn + 0.6}]
            via via2 [expr {$x + 7.675}] [expr {$yn - 1.2}]
        } else {
            rect metal4 2.5 [expr {$yn + 2.05}] [expr {$tx + 1.425}] [expr {$yn + 2.55}]
        }

        # bank, top plates on the node and bottom plates on the switches
        dev c0$c sky130_fd_pr__cap_mim_m3_1 $x [expr {$y0 + 0.6}] w 3.05 l 3.05
        dev c1$c sky130_fd_pr__cap_mim_m3_1 $x [expr {$y0 + 5.25}] w 3.4 l 6.3
        dev c2$c sky130_fd_pr__cap_mim_m3_1 $x [expr {$y0 + 13.15}] w 6.8 l 7.35
        rect metal4 [expr {$x + 1.2}] [expr {$y0 + 1.6}] [expr {$x + 1.6}] [expr {$y0 + 16.0}]
        rect metal2 $x 0 [expr {$x + 0.5}] [expr {$yn - 2.0}]
        foreach bit {0 1 2} sy {0.5 5.6 14.0} w {2 4 4} nf {2 2 4} cw {3.05 3.4 6.8} {
            set s [dev s$bit$c sky130_fd_pr__nfet_01v8 [expr {$x + 0.8}] [expr {$y0 + $sy}] w $w l 0.15 nf $nf]
            lassign [core_gate_join $s] gx gy1 gy2
            if {$c == 0} { rect metal1 $gx $gy1 $right $gy2 }
            set sd [dict get $s sd]
            set drains {}
            set sources {}
            foreach r $sd i [lsearch -all $sd *] {
                if {$i % 2} { lappend drains $r } else { lappend sources $r }
            }
            set yd [expr {[lindex $sd 0 1] + 0.3}]
            set ys [expr {[lindex $sd 0 3] - 0.3}]
            set d1 [lindex [core_strap $drains $yd] 0]
            set vx [expr {$x + $cw + 0.85}]
            rect metal2 $d1 [expr {$yd - 0.16}] [expr {$vx + 0.25}] [expr {$yd + 0.16}]
            via via2 $vx $yd
            set s1 [lindex [core_strap $sources $ys] 0]
            rect metal2 $x [expr {$ys - 0.16}] $s1 [expr {$ys + 0.16}]
        }
    }

    # ring closure n3 back to the first stage on metal4
    set x [expr {$xr + 2 * $pitch}]
    rect metal2 [expr {$x + 5.55}] $ybar [expr {$x + 6.05}] [expr {$ywrap + 0.25}]
    stack [expr {$x + 5.8}] $ywrap metal2 metal4
    stack [expr {$xr + 0.17}] $ywrap metal1 metal4
    rect metal4 [expr {$xr + 0.17 - 0.25}] [expr {$ywrap - 0.15}] [expr {$x + 6.05}] [expr {$ywrap + 0.15}]

    # restorer and enable, nfets below a metal3 channel and pfets above it
    set nt 8.2
    set pb [expr {$nt + 4.5}]
    foreach k {1 2 3 4 5} { set track($k) [expr {$nt + 0.75 * $k}] }
    set cols {}
    foreach i {0 1 2 3 4 5 6 7} { lappend cols [expr {1.6 + 2.05 * $i}] }
    lassign $cols xa xb xc xd xe xf xg xh
    core_column enb $xa $nt $pb 0.5 1 rail rail 0 0
    core_column off $xb $nt $pb 0.42 0.42 rail open 0 0
    core_column gn $xc $nt $pb 0.42 0 open open $track(1) $track(4)
    core_column l1 $xd $nt $pb 1 2 rail rail 0 0
    core_column l2 $xe $nt $pb 1 2 rail rail 0 0
    core_column l3 $xf $nt $pb 2 4 rail rail 0 0
    core_column l4a $xg $nt $pb 2 4 rail rail 0 0
    core_column l4b $xh $nt $pb 2 4 rail rail 0 0

    # EN and enb
    rect metal3 0 [expr {$track(1) - 0.15}] [expr {$xc + 0.2}] [expr {$track(1) + 0.15}]
    stack [expr {$xa - 0.05}] $track(1) metal2 metal3
    stack [expr {$xc - 0.05}] $track(1) metal2 metal3
    rect metal3 0 [expr {$track(2) - 0.15}] [expr {$xb + 0.2}] [expr {$track(2) + 0.15}]
    stack [expr {$xa + 1.3}] $track(2) metal1 metal3
    stack [expr {$xb - 0.05}] $track(2) metal2 metal3
    # one wide piece, because the two pads on a thin track leave a notch
    rect metal3 [expr {$xa + 1.05}] [expr {$track(2) - 0.25}] [expr {$xb + 0.2}] [expr {$track(2) + 0.25}]

    # li, the restorer's input, up to the coupling capacitor
    rect metal3 0.65 [expr {$track(3) - 0.15}] [expr {$xd + 0.2}] [expr {$track(3) + 0.15}]
    rect metal3 0.65 [expr {$track(3) - 0.15}] 0.95 24.3
    stack [expr {$xb + 1.3}] $track(3) metal1 metal3
    set yc [expr {$nt - 1.99 + 0.785 + 0.21}]
    via via1 [expr {$xc + 0.57}] $yc
    rect metal2 [expr {$xc + 0.41}] $yc [expr {$xc + 0.73}] $track(3)
    stack [expr {$xc + 0.57}] $track(3) metal2 metal3
    stack [expr {$xd - 0.05}] $track(3) metal2 metal3
    dev ct0 sky130_fd_pr__cap_mim_m3_1 0.4 24.0 w 5 l 5
    rect metal4 2.5 28.5 3.5 [expr {$yn + 2.55}]

    # lf between the switches and the self-bias resistor
    set yc [expr {$pb + 0.83 + 0.21}]
    via via1 [expr {$xb + 0.57}] $yc
    rect metal2 [expr {$xb + 0.41}] $track(4) [expr {$xb + 0.73}] $yc
    stack [expr {$xb + 0.57}] $track(4) metal2 metal3
    stack [expr {$xc + 1.3}] $track(4) metal1 metal3
    set r [dev rf sky130_fd_pr__res_high_po_0p35 19.4 4.6 l 25 nx 4]
    set ends [lsort -real -index 1 [dict get $r sd]]
    set bottom [lsort -real -index 0 [lrange $ends 0 3]]
    set top [lsort -real -index 0 [lrange $ends 4 7]]
    foreach {a b} [list [lindex $top 0] [lindex $top 1] [lindex $bottom 1] [lindex $bottom 2] [lindex $top 2] [lindex $top 3]] {
        set ym [expr {([lindex $a 1] + [lindex $a 3]) / 2.0}]
        rect metal1 [lindex $a 0] [expr {$ym - 0.15}] [lindex $b 2] [expr {$ym + 0.15}]
    }
    set ym [expr {([lindex $bottom 0 1] + [lindex $bottom 0 3]) / 2.0}]
    set xlf [expr {([lindex $bottom 0 0] + [lindex $bottom 0 2]) / 2.0}]
    set xlo [expr {([lindex $bottom 3 0] + [lindex $bottom 3 2]) / 2.0}]
    stack $xlf $ym metal1 metal3
    stack $xlo $ym metal1 metal3
    rect metal3 [expr {$xb + 0.32}] [expr {$track(4) - 0.15}] [expr {$xlf + 0.15}] [expr {$track(4) + 0.15}]
    rect metal3 [expr {$xlf - 0.15}] $ym [expr {$xlf + 0.15}] $track(4)

    # lo on to the resistor, and the output chain on metal1 jumpers
    stack [expr {$xd + 1.3}] $track(5) metal1 metal3
    rect metal3 [expr {$xd + 1.05}] [expr {$track(5) - 0.15}] [expr {$xlo + 0.15}] [expr {$track(5) + 0.15}]
    rect metal3 [expr {$xlo - 0.15}] $ym [expr {$xlo + 0.15}] $track(5)
    set yj [expr {$pb - 0.3}]
    foreach {from to} [list $xd $xe $xe $xf $xf $xg] {
        rect metal1 [expr {$from + 1.09}] [expr {$yj - 0.085}] [expr {$to - 0.05}] [expr {$yj + 0.085}]
        via via1 [expr {$to - 0.05}] $yj
    }
    rect metal2 [expr {$xg - 0.21}] [expr {$nt + 0.24}] [expr {$xh + 0.11}] [expr {$nt + 0.56}]
    rect metal1 [expr {$xg + 1.09}] [expr {$yj - 0.085}] [expr {$xh + 1.26}] [expr {$yj + 0.085}]
    stack [expr {$xh + 1.3}] [expr {$nt + 1.2}] metal1 metal4
    rect metal4 [expr {$xh + 1.05}] 0 [expr {$xh + 1.55}] [expr {$nt + 1.45}]
    foreach {name x y} [list li [expr {$xd - 0.05}] $track(3) lf $xlf $track(4) lo $xlo $track(5) ] {
        box [u $x]i [u $y]i [u $x]i [u $y]i
        label $name c metal3
    }
}

proc pin {name layer x1 y1 x2 y2} {
    box [u $x1]i [u $y1]i [u $x2]i [u $y2]i
    label $name c $layer
    port make
}

# halves
load vco_reg -silent
lassign [draw_reg] width height
foreach {net layer} {VCTRL metal2 IB metal2} {
    lassign [dict get $::reg_tracks c0 $net] y w
    pin $net $layer 0 [expr {$y - $w/2}] 0.5 [expr {$y + $w/2}]
}
set reg_pins {VSS {50.0 4.0} VDD {56.0 4.0} VREG {62.0 4.0} EN {68.0 0.5} enb {70.0 0.5}}
dict for {net pin} $reg_pins {
    lassign $pin y h
    pin $net metal2 [expr {$width - 0.5}] $y $width [expr {$y + $h}]
}
save vco_reg

load vco_core -silent
draw_core
set core_pins {
    VSS metal2 0 0 0.5 4.0
    EN metal3 0 8.8 0.5 9.1
    enb metal3 0 9.55 0.5 9.85
    VDD metal2 0 19.0 0.5 23.0
    VREG metal2 0 38.3 0.5 42.3
    BAND0 metal1 55.1 4.925 55.6 5.095
    BAND1 metal1 55.1 10.025 55.6 10.195
    BAND2 metal1 55.1 18.425 55.6 18.595
    RING metal4 17.0 0 17.5 0.5
}
foreach {name layer x1 y1 x2 y2} $core_pins {
    pin $name $layer $x1 $y1 $x2 $y2
}
save vco_core

# getcell puts a cell's outline, not its origin, at the box
proc place {cell x y} {
    load $cell -silent
    select top cell
    lassign [box values] bx by
    load vco -silent
    box [expr {[u $x] + $bx}]i [expr {[u $y] + $by}]i [expr {[u $x] + $bx}]i [expr {[u $y] + $by}]i
    getcell $cell
}

# the core sits right of the regulator and above its pins, so no joint crosses another
set cx [expr {$width + 14.0}]
set cy 90.0
place vco_reg 0 0
place vco_core $cx $cy

# joints, a metal3 riser each, in the order of the regulator's pins
set x [expr {$width + 1.0}]
foreach {net riser} {VSS 1.5 VDD 1.5 VREG 1.5 enb 0.3 EN 0.3} {
    set from [dict get $reg_pins $net]
    set to [lsearch -inline -all -index 0 [lmap {n l x1 y1 x2 y2} $core_pins {list $n $l $y1 $y2}] $net]
    lassign [lindex $to 0] - layer y1 y2
    set y1 [expr {$cy + $y1}]
    set y2 [expr {$cy + $y2}]
    set y0 [lindex $from 0]
    set top [expr {$y0 + [lindex $from 1]}]
    rect metal3 $x $y0 [expr {$x + $riser}] $y2
    rect metal2 [expr {$width - 0.5}] $y0 [expr {$x + $riser}] $top
    rect $layer $x $y1 [expr {$cx + 0.5}] $y2
    set xc [expr {$x + $riser / 2}]
    for {set y [expr {$y0 + 0.25}]} {$y < $top - 0.2} {set y [expr {$y + 0.8}]} { via via2 $xc $y }
    if {$layer eq "metal2"} {
        for {set y [expr {$y1 + 0.25}]} {$y < $y2 - 0.2} {set y [expr {$y + 0.8}]} { via via2 $xc $y }
    }
    set joint($net) [list $x $y0 [expr {$x + $riser}] $y2]
    set x [expr {$x + $riser + 0.8}]
}

# ports of the vco, on metal of the top cell
foreach net {VCTRL IB} {
    lassign [dict get $::reg_tracks c0 $net] y w
    rect metal2 0 [expr {$y - $w/2}] 0.5 [expr {$y + $w/2}]
    pin $net metal2 0 [expr {$y - $w/2}] 0.5 [expr {$y + $w/2}]
}
foreach net {VDD VSS EN} {
    lassign $joint($net) x1 y1 x2 y2
    set ym [expr {($y1 + $y2) / 2}]
    rect metal3 $x1 $ym $x2 [expr {$ym + 0.5}]
    pin $net metal3 $x1 $ym $x2 [expr {$ym + 0.5}]
}
foreach {name layer x1 y1 x2 y2} $core_pins {
    if {$name in {BAND0 BAND1 BAND2 RING}} {
        set at [list [expr {$cx + $x1}] [expr {$cy + $y1}] [expr {$cx + $x2}] [expr {$cy + $y2}]]
        rect $layer {*}$at
        pin $name $layer {*}$at
    }
}
save vco
gds write vco
puts "vco drawn"
quit -noprompt
