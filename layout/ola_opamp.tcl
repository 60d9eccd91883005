# ola_opamp with its CMFB on the kit's device generators (run from the project root)

# device table, equal to spice/ola_opamp.spice: total width and length in um
# MOS: name model w l nf drain gate source bulk
set mos_table {
    xmref  pfet_01v8     50   1    5   ibias ibias vdd   vdd
    xmtail pfet_01v8     400  1    40  tail  ibias vdd   vdd
    xmcmt  pfet_01v8     180  1    18  ctail ibias vdd   vdd
    xmbn   pfet_01v8     50   1    5   vbn   ibias vdd   vdd
    xmbc   pfet_01v8     20   1    2   vcn   ibias vdd   vdd
    xm11p  pfet_01v8     1000 1    100 outp  ibias vdd   vdd
    xm11n  pfet_01v8     1000 1    100 outn  ibias vdd   vdd
    xmnb   nfet_01v8     4    1    1   vbn   vbn   vss   vss
    xmcn   nfet_01v8     1.25 4    1   vcn   vcn   vss   vss
    xmcps  nfet_01v8     1.6  1    1   vcp   vbn   vss   vss
    xmcpd  pfet_01v8_lvt 2    1    1   vcp   vcp   scp   vdd
    xmnf   nfet_01v8     2.4  1    1   vbp   vbn   vss   vss
    xmnp   nfet_01v8_lvt 2    0.25 1   vbp   cma   snp   vss
    xmpd   pfet_01v8_lvt 16   1    2   vbp   vbp   spd   vdd
    xm1p   pfet_01v8_lvt 160  0.35 16  fp    inp   tail  tail
    xm1n   pfet_01v8_lvt 160  0.35 16  fn    inn   tail  tail
    xmsp   nfet_01v8_lvt 48   0.25 8   fp    cmg   ssp   vss
    xmsn   nfet_01v8_lvt 48   0.25 8   fn    cmg   ssn   vss
    xmncp  nfet_01v8     24   0.3  8   xp    vcn   fp    vss
    xmncn  nfet_01v8     24   0.3  8   xn    vcn   fn    vss
    xmpcp  pfet_01v8_lvt 40   0.5  4   xp    vcp   up    vdd
    xmpcn  pfet_01v8_lvt 40   0.5  4   xn    vcp   un    vdd
    xmplp  pfet_01v8_lvt 44   1    4   up    vbp   spp   vdd
    xmpln  pfet_01v8_lvt 44   1    4   un    vbp   spn   vdd
    xmzp   nfet_01v8_lvt 23.6 0.8  2   zp    vzp   outp  vss
    xmzn   nfet_01v8_lvt 23.6 0.8  2   zn    vzn   outn  vss
    xmzrp  nfet_01v8_lvt 2    0.8  1   vzp   vzp   outp  vss
    xmzrn  nfet_01v8_lvt 2    0.8  1   vzn   vzn   outn  vss
    xmzbp  pfet_01v8     20   1    2   vzp   ibias vdd   vdd
    xmzbn  pfet_01v8     20   1    2   vzn   ibias vdd   vdd
    xm9p   nfet_01v8     80   0.3  8   outp  xp    vss   vss
    xm9n   nfet_01v8     80   0.3  8   outn  xn    vss   vss
    xmcb   pfet_01v8_lvt 68.4 0.5  6   cmg   cms   scb   vdd
    xmca   pfet_01v8_lvt 68.4 0.5  6   cma   cmr   sca   vdd
    xmdb   nfet_01v8_lvt 12.8 0.25 2   cmg   cmg   sdb   vss
    xmda   nfet_01v8_lvt 22.4 0.25 4   cma   cma   sda   vss
}

# res_high_po: name width l segments end1 end2 (bodies on vss)
set res_table {
    xrnp  1p41 88.2  4 snp  vss
    xrpd  1p41 52.6  2 vdd  spd
    xrsp  1p41 2.5   1 ssp  vss
    xrsn  1p41 2.5   1 ssn  vss
    xrpp  1p41 18.3  1 vdd  spp
    xrpn  1p41 18.3  1 vdd  spn
    xrsnp 0p35 215   8 outp cms
    xrsnn 0p35 215   8 outn cms
    xrref 0p35 107.4 4 vcm  cmr
    xrcb  1p41 12.6  3 ctail scb
    xrca  1p41 12.6  3 ctail sca
    xrdb  1p41 12.7  1 sdb  vss
    xrda  1p41 6.73  1 sda  vss
    xrcp  1p41 122   4 vdd  scp
}

# cap_mim_m3_1: name side top bottom
set cap_table {
    xccp 15.1 xp   zp
    xccn 15.1 xn   zn
    xcsp 6.2  outp cms
    xcsn 6.2  outn cms
    xcsg 8.8  cms  vss
    xcrp 6.2  vcm  cmr
    xcrn 6.2  vcm  cmr
    xcrg 8.8  cmr  vss
}

# rows from top to bottom, each {options {entries}}
# option: well NET = one n-well under the row on NET, the bulk of all its devices
# entry: device [fingers] [m = mirrored] [d = dummy] [s = sources on the outer columns]
#        [+N = N um of extra room]
# A split pair is drawn so that every n-side instance is the mirror image of a p-side
# one and both halves share a centroid: N P P N P N N P in one row, or a p-n row over
# an n-p row.
set rows {
    {{} {{xm11p 50} {xmtail 20} {xm11n 50 m}}}
    {{} {{xm11p 50} {xmtail 20} {xm11n 50 m}}}
    {{} {{xmcmt 9} {xmbn 5} {xmpcp 4 s} {xmplp 2} {xmpln 2 m} {xmpcn 4 s m} {xmref 5 m} {xmcmt 9 m}}}
    {{} {{xmzbp 2} {xmbc 2} {xmpd 2} {xmpln 2} {xmplp 2 m} {xmcpd 1 m} {xmzbn 2 m}}}
    {{well tail} {{xm1p 4 d s} {xm1n 4 s} {xm1p 4 s} {xm1p 4 s} {xm1n 4 s}
        {xm1p 4 s m} {xm1n 4 s m} {xm1n 4 s m} {xm1p 4 s m} {xm1p 4 d s m}}}
    {{} {{xm9p 4 s} {xmncp 4 s} {xmsp 4 s} {xmsn 4 s m} {xmncn 4 s m} {xm9n 4 s m}}}
    {{} {{xm9n 4 s} {xmncn 4 s} {xmsn 4 s} {xmsp 4 s m} {xmncp 4 s m} {xm9p 4 s m}}}
    {{well vdd} {{xmca 3 d} {xmca 3} {xmcb 3 m} {xmca 3 d m}}}
    {{well vdd} {{xmca 3 d} {xmcb 3} {xmca 3 m} {xmca 3 d m}}}
    {{} {{xmdb 1} {xmzp 2} {xmzrp 1} {xmnb 1} {xmcn 1} {xmnf 1} {xmda 4} {xmnp 1} {xmcps 1} {xmzrn 1 m} {xmzn 2 m} {xmdb 1 m}}}
    {{} {{xrsnp} {xrpp} {xrsp} {xrca} {xrda} {xrnp} {xrref} {xrpd} {xrcp} {xrdb} {xrcb m} {xrsn m} {xrpn m} {xrsnn m}}}
    {{} {{xccp} {xcsp} {xcrp} {xcsg} {xcrg} {xcrn m} {xcsn m} {xccn m}}}
}

# matched devices, p side first; their nets pair up terminal by terminal
set twins {
    {xm1p xm1n} {xmca xmcb} {xmsp xmsn} {xmncp xmncn} {xmpcp xmpcn} {xmplp xmpln}
    {xm9p xm9n} {xm11p xm11n} {xmzp xmzn} {xmzrp xmzrn} {xmzbp xmzbn} {xrsp xrsn} {xrpp xrpn} {xrsnp xrsnn}
    {xrca xrcb} {xccp xccn} {xcsp xcsn}
}

# ports get a trunk in the margin and a label
set ports {inp inn outp outn vcm ibias vdd vss}

# wiring pitches in um
set gap 1.6
set track_pitch 0.7
set trunk_pitch 1.0
set stub_pitch 0.8
set power_width 1.0

set out_dir build/layout
file mkdir $out_dir/work
cd $out_dir/work

proc grid {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    set xa [grid [expr {min($x0, $x1)}]]
    set xb [grid [expr {max($x0, $x1)}]]
    set ya [grid [expr {min($y0, $y1)}]]
    set yb [grid [expr {max($y0, $y1)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# vias with their enclosures, centred on x y
proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc mcon {x y} {
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# contact down to a guard ring, which the generator leaves on local interconnect
proc ring_contact {x y} {
    mcon $x $y
    via1 $x $y
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# rectangles of a generated cell by layer, in um about its origin
proc cell_rects {def} {
    writeall force $def
    set file [open $def.mag]
    set layer ""
    set rects [dict create]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            dict lappend rects $layer [list [expr {$x0 * 0.005}] [expr {$y0 * 0.005}] \
                [expr {$x1 * 0.005}] [expr {$y1 * 0.005}]]
        }
    }
    close $file

    # extent of everything drawn, which can pass the generator's own bounding box
    set box {1e9 1e9 -1e9 -1e9}
    dict for {layer list} $rects {
        if {$layer eq "checkpaint"} continue
        foreach r $list {
            lassign $r x0 y0 x1 y1
            lassign $box bx0 by0 bx1 by1
            set box [list [expr {min($bx0, $x0)}] [expr {min($by0, $y0)}] \
                [expr {max($bx1, $x1)}] [expr {max($by1, $y1)}]]
        }
    }
    dict set rects bbox [list $box]
    return $rects
}

proc layer_rects {rects names} {
    set found {}
    foreach name $names {
        if {[dict exists $rects $name]} { lappend found {*}[dict get $rects $name] }
    }
    return $found
}

proc centre {r} {
    lassign $r x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

# generated cells, one per parameter set
array set defs {}
proc make_def {device params} {
    global defs
    set key "$device $params"
    if {![info exists defs($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::$device scratch {*}$params
        set def [instance list celldef scratch]
        select cell scratch
        delete
        set defs($key) [list $def [cell_rects $def]]
    }
    return $defs($key)
}

# ring sides and top of a guard ring, from its contacts
proc ring_of {rects} {
    set contacts [layer_rects $rects {psubdiffcont nsubdiffcont}]
    set left 1e9; set right -1e9; set top -1e9
    foreach r $contacts {
        lassign [centre $r] x y
        set left [expr {min($left, $x)}]
        set right [expr {max($right, $x)}]
        set top [expr {max($top, $y)}]
    }
    return [list $left $right $top]
}

# instance bookkeeping: every connection point in top coordinates
set stubs {}

proc place {def x y mirror} {
    set x [grid $x]
    set y [grid $y]
    if {$mirror} {
        getcell $def child 0 0 parent ${x}um ${y}um h
    } else {
        getcell $def child 0 0 parent ${x}um ${y}um
    }
    return [list $x $y]
}

# stub: net, layer (m3 or m4), x, start y, in top coordinates
proc add_stub {row net layer x y} {
    global stubs
    lappend stubs [list $row $net $layer $x $y]
}

# pick a free position nearest to want, within lo..hi
proc pick {used lo hi want pitch} {
    set best ""
    for {set x $lo} {$x <= $hi + 1e-6} {set x [expr {$x + 0.01}]} {
        set free 1
        foreach u $used {
            if {abs($u - $x) < $pitch - 1e-6} { set free 0; break }
        }
        if {$free && ($best eq "" || abs($x - $want) < abs($best - $want))} { set best $x }
    }
    if {$best eq ""} { error "no room for a stub between $lo and $hi beside $used" }
    return [grid $best]
}

# size lookups
foreach {name model w l nf d g s b} $mos_table {
    set mos($name) [list $model $w $l $nf $d $g $s $b]
}
foreach {name width l segments a b} $res_table {
    set res($name) [list $width $l $segments $a $b]
}
foreach {name side top bottom} $cap_table {
    set cap($name) [list $side $top $bottom]
}

proc mos_params {name fingers} {
    global mos
    lassign $mos($name) model w l nf
    set finger [expr {double($w) / $nf}]
    return [list sky130_fd_pr__$model [list w $finger l $l nf $fingers topc 1 botc 0]]
}

# Magic extracts a snake a little shorter or longer than its segments add up to,
# so the segment length is corrected until the extracted length is the table's.
array set snakes {}
proc snake_params {device l segments} {
    global snakes
    if {[info exists snakes($device,$l,$segments)]} { return $snakes($device,$l,$segments) }
    set segment [expr {double($l) / $segments}]
    for {set attempt 0} {$attempt < 5} {incr attempt} {
        set params [list l [format %.2f $segment] nx $segments snake 1]
        lassign [make_def $device $params] def
        load $def
        extract do local
        extract all
        ext2spice lvs
        ext2spice -o $def.spice
        set file [open $def.spice]
        set text [read $file]
        close $file
        load ola_opamp
        if {![regexp { l=([0-9.]+)} $text -> extracted]} { error "no length extracted from $def" }
        if {abs($extracted - $l) < 0.002 * $l} break
        set segment [expr {$segment * $l / $extracted}]
    }
    set snakes($device,$l,$segments) $params
    return $params
}

proc entry_params {entry} {
    global mos res cap
    set name [lindex $entry 0]
    if {[info exists mos($name)]} {
        return [mos_params $name [lindex $entry 1]]
    } elseif {[info exists res($name)]} {
        lassign $res($name) width l segments
        set device sky130_fd_pr__res_high_po_$width
        set params [list l [expr {double($l) / $segments}]]
        if {$segments > 1} { set params [snake_params $device $l $segments] }
        return [list $device $params]
    } else {
        lassign $cap($name) side
        return [list sky130_fd_pr__cap_mim_m3_1 [list w $side l $side]]
    }
}

# one MOS instance: straps and stub starts, in local coordinates then mirrored
proc wire_mos {row name entry rects ox oy mirror slot} {
    global mos stub_pitch power_width
    lassign $mos($name) model w l nf dnet gnet snet bnet
    set dummy [expr {"d" in $entry}]
    set sx [expr {$mirror ? -1 : 1}]
    lassign [ring_of $rects] ring_left ring_right ring_top

    # source and drain columns, left to right, drains outermost unless the entry says s
    set columns {}
    set ylo 1e9; set yhi -1e9
    foreach r [layer_rects $rects {ndiffc pdiffc}] {
        lassign $r x0 y0 x1 y1
        lappend columns [expr {($x0 + $x1) / 2.0}]
        set ylo [expr {min($ylo, $y0)}]
        set yhi [expr {max($yhi, $y1)}]
    }
    set columns [lsort -real $columns]
    set drains {}; set sources {}
    set outer drains; set inner sources
    if {"s" in [lrange $entry 1 end]} { set outer sources; set inner drains }
    set i 0
    foreach x $columns {
        if {$i % 2 == 0} { lappend $outer $x } else { lappend $inner $x }
        incr i
    }

    # gate contacts above and below the channel
    set gates_top {}; set gates_bottom {}
    foreach r [layer_rects $rects polycont] {
        lassign [centre $r] x y
        if {$y > $yhi} { lappend gates_top [list $x $y] } else { lappend gates_bottom [list $x $y] }
    }

    set power [expr {[lsearch {vdd vss} $snet] >= 0 && $w / $nf >= 5}]
    set width [expr {$power ? $power_width : 0.3}]
    set split [expr {$yhi - $ylo >= 1.2}]
    if {$split} {
        set yd [expr {$yhi - 0.25 - $width / 2}]
        set ys [expr {$ylo + 0.25 + $width / 2}]
    } else {
        set yd [expr {($ylo + $yhi) / 2}]
        set ys $yd
    }
    set tie_source [expr {$dummy || $snet eq $bnet}]

    # stub positions
    lassign $slot lo hi
    set lo [expr {$lo + 0.3}]
    set hi [expr {$hi - 0.3}]
    set ring_lo [expr {max($lo, $ring_left + 0.4)}]
    set ring_hi [expr {min($hi, $ring_right - 0.4)}]
    set gate_lo [expr {$ring_left + 0.55}]
    set gate_hi [expr {$ring_right - 0.55}]
    set used {}
    set plan {}
    if {$dummy} {
        set x [pick $used $ring_lo $ring_hi 0.0 $stub_pitch]
        lappend used $x
        lappend plan [list bulk $x]
    }
    if {!$dummy} {
        foreach group [list $gates_top $gates_bottom] {
            if {$group eq {}} continue
            set x [pick $used $gate_lo $gate_hi 0.0 $stub_pitch]
            lappend used $x
            lappend plan [list gate $x [lindex $group 0 1] [lsort -real [lmap p $group {lindex $p 0}]]]
        }
        if {!$tie_source} {
            # on the ring's top, or on its left side between the straps of a narrow device
            if {[catch {pick $used $ring_lo $ring_hi $ring_left $stub_pitch} x]} {
                set x [grid $ring_left]
                lappend plan [list side $x]
            } else {
                lappend plan [list bulk $x]
            }
            lappend used $x
        }
        if {$split} {
            set x [pick $used $lo $hi [expr {($lo + $hi) / 2 - 0.8}] $stub_pitch]
            lappend used $x
            lappend plan [list drain $x]
            set x [pick $used $lo $hi [expr {($lo + $hi) / 2 + 0.8}] $stub_pitch]
            lappend used $x
            lappend plan [list source $x]
        } else {
            # drain strap to the left, source strap to the right, on one line
            set x [pick $used $lo [expr {[lindex $columns end] - 0.6}] -100 $stub_pitch]
            lappend used $x
            lappend plan [list drain $x]
            set x [pick $used [expr {max($x, [lindex $columns 0]) + 0.6}] $hi 100 $stub_pitch]
            lappend used $x
            lappend plan [list source $x]
        }
    }

    foreach step $plan {
        lassign $step kind x yg xs
        set tx [expr {$ox + $sx * $x}]
        switch $kind {
            gate {
                set x0 [expr {min([lindex $xs 0], $x) - 0.18}]
                set x1 [expr {max([lindex $xs end], $x) + 0.18}]
                rect m1 [expr {$ox + $sx * $x0}] [expr {$oy + $yg - 0.115}] \
                    [expr {$ox + $sx * $x1}] [expr {$oy + $yg + 0.115}]
                via1 $tx [expr {$oy + $yg}]
                via2 $tx [expr {$oy + $yg}]
                add_stub $row $gnet m3 $tx [expr {$oy + $yg}]
            }
            drain {
                strap $ox $oy $sx $drains $x $yd $width
                via2 $tx [expr {$oy + $yd}]
                add_stub $row $dnet m3 $tx [expr {$oy + $yd}]
            }
            source {
                strap $ox $oy $sx $sources $x $ys $width
                via2 $tx [expr {$oy + $ys}]
                add_stub $row $snet m3 $tx [expr {$oy + $ys}]
            }
            side {
                set yb [expr {($yd + $ys) / 2}]
                ring_contact $tx [expr {$oy + $yb}]
                via2 $tx [expr {$oy + $yb}]
                add_stub $row $bnet m3 $tx [expr {$oy + $yb}]
            }
            bulk {
                ring_contact $tx [expr {$oy + $ring_top}]
                via2 $tx [expr {$oy + $ring_top}]
                add_stub $row $bnet m3 $tx [expr {$oy + $ring_top}]
            }
        }
    }

    # ties to the guard ring
    set ring_sides [list $ring_left $ring_right]
    if {$tie_source} {
        if {!$split} { set ring_sides [list $ring_right] }
        strap $ox $oy $sx $sources [lindex $ring_sides 0] $ys $width
        strap $ox $oy $sx $sources [lindex $ring_sides end] $ys $width
        foreach side $ring_sides { ring_contact [expr {$ox + $sx * $side}] [expr {$oy + $ys}] }
    }
    if {$dummy} {
        strap $ox $oy $sx $drains $ring_left $yd $width
        strap $ox $oy $sx $drains $ring_right $yd $width
        set yg [lindex $gates_top 0 1]
        rect m1 [expr {$ox + $sx * $ring_left}] [expr {$oy + $yg - 0.115}] \
            [expr {$ox + $sx * $ring_right}] [expr {$oy + $yg + 0.115}]
        foreach side [list $ring_left $ring_right] {
            ring_contact [expr {$ox + $sx * $side}] [expr {$oy + $yd}]
            mcon [expr {$ox + $sx * $side}] [expr {$oy + $yg}]
        }
    }
}

# metal2 strap over columns at y, reaching x, with a via at each column and at x
proc strap {ox oy sx columns x y width} {
    set xs [lsort -real [concat $columns [list $x]]]
    set half [expr {$width / 2}]
    rect m2 [expr {$ox + $sx * ([lindex $xs 0] - 0.16)}] [expr {$oy + $y - $half}] \
        [expr {$ox + $sx * ([lindex $xs end] + 0.16)}] [expr {$oy + $y + $half}]
    foreach c $columns { via1 [expr {$ox + $sx * $c}] [expr {$oy + $y}] }
}

# one resistor: both ends and the guard ring
proc wire_res {row name rects ox oy mirror slot} {
    global res stub_pitch
    lassign $res($name) width l segments anet bnet
    set sx [expr {$mirror ? -1 : 1}]
    lassign [ring_of $rects] ring_left ring_right ring_top
    set ends [lsort -real -index 1 -decreasing [lmap r [layer_rects $rects xpolycontact] {centre $r}]]
    if {$segments > 1} { set ends [lsort -real -index 0 $ends] }
    lassign $slot lo hi
    set lo [expr {$lo + 0.3}]
    set hi [expr {$hi - 0.3}]
    set used {}
    foreach end $ends net [list $anet $bnet] {
        lassign $end x y
        set s [pick $used $lo $hi $x $stub_pitch]
        lappend used $s
        # the generator leaves narrow ends on local interconnect
        set covered 0
        foreach r [layer_rects $rects viali] {
            lassign $r x0 y0 x1 y1
            if {$x0 <= $x && $x <= $x1 && $y0 <= $y && $y <= $y1} { set covered 1 }
        }
        if {!$covered} {
            foreach dy {-0.6 0 0.6} { mcon [expr {$ox + $sx * $x}] [expr {$oy + $y + $dy}] }
            rect m1 [expr {$ox + $sx * $x - 0.115}] [expr {$oy + $y - 0.745}] \
                [expr {$ox + $sx * $x + 0.115}] [expr {$oy + $y + 0.745}]
        }
        via1 [expr {$ox + $sx * $x}] [expr {$oy + $y}]
        rect m2 [expr {$ox + $sx * (min($x, $s) - 0.16)}] [expr {$oy + $y - 0.15}] \
            [expr {$ox + $sx * (max($x, $s) + 0.16)}] [expr {$oy + $y + 0.15}]
        via2 [expr {$ox + $sx * $s}] [expr {$oy + $y}]
        add_stub $row $net m3 [expr {$ox + $sx * $s}] [expr {$oy + $y}]
    }
    set s [pick $used [expr {max($lo, $ring_left + 0.4)}] [expr {min($hi, $ring_right - 0.4)}] 0 $stub_pitch]
    ring_contact [expr {$ox + $sx * $s}] [expr {$oy + $ring_top}]
    via2 [expr {$ox + $sx * $s}] [expr {$oy + $ring_top}]
    add_stub $row vss m3 [expr {$ox + $sx * $s}] [expr {$oy + $ring_top}]
}

# one MIM capacitor: top plate and the bottom plate's via strip, both on metal4
proc wire_cap {row name rects ox oy mirror} {
    global cap
    lassign $cap($name) side tnet bnet
    set sx [expr {$mirror ? -1 : 1}]
    lassign [lindex [layer_rects $rects mimcapcontact] 0] x0 y0 x1 y1
    add_stub $row $tnet m4 [expr {$ox + $sx * ($x0 + $x1) / 2}] [expr {$oy + $y1 - 0.3}]
    lassign [lindex [layer_rects $rects via3] 0] x0 y0 x1 y1
    add_stub $row $bnet m4 [expr {$ox + $sx * ($x0 + $x1) / 2}] [expr {$oy + $y1 - 0.1}]
}

proc entry_nets {entry} {
    global mos res cap
    set name [lindex $entry 0]
    if {[info exists mos($name)]} {
        lassign $mos($name) model w l nf d g s b
        if {"d" in $entry} { return [list $b] }
        return [list $g $d $s $b]
    } elseif {[info exists res($name)]} {
        lassign $res($name) width l segments a b
        return [list $a $b vss]
    } else {
        lassign $cap($name) side top bottom
        return [list $top $bottom]
    }
}

# twin nets from the matched devices, terminal by terminal
array set twin_net {}
foreach pair $twins {
    lassign $pair p n
    set p_nets [entry_nets [list $p]]
    set n_nets [entry_nets [list $n]]
    if {[llength $p_nets] != [llength $n_nets]} { error "twins $p and $n differ in kind" }
    foreach a $p_nets b $n_nets {
        if {$a eq $b} continue
        foreach {x y} [list $a $b $b $a] {
            if {[info exists twin_net($x)] && $twin_net($x) ne $y} {
                error "net $x is the twin of both $twin_net($x) and $y"
            }
            set twin_net($x) $y
        }
    }
}

# Tracks of a channel, top to bottom: the twins in an order that reads the same
# backwards with p and n exchanged, so every twin has the mirror image of the
# other's neighbours. The nets without a twin go in the middle, so that no track
# runs beside its own twin, and the most sensitive pairs go next to them, where
# their two stubs differ least in length.
set twin_priority {inp fp xp zp up cma cmr sca ssp spp outp}
proc track_order {nets flip} {
    global twin_net twin_priority
    set singles {}
    set pairs {}
    foreach net $nets {
        if {![info exists twin_net($net)] || $twin_net($net) ni $nets} {
            lappend singles $net
        } elseif {$twin_net($net) ni $pairs} {
            lappend pairs $net
        }
    }

    # pairs by the priority list, then the rest in table order
    set ordered {}
    foreach net $twin_priority {
        if {[info exists twin_net($net)] && ($net in $pairs || $twin_net($net) in $pairs)} {
            lappend ordered $net
        }
    }
    foreach net $pairs {
        if {$net ni $ordered && $twin_net($net) ni $ordered} { lappend ordered $net }
    }
    set upper [lreverse $ordered]
    set lower [lmap net $ordered {set twin_net($net)}]

    # p above n in every other channel, so that a net over several rows gets
    # stubs of both lengths
    if {$flip} {
        set upper [lmap net $upper {set twin_net($net)}]
        set lower [lmap net $lower {set twin_net($net)}]
    }
    return [concat $upper $singles $lower]
}

# top cell
cellname rename (UNNAMED) ola_opamp
load ola_opamp

# rows, each under a channel with one track per net
set y_top 0.0
set row_index 0
set half_width 0.0
foreach row $rows {
    lassign $row options entries
    set well ""
    if {[dict exists $options well]} { set well [dict get $options well] }
    foreach entry $entries {
        set name [lindex $entry 0]
        if {$well ne "" && (![info exists mos($name)] || [lindex $mos($name) 7] ne $well)} {
            error "row $row_index: $name is not on the row's well $well"
        }
    }

    # channel tracks
    set nets {}
    foreach entry $entries {
        foreach net [entry_nets $entry] { if {$net ni $nets} { lappend nets $net } }
    }
    set nets [track_order $nets [expr {$row_index % 2}]]
    set y [expr {$y_top - 0.6}]
    foreach net $nets {
        if {$net in {vdd vss}} {
            set y [expr {$y - $power_width / 2 + 0.15}]
            set track($row_index,$net) $y
            set y [expr {$y - $power_width / 2 - $track_pitch + 0.15}]
        } else {
            set track($row_index,$net) $y
            set y [expr {$y - $track_pitch}]
        }
    }
    # keep metal3 pads 1.34 um from a MIM plate
    set row_top [expr {$y - ([info exists cap([lindex $entries 0 0])] ? 1.6 : 0.4)}]

    # generate and measure
    set items {}
    set total 0.0
    set height 0.0
    foreach entry $entries {
        lassign [entry_params $entry] device params
        lassign [make_def $device $params] def rects
        lassign [lindex [dict get $rects bbox] 0] bx0 by0 bx1 by1
        set extra 0.0
        foreach word [lrange $entry 1 end] {
            if {[string index $word 0] eq "+"} { set extra [string range $word 1 end] }
        }
        # room for five stubs side by side
        set extra [expr {max($extra, 5 * $stub_pitch + 0.6 - ($bx1 - $bx0))}]
        set pitch [expr {$bx1 - $bx0 + $extra + $gap}]
        lappend items [list $entry $def $rects $pitch]
        set total [expr {$total + $pitch}]
        set height [expr {max($height, $by1 - $by0)}]
    }
    set total [expr {$total - $gap}]
    set half_width [expr {max($half_width, $total / 2.0)}]

    # place, centred on x = 0, mirrored halves flipped about their own centre
    set x [expr {-$total / 2.0}]
    foreach item $items {
        lassign $item entry def rects pitch
        lassign [lindex [dict get $rects bbox] 0] bx0 by0 bx1 by1
        set mirror [expr {"m" in [lrange $entry 1 end]}]
        set sx [expr {$mirror ? -1 : 1}]
        set room [expr {$pitch - $gap}]
        set cx [expr {$x + $room / 2.0}]
        set local_centre [expr {($bx0 + $bx1) / 2.0}]
        set slot [list [expr {$local_centre - $room / 2.0}] [expr {$local_centre + $room / 2.0}]]
        lassign [place $def [expr {$cx - $sx * $local_centre}] [expr {$row_top - $by1}] $mirror] ox oy
        set name [lindex $entry 0]
        if {[info exists mos($name)]} {
            set wiring [list wire_mos $row_index $name $entry $rects $ox $oy $mirror $slot]
        } elseif {[info exists res($name)]} {
            set wiring [list wire_res $row_index $name $rects $ox $oy $mirror $slot]
        } else {
            set wiring [list wire_cap $row_index $name $rects $ox $oy $mirror]
        }
        if {[catch $wiring message]} { error "row $row_index, $entry: $message" }
        set x [expr {$x + $pitch}]
    }

    # one n-well under a matched group, bridging the wells of its instances
    if {$well ne ""} {
        lassign [lindex [layer_rects [lindex $items 0 2] nwell] 0] wx0 wy0 wx1 wy1
        rect nwell [expr {-$total / 2.0}] [expr {$row_top - $by1 + $wy0}] \
            [expr {$total / 2.0}] [expr {$row_top - $by1 + $wy1}]
    }
    set y_top [expr {$row_top - $height}]
    incr row_index
}

# stubs up to their tracks
array set track_xs {}
array set net_rows {}
foreach stub $stubs {
    lassign $stub row net layer x y
    set ty $track($row,$net)
    if {$layer eq "m3"} {
        rect m3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $ty
        via2 $x $ty
    } else {
        rect m4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $ty
        via3 $x $ty
        via2 $x $ty
    }
    lappend track_xs($row,$net) $x
    if {![info exists net_rows($net)] || $row ni $net_rows($net)} { lappend net_rows($net) $row }
}

# Nets that stay among the transistor rows get a metal4 trunk beside their own
# stubs instead of a run out to the margin, which keeps the fold, Miller and bias
# nodes short.
array set channel_xs {}
array set net_xs {}
foreach stub $stubs {
    lassign $stub row net layer x y
    lappend channel_xs($row) $x
    lappend net_xs($net) $x
}
array set local_x {}
set local_spans {}

proc local_span {net} {
    global net_rows track
    set ys [lmap row $net_rows($net) {set track($row,$net)}]
    return [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}

# Trunks keep 3 um apart. At the 1 um pitch a trunk that runs the block's height
# couples several fF into its neighbour, and so into one side of a pair only.
proc local_free {net x} {
    global net_rows channel_xs local_spans
    lassign [local_span $net] ylo yhi
    foreach row $net_rows($net) {
        foreach u $channel_xs($row) { if {abs($u - $x) < 0.8} { return 0 } }
    }
    foreach span $local_spans {
        lassign $span x2 lo2 hi2
        if {$lo2 <= $yhi + 1.0 && $ylo <= $hi2 + 1.0 && abs($x - $x2) < 3.0} { return 0 }
    }
    return 1
}

proc needs_local {net} {
    global ports net_rows
    return [expr {[info exists net_rows($net)] && $net ni $ports && [llength $net_rows($net)] >= 2}]
}

# twins first, at mirrored positions
set twins_first [lsort -command {apply {{a b} {
    global twin_net
    expr {[info exists twin_net($b)] - [info exists twin_net($a)]}
}}} [lsort [array names net_rows]]]
foreach net $twins_first {
    if {![needs_local $net] || [info exists local_x($net)]} continue
    set twin ""
    if {[info exists twin_net($net)] && [needs_local $twin_net($net)]} { set twin $twin_net($net) }
    set mean [expr {[tcl::mathop::+ {*}$net_xs($net)] / [llength $net_xs($net)]}]
    if {$twin ne ""} { set mean [expr {abs($mean)}] }
    for {set k 0} {$k < 4000} {incr k} {
        set x [grid [expr {$mean + ($k % 2 ? 1 : -1) * ($k / 2) * 0.05}]]
        if {$twin eq ""} {
            set free [local_free $net $x]
        } else {
            set free [expr {abs($x) >= 1.5 && [local_free $net $x] && [local_free $twin [expr {-$x}]]}]
        }
        if {$free} break
    }
    if {!$free} { error "no room for a local trunk of $net" }
    set local_x($net) $x
    lappend local_spans [list $x {*}[local_span $net]]
    if {$twin ne ""} {
        set local_x($twin) [expr {-$x}]
        lappend local_spans [list [expr {-$x}] {*}[local_span $twin]]
    }
}

# trunks in the side margins: mirrored pairs at equal distance, shared nets outside them
set pairs {{inp inn} {fp fn} {xp xn} {up un} {spp spn} {ssp ssn} {zp zn} {outp outn}
    {sca scb} {cma cmg} {sda sdb} {cmr cms} {ibias vbp} {vcm vcp} {tail vbn} {ctail vcn} {snp spd}}
array set trunk_x {}
set k 0
foreach pair $pairs {
    lassign $pair left right
    foreach net [list $left $right] side {-1 1} {
        if {[info exists net_rows($net)] && ![info exists local_x($net)] \
                && ([llength $net_rows($net)] > 1 || $net in $ports)} {
            set trunk_x($net) [list [expr {$side * ($half_width + 1.5 + $k * $trunk_pitch)}]]
        }
    }
    incr k
}
set outer [expr {$half_width + 1.5 + $k * $trunk_pitch + 1.0}]
foreach net {vdd vss} {
    set trunk_x($net) [list [expr {-$outer}] $outer]
    set outer [expr {$outer + 2.5}]
}
foreach net [array names net_rows] {
    if {![info exists trunk_x($net)] && ![info exists local_x($net)] && [llength $net_rows($net)] > 1} {
        error "net $net spans rows and has no trunk"
    }
}

# tracks, from their stubs to the trunks
foreach key [array names track_xs] {
    lassign [split $key ,] row net
    set ty $track($row,$net)
    set xs $track_xs($key)
    if {[info exists trunk_x($net)]} {
        foreach tx $trunk_x($net) {
            lappend xs $tx
            via2 $tx $ty
            lappend trunk_ys($net) $ty
        }
    }
    if {[info exists local_x($net)]} {
        set tx $local_x($net)
        lappend xs $tx
        via2 $tx $ty
        via3 $tx $ty
    }
    set xs [lsort -real $xs]
    set half [expr {$net in {vdd vss} ? $power_width / 2 : 0.15}]
    rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$ty - $half}] [expr {[lindex $xs end] + 0.2}] [expr {$ty + $half}]
}
foreach net [array names trunk_x] {
    set ys [lsort -real $trunk_ys($net)]
    set half [expr {$net in {vdd vss} ? 1.0 : 0.25}]
    foreach tx $trunk_x($net) {
        rect m3 [expr {$tx - $half}] [expr {[lindex $ys 0] - 0.25}] [expr {$tx + $half}] [expr {[lindex $ys end] + 0.25}]
    }
}

foreach net [array names local_x] {
    set ys [lsort -real [lmap row $net_rows($net) {set track($row,$net)}]]
    rect m4 [expr {$local_x($net) - 0.2}] [expr {[lindex $ys 0] - 0.2}] \
        [expr {$local_x($net) + 0.2}] [expr {[lindex $ys end] + 0.2}]
}

# port labels on the trunks
set index 1
foreach net $ports {
    set tx [lindex $trunk_x($net) 0]
    set ty [lindex [lsort -real $trunk_ys($net)] end]
    box values [grid [expr {$tx - 0.2}]]um [grid [expr {$ty - 0.2}]]um [grid [expr {$tx + 0.2}]]um [grid [expr {$ty + 0.2}]]um
    label $net c metal3
    port make $index
    incr index
}

select top cell
puts "ola_opamp bounding box [box values]"
gds write ../ola_opamp.gds
quit -noprompt
