# ============================================================================
# sshc_core.tcl   drawn switch core: leaves, C_T bank, bus
# ============================================================================
# Run in build/layout with Magic's batch mode and the kit's magicrc. Coordinates carry
# a um suffix because the device generators place nothing under `units microns`.
drc off
snap internal
load sshc_core -silent
cellname delete (UNNAMED)

# ---- painting ------------------------------------------------------------------------------
proc um {value} { return [expr {round($value * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pad {layer x y w h} {
    rect $layer [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
}

# Each via gets its lower and upper metal 0.03 um longer in y than the cut pad, which
# meets the two-sided enclosure rules of via1 and via2 on narrow strips.
proc via1 {x y} { pad via1 $x $y 0.26 0.26; pad metal1 $x $y 0.26 0.32; pad metal2 $x $y 0.26 0.32 }
proc via2 {x y} { pad via2 $x $y 0.28 0.28; pad metal2 $x $y 0.28 0.40; pad metal3 $x $y 0.40 0.40 }
proc via3 {x y} { pad via3 $x $y 0.32 0.32; pad metal3 $x $y 0.40 0.40; pad metal4 $x $y 0.40 0.40 }
proc via4 {x y} { pad via4 $x $y 1.18 1.18; pad metal4 $x $y 1.60 1.60; pad metal5 $x $y 1.80 1.80 }

# ---- generated devices -----------------------------------------------------------------------
# Reads the generated cell back from disk for the places of its contacts (5 nm units).
proc shapes {cell} {
    writeall force $cell
    set shapes [dict create]
    set layer ""
    set file [open $cell.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list [expr {$x1/200.0}] [expr {$y1/200.0}] \
                                             [expr {$x2/200.0}] [expr {$y2/200.0}]]
        }
        if {[regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict set shapes bbox [list [expr {$x1/200.0}] [expr {$y1/200.0}] \
                                       [expr {$x2/200.0}] [expr {$y2/200.0}]]
        }
    }
    close $file
    return $shapes
}

proc centers {shapes pattern} {
    set list {}
    dict for {layer rects} $shapes {
        if {![string match $pattern $layer]} continue
        foreach r $rects {
            lassign $r x1 y1 x2 y2
            lappend list [list [expr {($x1 + $x2)/2}] $y1 $y2 $x1 $x2]
        }
    }
    return [lsort -real -index 0 $list]
}

# extent of the given layers
proc bounds {shapes layers} {
    set box {1e9 1e9 -1e9 -1e9}
    foreach layer $layers {
        foreach r [dict get $shapes $layer] {
            lassign $r x1 y1 x2 y2
            lassign $box a b c d
            set box [list [expr {min($a,$x1)}] [expr {min($b,$y1)}] [expr {max($c,$x2)}] [expr {max($d,$y2)}]]
        }
    }
    return $box
}

# extent of every layer, wells included
proc extent {shapes} {
    return [bounds $shapes [lsearch -all -inline -not -regexp [dict keys $shapes] {^(bbox|properties)$}]]
}

# ---- one leaf: a row of devices under and over a metal3 channel ---------------------------------
# Sources, drains and rings reach tracks above the row on metal2, gates reach tracks
# below it, and a net with both kinds of track is joined at the left end.
set pitch 0.8

proc leaf {cell devices} {
    global pitch
    load $cell -silent
    select top cell

    # row
    set x 0.0
    set up {}
    set down {}
    set stubs {}
    set lastwell 0
    set top -1e9
    set bottom 1e9
    set first 1
    foreach dev $devices {
        lassign $dev name type w l nf d g s b
        set well [string match pfet* $type]
        set gap [expr {($well || $lastwell) ? 2.6 : 1.2}]
        set gen [magic::gencell_makecell sky130::sky130_fd_pr__$type \
                     w $w l $l nf $nf topc 0 botc 1 viagt 100 guard 1]
        set sh [shapes $gen]
        lassign [extent $sh] ex1 ey1 ex2 ey2
        if {$first} { set x [expr {6.0 - $ex1}]; set first 0 } else { set x [expr {$x - $ex1 + $gap}] }
        select top cell
        getcell $gen child 0 0 parent [um $x] 0
        identify $name
        set top [expr {max($top, $ey2)}]
        set bottom [expr {min($bottom, $ey1)}]

        # sources and drains, alternating from the left
        set i 0
        foreach c [centers $sh *diffc] {
            lassign $c cx y1 y2
            set net [expr {$i % 2 ? $d : $s}]
            set vy [expr {$y2 - 0.16}]
            via1 [expr {$x + $cx}] $vy
            lappend stubs [list up $net [expr {$x + $cx}] $vy]
            incr i
        }

        # gates, strapped on metal1
        set gates [centers $sh polycont]
        set gx1 [expr {[lindex $gates 0 3] - 0.06}]
        set gx2 [expr {[lindex $gates end 4] + 0.06}]
        set gy1 [lindex $gates 0 1]
        set gy2 [lindex $gates 0 2]
        rect metal1 [expr {$x + $gx1}] [expr {$gy1 - 0.03}] [expr {$x + $gx2}] [expr {$gy2 + 0.03}]
        set gcx [expr {$x + [lindex $gates 0 0]}]
        set gvy [expr {($gy1 + $gy2)/2 - 0.07}]
        via1 $gcx $gvy
        pad metal1 $gcx $gvy 0.32 0.26
        lappend stubs [list down $g $gcx $gvy]

        # ring, at its upper left corner
        set ring [centers $sh *subdiffcont]
        set rx [lindex $ring 0 0]
        set ry -1e9
        foreach c $ring { set ry [expr {max($ry, ([lindex $c 1] + [lindex $c 2])/2)}] }
        via1 [expr {$x + $rx}] $ry
        lappend stubs [list up $b [expr {$x + $rx}] $ry]

        set x [expr {$x + $ex2}]
        set lastwell $well
    }
    set right [expr {$x + 1.0}]
    set posts {}
    foreach st $stubs { lappend posts [lindex $st 2] }

    # tracks
    foreach st $stubs {
        lassign $st side net
        if {$side eq "up"} { if {$net ni $up} { lappend up $net } } else { if {$net ni $down} { lappend down $net } }
    }
    set ytrack [dict create]
    set k 0
    foreach net $up {
        dict set ytrack up,$net [expr {$top + 1.2 + $k * $pitch}]
        incr k
    }
    set k 0
    foreach net $down {
        dict set ytrack down,$net [expr {$bottom - 1.2 - $k * $pitch}]
        incr k
    }
    foreach st $stubs {
        lassign $st side net sx sy
        set ty [dict get $ytrack $side,$net]
        rect metal2 [expr {$sx - 0.13}] [expr {min($sy, $ty)}] [expr {$sx + 0.13}] [expr {max($sy, $ty)}]
        via2 $sx $ty
    }

    # nets on both sides meet on metal2 left of the row
    set jx 1.0
    foreach net $down {
        if {$net ni $up} continue
        set y1 [dict get $ytrack down,$net]
        set y2 [dict get $ytrack up,$net]
        rect metal2 [expr {$jx - 0.13}] $y1 [expr {$jx + 0.13}] $y2
        via2 $jx $y1
        via2 $jx $y2
        lappend posts $jx
        set jx [expr {$jx + $pitch}]
    }
    dict for {key ty} $ytrack {
        rect metal3 0 [expr {$ty - 0.2}] $right [expr {$ty + 0.2}]
    }
    return [list $right $ytrack $posts]
}

# ---- MIM capacitors ------------------------------------------------------------------------------
# A pair stacks an m3_2 on an m3_1, with metal3 and metal5 on net a and metal4 on net b.
# The m3_2 is mirrored, so that its via4 strip and metal4 plate stay clear of the m3_1's
# via3 strip on the right. Its cap ends on the right edge of the m3_1's contact, because
# cap2m.8 wants that contact inside the upper cap and cap2m.11 keeps the cap 1.34 um from
# the strip's metal4 (0.02 um to spare).
proc pair {size stack} {
    set lower [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $size l $size]
    set shapes [shapes $lower]
    set cap [bounds $shapes {mimcap mimcapcontact}]
    set contact [bounds $shapes mimcapcontact]
    set geometry [dict create lower $lower cap $cap contact $contact box [extent $shapes]]
    if {$stack} {
        set upper [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_2 w $size l $size]
        set shapes [shapes $upper]
        lassign [bounds $shapes {mimcap2 mimcap2contact}] u1 v1 u2 v2
        set dx [expr {[lindex $contact 2] + $u1}]
        set dy [expr {([lindex $cap 1] + [lindex $cap 3] - $v1 - $v2) / 2}]
        lassign [extent $shapes] e1 f1 e2 f2
        lassign [dict get $geometry box] a b c d
        dict set geometry box [list [expr {min($a, $dx - $e2)}] [expr {min($b, $dy + $f1)}] \
                                    [expr {max($c, $dx - $e1)}] [expr {max($d, $dy + $f2)}]]
        dict set geometry upper [list $upper $dx $dy]
    }
    return $geometry
}

proc mim {name x y geometry} {
    select top cell
    getcell [dict get $geometry lower] child 0 0 parent [um $x] [um $y]
    identify ${name}a
    if {[dict exists $geometry upper]} {
        lassign [dict get $geometry upper] upper dx dy
        select top cell
        getcell $upper h child 0 0 parent [um [expr {$x + $dx}]] [um [expr {$y + $dy}]]
        identify ${name}b
    }
}

# Net a leaves on a metal3 tab under the lower left of the cap, where metal5 drops onto
# it, and net b on metal4 4 um to the right. Wires join the plates in their rims, outside
# the caps.
proc mimtaps {x y geometry} {
    lassign [dict get $geometry box] x1 y1 x2 y2
    lassign [dict get $geometry cap] c1 c2 c3 c4
    set tx [expr {$x + $c1 + 3.0}]
    set bx [expr {$tx + 4.0}]
    set bottom [expr {$y + $y1}]
    set edge [expr {$y + $c2}]
    rect metal3 [expr {$tx - 1.0}] [expr {$bottom - 5.0}] [expr {$tx + 1.0}] [expr {$edge - 0.1}]
    if {[dict exists $geometry upper]} {
        rect metal5 [expr {$tx - 0.9}] [expr {$bottom - 3.3}] [expr {$tx + 0.9}] [expr {$edge + 0.15}]
        via4 $tx [expr {$bottom - 2.4}]
        via3 $tx [expr {$bottom - 2.4}]
        set join [expr {$edge - 0.1}]
    } else {
        set join [expr {$y + [lindex [dict get $geometry contact] 1] + 0.1}]
    }
    rect metal4 [expr {$bx - 0.4}] [expr {$bottom - 5.0}] [expr {$bx + 0.4}] $join
    return [list $tx $bx [expr {$bottom - 5.0}]]
}

# Caps of a leaf sit over its upper tracks: net a on metal2 and via2 into the tab, net b
# through via3 and metal4 straight up from its track. A cap moves right until its metal2
# clears every metal2 post of the leaf.
proc leafcaps {ytrack posts caps} {
    set x 6.0
    set ymax -1e9
    dict for {key ty} $ytrack { if {[string match up,* $key]} { set ymax [expr {max($ymax, $ty)}] } }
    foreach cap $caps {
        lassign $cap name size stack a b
        set geometry [pair $size $stack]
        lassign [dict get $geometry box] x1 y1 x2 y2
        lassign [dict get $geometry cap] c1
        set cx [expr {$x - $x1}]
        while {1} {
            set tx [expr {$cx + $c1 + 3.0}]
            set free 1
            foreach post $posts { if {abs($post - $tx) < 0.7} { set free 0 } }
            if {$free} break
            set cx [expr {$cx + 0.2}]
        }
        set cy [expr {$ymax + 8.0 - $y1}]
        mim $name $cx $cy $geometry
        select top cell
        lassign [mimtaps $cx $cy $geometry] tx bx tabbottom
        set ya [dict get $ytrack up,$a]
        set yb [dict get $ytrack up,$b]
        rect metal2 [expr {$tx - 0.13}] $ya [expr {$tx + 0.13}] [expr {$tabbottom + 0.5}]
        via2 $tx $ya
        via2 $tx [expr {$tabbottom + 0.5}]
        rect metal4 [expr {$bx - 0.4}] $yb [expr {$bx + 0.4}] $tabbottom
        via3 $bx $yb
        rect metal3 0 [expr {$ya - 0.2}] [expr {$tx + 0.2}] [expr {$ya + 0.2}]
        rect metal3 0 [expr {$yb - 0.2}] [expr {$bx + 0.2}] [expr {$yb + 0.2}]
        set x [expr {$cx + $x2 + 6.0}]
    }
}

# ---- leaves --------------------------------------------------------------------------------------
set hv nfet_g5v0d10v5
set hp pfet_g5v0d10v5

set leaves [dict create]
dict set leaves sshc_lsup [list [list \
    {MPI pfet_01v8_hvt 0.84 0.15 1 INB IN VDDL VDDL} \
    {MNI nfet_01v8 0.42 0.15 1 INB IN GND GND} \
    [list MP1 $hp 0.42 1 1 X Y VS VS] \
    [list MP2 $hp 0.42 1 1 Y X VS VS] \
    [list MPO $hp 0.42 0.5 1 OKL OKH VS VS] \
    [list MPA $hp 2 0.5 1 OUTM OKL VS VS] \
    [list MPB $hp 2 0.5 1 OUT X OUTM VS] \
    [list MPD $hp 2 0.5 1 VS Y VS VS] \
    [list MN1 $hv 2 0.5 2 X IN GND GND] \
    [list MN2 $hv 2 0.5 2 Y INB GND GND] \
    [list MNR $hv 0.42 0.5 1 Y OKL GND GND] \
    [list MNO $hv 0.42 0.5 1 OKL OKH GND GND] \
    [list MNA $hv 1 0.5 1 OUT X GND GND] \
    [list MNB $hv 1 0.5 1 OUT OKL GND GND] \
    [list MND $hv 1 0.5 1 GND Y GND GND]] {}]

dict set leaves sshc_drv [list [list \
    [list MP1 $hp 2 0.5 1 INB IN VS VS] \
    [list MP2 $hp 6 0.5 2 OUT INB VS VS] \
    [list MN1 $hv 1 0.5 1 INB IN GND GND] \
    [list MN2 $hv 1 1 1 OUT INB GND GND]] {}]

dict set leaves sshc_bootdrv [list [list \
    [list MP1 $hp 2 0.5 1 INB IN VS VS] \
    [list MP2 $hp 2 0.5 1 ON INB VS VS] \
    [list MP3 $hp 1 2 1 DLY INB VS VS] \
    [list MP4 $hp 1 2 1 OFFD DLY VS VS] \
    [list MCHG $hp 4 0.5 1 VB GI BT BT] \
    [list MTOP $hp 0.42 2 1 OUT X BT BT] \
    [list MTOPF $hp 4 0.5 1 GI X BT BT] \
    [list MX $hp 0.42 2 1 X GI BT BT] \
    [list MN1 $hv 1 0.5 1 INB IN GND GND] \
    [list MN2 $hv 1 0.5 1 ON INB GND GND] \
    [list MN3 $hv 0.5 2 1 DLY INB GND GND] \
    [list MN4 $hv 0.5 2 1 OFFD DLY GND GND] \
    [list MPD $hv 2 0.5 1 OUT INB GND GND] \
    [list MPDF $hv 2 0.5 1 GI INB GND GND] \
    [list MBOT $hv 2 0.5 1 BB OFFD GND GND] \
    [list MXK $hv 4 0.5 1 X ON BB GND] \
    [list MXB $hv 2 0.5 1 X GI BB GND] \
    [list MBB $hv 4 0.5 1 CTA GI BB GND]] \
    {{CB 50 1 BB BT}}]

dict set leaves sshc_vbgen [list [list \
    [list MPASS $hp 10 0.5 1 VB NG VS VS] \
    [list MD1 $hp 3 10 1 N1 N1 VB VB] \
    [list MD2 $hp 3 10 1 K K N1 N1] \
    [list MZD $hp 1 4 1 Z Z VS VS] \
    [list MZU $hp 1 4 1 NG Z VS VS] \
    [list MIB $hv 4 4 1 IB IB GND GND] \
    [list MNB $hv 1 4 1 NG IB GND GND] \
    [list MK $hv 3 10 1 K K GND GND] \
    [list MM $hv 3 10 1 Z K GND GND]] \
    {{CR1 50 1 GND VB} {CR3 50 1 GND VB} {CM 15 0 NG VB}}]

dict set leaves sshc_sw [list [list \
    [list S1 $hv 10 0.5 8 VP G1 CTA GND] \
    [list S2 $hv 10 0.5 25 VN G2 GND GND] \
    [list S3 $hv 10 0.5 3 VP G3 VN GND] \
    [list S4 $hv 10 0.5 25 VP G4 GND GND] \
    [list S5 $hv 10 0.5 8 VN G5 CTA GND] \
    [list SR $hv 10 0.5 12 CTX GSR CTA GND]] {}]

set ytracks [dict create]
set heights [dict create]
dict for {cell spec} $leaves {
    lassign $spec devices caps
    lassign [leaf $cell $devices] right ytrack posts
    leafcaps $ytrack $posts $caps
    dict set ytracks $cell $ytrack
    select top cell
    dict set heights $cell [view bbox]
}

# ---- C_T bank ------------------------------------------------------------------------------------
# Twenty-five pairs in a 5 x 5 array inside one ring of dummies, whose plates are all
# on GND so that LVS drops them. Metal3 and metal5 (GND) join every unit; metal4 (CTA)
# joins only the active units and leaves to the left between their first two rows.
proc bank {cell size n} {
    load $cell -silent
    select top cell
    set geometry [pair $size 1]
    lassign [dict get $geometry box] x1 y1 x2 y2
    lassign [dict get $geometry cap] c1 c2 c3 c4
    set contactedge [lindex [dict get $geometry contact] 2]
    set step [expr {max($x2 - $x1, $y2 - $y1) + 4.0}]
    set x0 [expr {1.5 - $x1}]
    set y0 [expr {1.5 - $y1}]
    set last [expr {$n + 1}]
    set gy [expr {$y0 + $step + ($y2 + $step + $y1) / 2}]
    for {set i 0} {$i <= $last} {incr i} {
        for {set j 0} {$j <= $last} {incr j} {
            set cx [expr {$x0 + $i * $step}]
            set cy [expr {$y0 + $j * $step}]
            set dummy [expr {$i == 0 || $j == 0 || $i == $last || $j == $last}]
            mim C${i}_$j $cx $cy $geometry
            select top cell

            # dummies shorted through metal5 and a metal4 bridge
            if {$dummy} {
                rect metal5 [expr {$cx + $x1 + 0.2}] [expr {$cy + $c2 + 0.3}] [expr {$cx + $contactedge - 0.1}] [expr {$cy + $c4 - 0.3}]
                rect metal4 [expr {$cx + $contactedge + 0.2}] [expr {$cy - 3}] [expr {$cx + $x2 - 0.1}] [expr {$cy + 3}]
            }

            # links to the next unit, rim to rim
            if {$i < $last} {
                rect metal3 [expr {$cx + $c3 + 0.05}] [expr {$cy - 4}] [expr {$cx + $step + $c1 - 0.05}] [expr {$cy + 4}]
            }
            if {$j < $last} {
                rect metal3 [expr {$cx - 4}] [expr {$cy + $c4 + 0.05}] [expr {$cx + 4}] [expr {$cy + $step + $c2 - 0.05}]
                rect metal5 [expr {$cx - 8}] [expr {$cy + $c4 - 0.15}] $cx [expr {$cy + $step + $c2 + 0.15}]
            }
            if {!$dummy && $j < $n} {
                rect metal4 [expr {$cx - 2}] [expr {$cy + $c4 + 0.1}] [expr {$cx + 2}] [expr {$cy + $step + $c2 - 0.1}]
            }
        }
    }

    # CTA leaves to the left, GND on metal3 from the lower left dummy
    rect metal4 -3.0 [expr {$gy - 0.4}] [expr {$x0 + $n * $step + 2}] [expr {$gy + 0.4}]
    via3 -2.6 $gy
    rect metal3 -3.0 [expr {$y0 - 4}] [expr {$x0 + $c1 - 0.05}] [expr {$y0 + 4}]
    return [list $gy $y0 [expr {$y0 + $last * $step + $y2 + 1.5}]]
}

# ---- core ----------------------------------------------------------------------------------------
# Leaves stand in two columns over the C_T bank. The left column reaches, on metal3, a
# metal4 bus on its left with one line per net of the core. The right column reaches a
# second bus between the columns, whose lines meet the first on metal3 jumpers in a
# channel over the bank. The five shifters and the drivers are copies of one cell each.
set ports {VP VN CTA CTX VS GND VDDL OKH IBVB PHI_P PHI_0 PHI_N SR FLIP FLIPH}
# Bus order, from the leaves outward. Each switch gate line lies between lines that are
# quiet while it is off, because a neighbouring gate or phase line on a 1.6 um pitch kicks
# an off gate by about 0.3 V (10 % of V_S). IBVB carries a few nA and lies between GND and VS.
set nets {VP VN PHI_P PHI_0 PHI_N SR FLIP FLIPH php ph0 phn srh CTA GSR OKH G1 VB G2 VDDL G3 GND IBVB VS G4 CTX G5}
set order2 {PHI_P PHI_0 PHI_N SR FLIP FLIPH OKH php ph0 phn VDDL srh CTA GSR VB G2 VS G3 GND G4}

set instances {
    xsw   sshc_sw      0 {VP VP VN VN CTA CTA CTX CTX G1 G1 G2 G2 G3 G3 G4 G4 G5 G5 GSR GSR GND GND}
    xvb   sshc_vbgen   0 {VS VS VB VB IB IBVB GND GND}
    xd1   sshc_bootdrv 0 {IN php OUT G1 CTA CTA VB VB VS VS GND GND}
    xd5   sshc_bootdrv 0 {IN phn OUT G5 CTA CTA VB VB VS VS GND GND}
    xdr   sshc_bootdrv 1 {IN srh OUT GSR CTA CTA VB VB VS VS GND GND}
    xd2   sshc_drv     1 {IN php OUT G2 VS VS GND GND}
    xd3   sshc_drv     1 {IN ph0 OUT G3 VS VS GND GND}
    xd4   sshc_drv     1 {IN phn OUT G4 VS VS GND GND}
    xup_p sshc_lsup    1 {IN PHI_P OUT php VDDL VDDL VS VS OKH OKH GND GND}
    xup_0 sshc_lsup    1 {IN PHI_0 OUT ph0 VDDL VDDL VS VS OKH OKH GND GND}
    xup_n sshc_lsup    1 {IN PHI_N OUT phn VDDL VDDL VS VS OKH OKH GND GND}
    xup_s sshc_lsup    1 {IN SR OUT srh VDDL VDDL VS VS OKH OKH GND GND}
    xup_f sshc_lsup    1 {IN FLIP OUT FLIPH VDDL VDDL VS VS OKH OKH GND GND}
}

lassign [bank sshc_ctbank 31.4 5] bankcta bankgnd bankheight

load sshc_core -silent
select top cell
set bus [dict create]
set k 0
foreach net $nets {
    dict set bus $net [expr {-6.0 - $k * 1.6}]
    incr k
}

# nets of the right column, and its place
set inner {}
set width 0.0
foreach {name cell column map} $instances {
    lassign [dict get $heights $cell] bx1 by1 bx2 by2
    if {$column == 0} { set width [expr {max($width, $bx2 / 200.0)}]; continue }
    foreach {local net} $map { if {$net ni $inner} { lappend inner $net } }
}
set inner [concat [lmap net $order2 {expr {$net in $inner ? $net : [continue]}}] \
    [lmap net $inner {expr {$net in $order2 ? [continue] : $net}}]]
set right [expr {$width + 4.0 + [llength $inner] * 1.6 + 3.0}]
set bus2 [dict create]
set k 0
foreach net $inner {
    dict set bus2 $net [expr {$right - 3.0 - $k * 1.6}]
    incr k
}

# bank
set base 4.0
getcell sshc_ctbank child 0 0 parent 0 [um $base]
identify xbank
set taps [list [list CTA [expr {$base + $bankcta}] -2.6] [list GND [expr {$base + $bankgnd}] -3.0]]
set channel [expr {$base + $bankheight + 2.0}]
set y [expr {$channel + [llength $inner] * 0.8 + 2.0}]
set tops [list $y $y]

# leaves
set taps2 {}
foreach {name cell column map} $instances {
    lassign [dict get $heights $cell] bx1 by1 bx2 by2
    set x [expr {$column ? $right : 0.0}]
    set base [expr {[lindex $tops $column] - $by1 / 200.0}]
    select top cell
    getcell $cell child 0 0 parent [um $x] [um $base]
    identify $name
    set ytrack [dict get $ytracks $cell]
    foreach {local net} $map {
        set key [expr {[dict exists $ytrack up,$local] ? "up,$local" : "down,$local"}]
        set tap [list $net [expr {$base + [dict get $ytrack $key]}] $x]
        if {$column} { lappend taps2 $tap } else { lappend taps $tap }
    }
    lset tops $column [expr {$base + $by2 / 200.0 + 4.0}]
}

# taps of the left column
set top [expr {max([lindex $tops 0], [lindex $tops 1]) + 2.0}]
foreach tap $taps {
    lassign $tap net ty tx
    set bx [dict get $bus $net]
    rect metal3 [expr {$bx - 0.2}] [expr {$ty - 0.2}] $tx [expr {$ty + 0.2}]
    via3 $bx $ty
    dict lappend spans $net $ty
}

# second bus and jumpers
foreach tap $taps2 {
    lassign $tap net ty tx
    set bx [dict get $bus2 $net]
    rect metal3 [expr {$bx - 0.2}] [expr {$ty - 0.2}] $tx [expr {$ty + 0.2}]
    via3 $bx $ty
    dict lappend spans2 $net $ty
}
set k 0
foreach net $inner {
    set jy [expr {$channel + $k * 0.8}]
    set bx [dict get $bus $net]
    set line [dict get $bus2 $net]
    rect metal3 [expr {$bx - 0.2}] [expr {$jy - 0.2}] [expr {$line + 0.2}] [expr {$jy + 0.2}]
    via3 $bx $jy
    via3 $line $jy
    dict lappend spans $net $jy
    rect metal4 [expr {$line - 0.4}] [expr {$jy - 0.2}] [expr {$line + 0.4}] [expr {[tcl::mathfunc::max {*}[dict get $spans2 $net]] + 0.2}]
    incr k
}

# first bus, down to the bank
dict for {net ylist} $spans {
    set bx [dict get $bus $net]
    rect metal4 [expr {$bx - 0.4}] [expr {min(0, [tcl::mathfunc::min {*}$ylist])}] [expr {$bx + 0.4}] $top
}

# ---- ports ---------------------------------------------------------------------------------------
set i 1
foreach net $ports {
    set bx [dict get $bus $net]
    rect metal4 [expr {$bx - 0.4}] [expr {$top - 1.0}] [expr {$bx + 0.4}] $top
    label $net c metal4
    port make $i
    incr i
}

# inner nets are labelled too, so that benches can probe the gates
foreach net $nets {
    if {$net in $ports} continue
    set bx [dict get $bus $net]
    rect metal4 [expr {$bx - 0.4}] [expr {$top - 1.0}] [expr {$bx + 0.4}] $top
    label $net c metal4
}

# ---- save ----------------------------------------------------------------------------------------
writeall force
gds write sshc_core.gds
quit -noprompt
