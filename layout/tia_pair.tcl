# Main and replica TIA, drawn from the kit's generators (magic -dnull -noconsole)

set gds_path [lindex $argv end]
if {![string match *.gds $gds_path]} {set gds_path build/layout/tia_pair_magic.gds}

drc off
units microns
snap internal
load tia_pair -silent

# drawing helpers

proc q {v} {return [format %.3f [expr {round($v * 200.0) / 200.0}]]}

set shapes {}

proc rect {layer x1 y1 x2 y2 {net ""}} {
    global shapes
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
    if {$net ne ""} {lappend shapes [list $layer $net $x1 $y1 $x2 $y2]}
}

# vertical and horizontal wires, 0.3 wide unless told
proc wv {layer net x y1 y2 {half 0.15}} {rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 $net}
proc wh {layer net y x1 x2 {half 0.15}} {rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}] $net}

# A via is a 0.3 um square of the contact type, one 0.19 um cut inside.
proc via {type net x y} {
    set m [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}} $type]
    rect $type [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    foreach layer $m {
        global shapes
        lappend shapes [list $layer $net [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]]
    }
}

proc place {gen name x y args} {
    box [q $x]um [q $y]um [q $x]um [q $y]um
    magic::gencell sg13g2::$gen $name {*}$args
    select cell $name
    set bb [box values]
    select clear
    return $bb
}

# MOS device by lower-left corner. gate is top or bottom. Returns the
# centre, the strip x positions (even strips are drains) and the gate via.
proc mos {kind name x y w l nf gate} {
    set top [expr {$gate eq "top"}]
    # Both gate contacts keep the cell centred on its device; only one gets a via.
    set args [list w $w l $l nf $nf topc 1 botc 1 viagate 0 conn_gates [expr {$nf > 1}]]
    set bb [place sg13_lv_$kind $name $x $y {*}$args]
    lassign $bb x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set pitch [expr {$l + 0.38}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$cx + ($i - $nf / 2.0) * $pitch}]
    }
    set sign [expr {$top ? 1 : -1}]
    set pad [expr {$cy + $sign * ($w / 2.0 + 0.2)}]
    set gy [expr {$cy + $sign * ($w / 2.0 + 0.75)}]
    rect metal1 [expr {$cx - 0.15}] $pad [expr {$cx + 0.15}] [expr {$gy + $sign * 0.15}]

    # The unused gate contact of a single finger is below Metal1's minimum area,
    # and so are the contacts of a 0.3 um finger.
    if {$w < 0.4} {
        set xd [lindex $strips 0]
        set xs [lindex $strips 1]
        rect metal1 [expr {$xd - 0.3}] [expr {$cy - 0.105}] [expr {$xd + 0.15}] [expr {$cy + 0.105}]
        rect metal1 [expr {$xs - 0.15}] [expr {$cy - 0.105}] [expr {$xs + 0.3}] [expr {$cy + 0.105}]
    }
    if {$nf == 1} {
        set other [expr {$cy - $sign * ($w / 2.0 + 0.22)}]
        rect metal1 [expr {$cx - 0.215}] $other [expr {$cx + 0.215}] [expr {$other - $sign * 0.3}]
    }
    set edge [expr {$w / 2.0 - 0.135}]
    if {$edge < 0.145} {set edge 0.145}
    return [dict create cx $cx cy $cy strips $strips gx $cx gy $gy sign $sign \
        top [expr {$cy + $edge}] bottom [expr {$cy - $edge}] x1 $x1 x2 $x2 y1 $y1 y2 $y2]
}

# Gate via and a metal2 stub from it to the metal3 track at y.
proc gate {dev net y} {
    set gx [dict get $dev gx]
    set gy [dict get $dev gy]
    via via1 $net $gx $gy
    wv metal2 $net $gx $gy $y
    via via2 $net $gx $y
    on $net $y $gx
}

# Strip i of a device to the metal3 track at y (0.2 um stub, the strip's width).
proc strip {dev i net y} {
    set x [lindex [dict get $dev strips] $i]
    wv metal2 $net $x [dict get $dev cy] $y 0.1
    via via2 $net $x $y
    on $net $y $x
}

# all drains or all sources of a device
proc drains {dev net y} {
    set n [llength [dict get $dev strips]]
    for {set i 0} {$i < $n} {incr i 2} {strip $dev $i $net $y}
}
proc sources {dev net y} {
    set n [llength [dict get $dev strips]]
    for {set i 1} {$i < $n} {incr i 2} {strip $dev $i $net $y}
}

# Tracks: metal3 buses that grow to cover every point put on them.
array set track {}
proc on {net y x} {
    global track
    set key "$net,$y"
    if {[info exists track($key)]} {
        lassign $track($key) lo hi
        set track($key) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        set track($key) [list $x $x]
    }
}
proc tracks {} {
    global track
    foreach key [array names track] {
        lassign [split $key ,] net y
        lassign $track($key) lo hi
        wh metal3 $net $y [expr {$lo - 0.15}] [expr {$hi + 0.15}]
    }
}

# Metal4 riser from (x, y1) to (x, y2), with via3 at both ends.
proc riser {net x y1 y2} {
    via via3 $net $x $y1
    via via3 $net $x $y2
    wv metal4 $net $x $y1 $y2
    on $net $y1 $x
    on $net $y2 $x
}

# A short between our own wires is reported before any tool runs.
proc check {} {
    global shapes
    set bad 0
    foreach layer {metal2 metal3 metal4 metal5} {
        set list {}
        foreach s $shapes {if {[lindex $s 0] eq $layer} {lappend list $s}}
        set n [llength $list]
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $list $i] -> na ax1 ay1 ax2 ay2
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                lassign [lindex $list $j] -> nb bx1 by1 bx2 by2
                if {$na eq $nb} continue
                if {$ax1 - 0.21 < $bx2 && $bx1 - 0.21 < $ax2 && $ay1 - 0.21 < $by2 && $by1 - 0.21 < $ay2} {
                    puts "CONFLICT $layer $na ($ax1 $ay1 $ax2 $ay2) $nb ($bx1 $by1 $bx2 $by2)"
                    incr bad
                }
            }
        }
    }
    return $bad
}

# Metal4 column free of every other net's metal4 between y1 and y2, nearest to x
proc free4 {x y1 y2} {
    global shapes
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    for {set step 0} {$step < 400} {incr step} {
        set try [expr {$x + (($step % 2) ? 1 : -1) * ($step / 2) * 0.05}]
        set ok 1
        foreach s $shapes {
            lassign $s layer net sx1 sy1 sx2 sy2
            if {$layer ne "metal4"} continue
            if {$sx1 - 0.52 < $try && $try < $sx2 + 0.52 && $sy1 - 0.6 < $y2 && $y1 < $sy2 + 0.6} {set ok 0; break}
        }
        if {$ok} {return $try}
    }
    error "no metal4 column near $x"
}

proc spine {net x ys} {
    set lo [tcl::mathfunc::min {*}$ys]
    set hi [tcl::mathfunc::max {*}$ys]
    wv metal4 $net $x $lo $hi
    foreach y $ys {via via3 $net $x $y; on $net $y $x}
}

# substrate and well ties, one contact strip along a row
proc tie {kind x1 x2 y} {
    if {$kind eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $cont [expr {$x1 + 0.1}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
}

proc label_track {net y} {
    global track
    lassign $track($net,$y) lo hi
    label_on $net metal3 [expr {($lo + $hi) / 2.0}] $y
}

proc label_on {net layer x y} {
    box [q [expr {$x - 0.1}]]um [q [expr {$y - 0.1}]]um [q [expr {$x + 0.1}]]um [q [expr {$y + 0.1}]]um
    label $net FreeSans 0.2 0 0 0 c $layer
    port make
}

# rows and tracks, bottom to top

set y_iin -1.2
set y_inr -1.9
set y_vss_n 5.8
set y_outr_n 6.5
set y_outm_n 7.2
set y_outm_p 7.9
set y_outr_p 8.6
set y_vdd_p 9.3
set y_ibp 22.3
set y_gn 23.1
set cs_names {in_m vss in_r br0_m br0_r br1_m br1_r br2_m br2_r br3_m br3_r br4_m br4_r tb_m tb_r test_b atestp atestn out_m out_r vdd}
set y 29.7
foreach name $cs_names {set cs($name) $y; set y [expr {$y + 0.7}]}
set y_g1 50.2
set y_g2 50.9
set y_g3 51.6
set y_fbm 52.8
set y_fbr 53.5
set y_stack 55.0

# input pair, ABBA finger by finger
set pattern {m r r m}
set pair_x 2.0
for {set i 0} {$i < 20} {incr i} {
    set d [mos nmos xmn_$i [expr {$pair_x + $i * 1.2}] 0 4 0.2 1 bottom]
    if {[lindex $pattern [expr {$i % 4}]] eq "m"} {
        gate $d iin $y_iin
        strip $d 0 out_m $y_outm_n
    } else {
        gate $d in_r $y_inr
        strip $d 0 out_r $y_outr_n
    }
    strip $d 1 vss $y_vss_n
}
set nin_end [expr {$pair_x + 20 * 1.2}]
tie p 0.6 $nin_end 5.3
via via1 vss 1.0 5.3
wv metal2 vss 1.0 5.3 $y_vss_n
via via2 vss 1.0 $y_vss_n
on vss $y_vss_n 1.0

# loads, ABBA finger by finger, and the bias diode at the end
for {set i 0} {$i < 32} {incr i} {
    set d [mos pmos xmp_$i [expr {$pair_x + $i * 1.5}] 10.43 10 0.5 1 top]
    gate $d ibp $y_ibp
    if {[lindex $pattern [expr {$i % 4}]] eq "m"} {
        strip $d 0 out_m $y_outm_p
    } else {
        strip $d 0 out_r $y_outr_p
    }
    strip $d 1 vdd $y_vdd_p
}

# The diode's drain reaches its own gate contact on metal1.
set d [mos pmos xmd [expr {$pair_x + 32 * 1.5 + 0.5}] 13.7 3.33 0.5 1 top]
gate $d ibp $y_ibp
strip $d 1 vdd $y_vdd_p
set cx [dict get $d cx]
set cy [dict get $d cy]
rect metal1 [expr {$cx - 0.59}] [expr {$cy + 3.33 / 2 - 0.3}] [expr {$cx - 0.1}] [expr {$cy + 3.33 / 2 + 0.3}]
set load_end [expr {$cx + 1.0}]
rect nwell 0.0 9.2 [expr {$load_end + 0.5}] 21.3
tie n 0.6 $load_end 9.75
via via1 vdd 1.0 9.75
wv metal2 vdd 1.0 9.75 $y_vdd_p
via via2 vdd 1.0 $y_vdd_p
on vdd $y_vdd_p 1.0

# feedback arrays: one row of bars, dummies at both ends
# Each branch is a run of ABBA quads, so main and replica share its centroid.
# Branch 4 and the base resistor have one unit a side, so they can only sit
# side by side (A B), one pitch apart.
set sizes {16 8 4 2 1}
set bb [place rppd xr_array 9.0 55.45 w 0.5 l 55.7 nx 64 bar 0 guard 1]
lassign $bb ax1 ay1 ax2 ay2
set acx [expr {($ax1 + $ax2) / 2.0}]
set acy [expr {($ay1 + $ay2) / 2.0}]
set pad_top [expr {$acy + 28.09}]
set pad_bottom [expr {$acy - 28.09}]
set ring_top [expr {$acy + 28.84}]
set ring_bottom [expr {$acy - 28.84}]
set array_right [expr {$acx + 31.68}]
proc bar {i} {global acx; return [expr {$acx + ($i - 31.5) * 0.98}]}

# Every pad gets enough Metal2 for the minimum area, wired or not.
for {set i 0} {$i < 64} {incr i} {
    foreach y [list $pad_top $pad_bottom] {
        rect metal2 [expr {[bar $i] - 0.18}] [expr {$y - 0.25}] [expr {[bar $i] + 0.18}] [expr {$y + 0.25}]
    }
}

proc link1 {i j y} {
    rect metal1 [bar $i] [expr {$y - 0.1}] [bar $j] [expr {$y + 0.1}]
}
proc link3 {net i j y} {
    via via2 $net [bar $i] $y
    via via2 $net [bar $j] $y
    wh metal3 $net $y [bar $i] [bar $j]
}

# A branch start drops on metal2 to a via stack, then on metal4 to its track.
proc start {net x pad} {
    global y_stack cs
    wv metal2 $net $x $pad $y_stack 0.1
    via via2 $net $x $y_stack
    via via3 $net $x $y_stack
    rect metal3 [expr {$x - 0.15}] [expr {$y_stack - 0.3}] [expr {$x + 0.15}] [expr {$y_stack + 0.3}] $net
    set key [string map {iin in_m} $net]
    wv metal4 $net $x $y_stack $cs($key)
    via via3 $net $x $cs($key)
    on $net $cs($key) $x
}

set first 1
set group_first {}
for {set k 0} {$k < 5} {incr k} {
    lappend group_first $first
    set n [expr {2 * [lindex $sizes $k]}]
    if {$n >= 4} {
        for {set qd 0} {$qd < $n / 4} {incr qd} {
            set b [expr {$first + 4 * $qd}]
            link3 arr${k}m_t$qd $b [expr {$b + 3}] $pad_top
            link1 [expr {$b + 1}] [expr {$b + 2}] $pad_top
            if {$qd < $n / 4 - 1} {
                link1 [expr {$b + 3}] [expr {$b + 4}] $pad_bottom
                link3 arr${k}r_b$qd [expr {$b + 2}] [expr {$b + 5}] $pad_bottom
            }
        }
        set last [expr {$first + $n - 1}]
        wv metal2 fb_m [bar $last] $pad_bottom $y_fbm 0.1
        via via2 fb_m [bar $last] $y_fbm
        on fb_m $y_fbm [bar $last]
        wv metal2 fb_r [bar [expr {$last - 1}]] $pad_bottom $y_fbr 0.1
        via via2 fb_r [bar [expr {$last - 1}]] $y_fbr
        on fb_r $y_fbr [bar [expr {$last - 1}]]
    } else {
        set index 0
        foreach t {m r} {
            set b [expr {$first + $index}]
            set up [expr {$pad_top + 1.2 + 0.7 * $index}]
            set down [expr {$array_right + 1.0 + 0.8 * $index}]
            set y_fb [expr {$t eq "m" ? $y_fbm : $y_fbr}]
            wv metal2 fb_$t [bar $b] $pad_top $up 0.1
            via via2 fb_$t [bar $b] $up
            wh metal3 fb_$t $up [bar $b] $down
            via via3 fb_$t $down $up
            wv metal4 fb_$t $down $up $y_fb
            via via3 fb_$t $down $y_fb
            on fb_$t $y_fb $down
            incr index
        }
    }
    start br${k}_m [bar $first] $pad_bottom
    start br${k}_r [bar [expr {$first + 1}]] $pad_bottom
    incr first $n
}

# dummies tied to the guard ring, the ring to vss
foreach i {0 63} {
    rect metal1 [expr {[bar $i] - 0.15}] $pad_top [expr {[bar $i] + 0.15}] $ring_top
    rect metal1 [expr {[bar $i] - 0.15}] $ring_bottom [expr {[bar $i] + 0.15}] $pad_bottom
}
start vss [bar 0] $pad_bottom

# base resistors beside the array, the input at the bottom near the switches
set bb [place rppd xr_base 0.8 55.49 w 1 l 19.77 nx 4 bar 0 guard 1]
lassign $bb bx1 by1 bx2 by2
set bcx [expr {($bx1 + $bx2) / 2.0}]
set bcy [expr {($by1 + $by2) / 2.0}]
proc base {i} {global bcx; return [expr {$bcx + ($i - 1.5) * 1.48}]}
set base_top [expr {$bcy + 10.165}]
set base_bottom [expr {$bcy - 10.165}]
foreach i {0 3} {
    rect metal1 [expr {[base $i] - 0.15}] $base_top [expr {[base $i] + 0.15}] [expr {$bcy + 10.875}]
    rect metal1 [expr {[base $i] - 0.15}] [expr {$bcy - 10.875}] [expr {[base $i] + 0.15}] $base_bottom
}
start vss [base 0] $base_bottom
start iin [base 1] $base_bottom
start in_r [base 2] $base_bottom
set index 0
foreach i {1 2} net {fb_m fb_r} y_fb [list $y_fbm $y_fbr] {
    set up [expr {$base_top + 1.0 + 0.7 * $index}]
    set down [expr {$bx1 - 0.6 - 0.8 * $index}]
    wv metal2 $net [base $i] $base_top $up 0.1
    via via2 $net [base $i] $up
    wh metal3 $net $up $down [base $i]
    via via3 $net $down $up
    wv metal4 $net $down $up $y_fb
    via via3 $net $down $y_fb
    on $net $y_fb $down
    incr index
}

# trim switches and bit inverters, one column a branch
# PMOS sit in the upper row, NMOS in the lower one, never above each other,
# so the strips of both rows share the channel between them.
set y_ps 44.85
set y_ns 24.0
set n_width {0.3 0.5 1 2 4}
set p_width {2 3.5 7 14 28}
set p_fingers {1 1 2 4 8}
set x 1.0

# test access
set d [mos pmos xmtp $x $y_ps 0.6 0.13 1 top]
gate $d test $y_g1
strip $d 0 test_b $cs(test_b)
strip $d 1 vdd $cs(vdd)
set x [expr {[dict get $d x2] + 0.6}]
foreach name {xtpm xtpr} out {out_m out_r} atest {atestp atestn} {
    set d [mos pmos $name $x $y_ps 1 0.13 1 top]
    gate $d test_b $y_g2
    strip $d 0 $out $cs($out)
    strip $d 1 $atest $cs($atest)
    set x [expr {[dict get $d x2] + 0.6}]
}
set test_p_end $x
set d [mos nmos xmtn $x $y_ns 0.3 0.13 1 bottom]
gate $d test $y_gn
strip $d 0 test_b $cs(test_b)
strip $d 1 vss $cs(vss)
set x [expr {[dict get $d x2] + 0.6}]
foreach name {xtnm xtnr} out {out_m out_r} atest {atestp atestn} {
    set d [mos nmos $name $x $y_ns 0.5 0.13 1 bottom]
    gate $d test $y_gn
    strip $d 0 $out $cs($out)
    strip $d 1 $atest $cs($atest)
    set x [expr {[dict get $d x2] + 0.6}]
}
set test_end $x
set x [expr {$x + 0.6}]

set column_x {}
for {set k 0} {$k < 5} {incr k} {
    # each column starts under its branch's input end where there is room
    set x [expr {max($x, [bar [lindex $group_first $k]] - 0.5)}]
    set left $x
    set nf [lindex $p_fingers $k]
    set pw [expr {[lindex $p_width $k] / double($nf)}]
    foreach t {m r} g {g1 g2} {
        set in [expr {$t eq "m" ? "iin" : "in_r"}]
        set d [mos pmos xsp${k}_$t $x $y_ps $pw 0.13 $nf top]
        gate $d tb${k}_$t [set y_$g]
        drains $d $in $cs(in_$t)
        sources $d br${k}_$t $cs(br${k}_$t)
        set x [expr {[dict get $d x2] + 0.6}]
    }
    foreach t {m r} {
        set d [mos pmos xmip${k}_$t $x $y_ps 0.6 0.13 1 top]
        gate $d trim$k $y_g3
        strip $d 0 tb${k}_$t $cs(tb_$t)
        strip $d 1 vdd $cs(vdd)
        set x [expr {[dict get $d x2] + 0.6}]
    }
    set p_end $x
    foreach t {m r} {
        set in [expr {$t eq "m" ? "iin" : "in_r"}]
        set d [mos nmos xsn${k}_$t $x $y_ns [lindex $n_width $k] 0.13 1 bottom]
        gate $d trim$k $y_gn
        strip $d 0 $in $cs(in_$t)
        strip $d 1 br${k}_$t $cs(br${k}_$t)
        set x [expr {[dict get $d x2] + 0.6}]
    }
    foreach t {m r} {
        set d [mos nmos xmin${k}_$t $x $y_ns 0.3 0.13 1 bottom]
        gate $d trim$k $y_gn
        strip $d 0 tb${k}_$t $cs(tb_$t)
        strip $d 1 vss $cs(vss)
        set x [expr {[dict get $d x2] + 0.6}]
    }
    lappend column_x [list $left $p_end $x]
    set x [expr {$x + 0.6}]
}

set switch_end $x

# wells and ties of the switch rows
rect nwell 0.0 43.75 [expr {$switch_end + 0.5}] 50.0
tie n 0.6 $switch_end 44.3
via via1 vdd 0.8 44.3
wv metal2 vdd 0.8 44.3 $cs(vdd)
via via2 vdd 0.8 $cs(vdd)
on vdd $cs(vdd) 0.8
tie p 0.6 $switch_end 29.3
via via1 vss 0.8 29.3
wv metal2 vss 0.8 29.3 $cs(vss)
via via2 vss 0.8 $cs(vss)
on vss $cs(vss) 0.8

# metal4 links inside each column, clear of the array's risers
set k 0
foreach column $column_x {
    lassign $column left p_end right
    set x [free4 [expr {($p_end + $right) / 2.0}] $y_gn $y_g3]
    riser trim$k $x $y_gn $y_g3
    foreach t {m r} g {g1 g2} {
        set x [free4 $p_end $cs(tb_$t) [set y_$g]]
        riser tb${k}_$t $x $cs(tb_$t) [set y_$g]
    }
    incr k
}
set x [free4 [expr {($test_p_end + $test_end) / 2.0}] $y_gn $y_g1]
riser test $x $y_gn $y_g1
set x [free4 $test_p_end $cs(test_b) $y_g2]
riser test_b $x $cs(test_b) $y_g2

# capacitors at the left, top plates brought out on TopMetal1
proc cap {name x y side net_top net_bottom} {
    set bb [place cap_cmim $name $x $y w $side l $side]
    lassign $bb x1 y1 x2 y2
    set cy [expr {($y1 + $y2) / 2.0}]
    set cx [expr {($x1 + $x2) / 2.0}]
    set out [expr {$x2 + 2.0}]
    rect metal6 $cx [expr {$cy - 1.0}] [expr {$out + 1.0}] [expr {$cy + 1.0}]
    rect metal5 [expr {$out - 0.85}] [expr {$cy - 0.85}] [expr {$out + 0.85}] [expr {$cy + 0.85}] $net_top
    rect via5 [expr {$out - 0.65}] [expr {$cy - 0.65}] [expr {$out + 0.65}] [expr {$cy + 0.65}]
    via via4 $net_top $out $cy
    via via3 $net_top $out $cy
    rect metal4 [expr {$out - 0.15}] [expr {$cy - 0.3}] [expr {$out + 0.15}] [expr {$cy + 0.3}] $net_top
    on $net_top $cy $out
    set yb [expr {$cy - 6.0}]
    rect metal5 [expr {$x2 - 0.5}] [expr {$yb - 0.5}] [expr {$out + 0.5}] [expr {$yb + 0.5}] $net_bottom
    via via4 $net_bottom $out $yb
    via via3 $net_bottom $out $yb
    rect metal4 [expr {$out - 0.15}] [expr {$yb - 0.3}] [expr {$out + 0.15}] [expr {$yb + 0.3}] $net_bottom
    on $net_bottom $yb $out
    return [list $cy $yb]
}
lassign [cap xcr -28.0 3.3 18.2 in_r vss] y_cr_top y_cr_bottom
lassign [cap xcb -36.0 26.5 25.8 ibp vdd] y_cb_top y_cb_bottom

# spines
# vss runs between the two inputs to keep them apart
spine iin -1.0 [list $y_iin $cs(in_m)]
spine vss -1.8 [list $y_vss_n $cs(vss) $y_cr_bottom]
spine in_r -2.6 [list $y_inr $cs(in_r) $y_cr_top]
spine vdd -3.4 [list $y_vdd_p $cs(vdd) $y_cb_bottom]
spine ibp -4.2 [list $y_ibp $y_cb_top]
spine out_m 0.2 [list $y_outm_n $y_outm_p $cs(out_m)]
spine out_r -0.4 [list $y_outr_n $y_outr_p $cs(out_r)]

tracks
set conflicts [check]

# ports, on metal3 in the top cell
label_track iin $y_iin
label_track out_m $y_outm_n
label_track fb_m $y_fbm
label_track out_r $y_outr_n
label_track fb_r $y_fbr
for {set k 0} {$k < 5} {incr k} {label_track trim$k $y_gn}
label_track test $y_gn
label_track atestp $cs(atestp)
label_track atestn $cs(atestn)
label_track ibp $y_ibp
label_track vdd $y_vdd_p
label_track vss $y_vss_n

# The pair's bench drives the replica input by name, so it is labelled too.
lassign $track(in_r,$cs(in_r)) lo hi
box [q [expr {($lo + $hi) / 2.0 - 0.1}]]um [q [expr {$cs(in_r) - 0.1}]]um [q [expr {($lo + $hi) / 2.0 + 0.1}]]um [q [expr {$cs(in_r) + 0.1}]]um
label in_r FreeSans 0.2 0 0 0 c metal3

select top cell
puts "BBOX [box values]"
if {$conflicts > 0} {
    puts "ERROR $conflicts conflicts between our own wires"
    quit -noprompt
}
file mkdir [file dirname $gds_path]
gds write $gds_path
quit -noprompt
