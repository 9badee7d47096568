# Main and replica TIA, drawn from the kit's generators (magic -dnull -noconsole)

# Bottom to top: input pair, loads, switch rows, feedback row with the base
# resistors at its left. The load bias capacitors lie over the feedback row
# and beside it. The other capacitors and the port spines sit at the far left.
proc floorplan {} {
    input_row
    load_row
    feedback_row
    base_resistors
    switch_rows
    capacitors
    bias_capacitors
    spines
}

# rows and tracks, bottom to top
array set Y {
    iin -1.2  inr -1.9  vss_n 5.8  outm_n 6.5  shield 7.2  out_r 7.9  vdd_p 8.6  outm_p 9.3
    ibp 22.3  gn 23.1  ns 24.0  ps 46.25
    g1 51.6  g2 52.3  g3 53.0  fbg 53.6  fbm 54.2  fbr 55.6
    stack 57.8  array 58.25  base 58.29
}

# Drain and source stubs of one switch must not run side by side, because the
# coupling between them is Miller feedback around the TIA (29 fF of it cost
# 15% of the chain bandwidth). The inputs therefore sit at the top of the
# channel, next to the PMOS row, and the rate tracks at the bottom, next to
# the NMOS row. The rate gates' fb strips rise to a track of their own above,
# clear of the feedback row's drops.
set cs_names {vss rt_m rt_r tb_m tb_r test_b atestp atestn out_m out_r br0_m br0_r br1_m br1_r
    br2_m br2_r br3_m br3_r br4_m br4_r in_r vdd in_m}
set y 29.7
foreach name $cs_names {set cs($name) $y; set y [expr {$y + 0.7}]}

# feedback row, left to right: replica low-pass, dummy, branches 4 to 0, dummy
# The small branches sit at the left, nearest to their switches.
set sizes {16 8 4 2 1}
set low_first 0
set branch_first 4
set bars 67

# fingers of both TIAs together, 4 um inputs and 10 um loads
set input_fingers 24
set load_fingers 48

# input pair, ABBA finger by finger, gates on the two input tracks below
proc input_row {} {
    global Y input_fingers
    set pair_x 2.0
    for {set i 0} {$i < $input_fingers} {incr i} {
        set d [mos nmos xmn_$i [expr {$pair_x + $i * 1.2}] 0 4 0.16 1 bottom 30]
        if {[abba $i] eq "m"} {
            gate $d iin $Y(iin)
            strip $d 0 out_m $Y(outm_n)
        } else {
            gate $d in_r $Y(inr)
            strip $d 0 out_r $Y(out_r)
        }
        strip $d 1 vss $Y(vss_n)
    }
    tie p 0.6 [expr {$pair_x + $input_fingers * 1.2}] 5.3
    tap vss 1.0 5.3 $Y(vss_n)
}

# loads, ABBA finger by finger, and the bias diode at the end
proc load_row {} {
    global Y load_end load_fingers
    set pair_x 2.0
    for {set i 0} {$i < $load_fingers} {incr i} {
        set d [mos pmos xmp_$i [expr {$pair_x + $i * 1.5}] 10.43 10 0.5 1 top 30]
        gate $d ibp $Y(ibp)
        if {[abba $i] eq "m"} {
            strip $d 0 out_m $Y(outm_p)
        } else {
            strip $d 0 out_r $Y(out_r)
        }
        strip $d 1 vdd $Y(vdd_p)
    }

    # The diode's drain reaches its own gate contact on metal1. Its via
    # alone is under Metal2's minimum area.
    set d [mos pmos xmd [expr {$pair_x + $load_fingers * 1.5 + 0.5}] 13.7 3.33 0.5 1 top]
    gate $d ibp $Y(ibp)
    strip $d 1 vdd $Y(vdd_p)
    set cx [dict get $d cx]
    set cy [dict get $d cy]
    set xd [lindex [dict get $d strips] 0]
    rect metal2 [expr {$xd - 0.15}] [expr {$cy - 0.3}] [expr {$xd + 0.15}] [expr {$cy + 0.3}] ibp
    rect metal1 [expr {$cx - 0.59}] [expr {$cy + 3.33 / 2 - 0.3}] [expr {$cx - 0.1}] [expr {$cy + 3.33 / 2 + 0.3}]
    set load_end [expr {$cx + 1.0}]
    on vss $Y(shield) $load_end
    rect nwell 0.0 9.2 [expr {$load_end + 0.5}] 21.3
    tie n 0.6 $load_end 9.75
    tap vdd 1.0 9.75 $Y(vdd_p)
}

# one row of bars with a dummy at each end of the matched part
# Each branch is a run of ABBA quads, so main and replica share its centroid.
# Branch 4 and the base resistor have one unit a side, so they can only sit
# side by side (A B), one pitch apart.
proc feedback_row {} {
    global Y sizes branch_first bars acx pad_top pad_bottom
    set bb [place rppd xr_array 9.0 $Y(array) w 0.5 l 55.7 nx $bars bar 0 guard 1]
    lassign $bb ax1 ay1 ax2 ay2
    set acx [expr {($ax1 + $ax2) / 2.0}]
    set acy [expr {($ay1 + $ay2) / 2.0}]
    set pad_top [expr {$acy + 28.09}]
    set pad_bottom [expr {$acy - 28.09}]
    set ring_top [expr {$acy + 28.84}]
    set ring_bottom [expr {$acy - 28.84}]

    # Every pad gets enough Metal2 for the minimum area, wired or not.
    for {set i 0} {$i < $bars} {incr i} {
        foreach y [list $pad_top $pad_bottom] {
            rect metal2 [expr {[bar $i] - 0.18}] [expr {$y - 0.25}] [expr {[bar $i] + 0.18}] [expr {$y + 0.25}]
        }
    }

    # dummies tied to the guard ring, the ring to vss
    foreach i [list [expr {$branch_first - 1}] [expr {$bars - 1}]] {
        rect metal1 [expr {[bar $i] - 0.15}] $pad_top [expr {[bar $i] + 0.15}] $ring_top
        rect metal1 [expr {[bar $i] - 0.15}] $ring_bottom [expr {[bar $i] + 0.15}] $pad_bottom
    }
    start vss [bar [expr {$bars - 1}]] $pad_bottom

    branches
    low_pass_units
}

proc branches {} {
    global Y sizes branch_first pad_top pad_bottom
    # fb_m and fb_r are the two outputs, so branch 4's straps keep apart
    set strap(m) [expr {$pad_top + 0.7}]
    set strap(r) [expr {$pad_top + 2.1}]
    set risers {}
    set first $branch_first
    foreach k {4 3 2 1 0} {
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
            drop fb_m [bar $last] $pad_bottom $Y(fbm)
            drop fb_r [bar [expr {$last - 1}]] $pad_bottom $Y(fbr)
        } else {
            # one unit a side, ending at the top on straps whose risers keep apart
            foreach t {m r} b [list $first [expr {$first + 1}]] y_fb [list $Y(fbm) $Y(fbr)] offset {1.5 8} {
                wv metal2 fb_$t [bar $b] $pad_top $strap($t) 0.1
                via via2 fb_$t [bar $b] $strap($t)
                on fb_$t $strap($t) [bar $b]
                lappend risers [list fb_$t [expr {[bar [expr {$first + 1}]] + $offset}] $y_fb $strap($t)]
            }
        }
        start br${k}_m [bar $first] $pad_bottom
        start br${k}_r [bar [expr {$first + 1}]] $pad_bottom
        incr first $n
    }

    # branch 4's risers once every start is drawn, so they find a free column
    foreach item $risers {
        lassign $item net x y1 y2
        riser $net [free4 $x $y1 $y2] $y1 $y2
    }
}

# replica low-pass: three units in series from out_r, ref at the top
proc low_pass_units {} {
    global low_first pad_top pad_bottom y_ref
    set b $low_first
    start out_r [bar $b] $pad_bottom
    link1 $b [expr {$b + 1}] $pad_top
    link1 [expr {$b + 1}] [expr {$b + 2}] $pad_bottom
    set y_ref [expr {$pad_top + 0.7}]
    wv metal2 ref [bar [expr {$b + 2}]] $pad_top $y_ref 0.1
    via via2 ref [bar [expr {$b + 2}]] $y_ref
    on ref $y_ref [bar [expr {$b + 2}]]
}

# base resistors beside the array, the input at the bottom near the switches
proc base_resistors {} {
    global Y bcx
    set bb [place rppd xr_base 0.8 $Y(base) w 1 l 19.77 nx 4 bar 0 guard 1]
    lassign $bb bx1 by1 bx2 by2
    set bcx [expr {($bx1 + $bx2) / 2.0}]
    set bcy [expr {($by1 + $by2) / 2.0}]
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
    foreach i {1 2} net {fb_m fb_r} y_fb [list $Y(fbm) $Y(fbr)] {
        set up [expr {$base_top + 1.0 + 0.7 * $index}]
        set down [expr {$bx1 - 0.6 - 2.34 * $index}]
        wv metal2 $net [base $i] $base_top $up 0.1
        via via2 $net [base $i] $up
        wh metal3 $net $up $down [base $i]
        riser $net $down $y_fb $up
        incr index
    }
}

# Switch rows: a PMOS row over an NMOS row, never above each other, so the
# strips of both rows share the channel between them. Test access sits
# first, then every switch of the main TIA, rate gate first, so iin only
# runs over the main half. The replica half follows. Each half carries
# its own piece of trim0 to trim4 and rate, and metal5 joins the halves.
proc switch_rows {} {
    global Y cs cs_names half joins switch_end
    set x [test_access 1.0]
    foreach half {m r} {
        set x [rate_gate $x]
        foreach k {4 3 2 1 0} {set x [trim_switch $k $x]}
    }
    set half ""
    set switch_end $x

    set top $cs([lindex $cs_names end])
    set bottom $cs([lindex $cs_names 0])
    rect nwell 0.0 [expr {$top + 0.05}] [expr {$switch_end + 0.5}] [expr {$Y(g1) - 0.2}]
    tie n 0.6 $switch_end [expr {$top + 0.6}]
    tap vdd 0.8 [expr {$top + 0.6}] $cs(vdd)
    tie p 0.6 $switch_end [expr {$bottom - 0.4}]
    tap vss 0.8 [expr {$bottom - 0.4}] $cs(vss)

    set index 0
    foreach net {rate trim0 trim1 trim2 trim3 trim4} {
        lassign $joins($net) xm xr
        set y [expr {$Y(ns) + 0.6 + 0.8 * $index}]
        via via4 $net $xm $y
        via via4 $net $xr $y
        wh metal5 $net $y $xm $xr
        incr index
    }
}

# one half of the test access: the test inverter's device, then the two pass devices
proc test_half {kind x y inverter_w pass_w side inverter_y rail pass_gate pass_y} {
    global cs
    set d [mos ${kind}mos xmt$kind $x $y $inverter_w 0.13 1 $side]
    gate $d test $inverter_y
    strip $d 0 test_b $cs(test_b)
    strip $d 1 $rail $cs($rail)
    set x [expr {[dict get $d x2] + 0.6}]

    foreach tia {m r} out {out_m out_r} atest {atestp atestn} {
        set d [mos ${kind}mos xt$kind$tia $x $y $pass_w 0.13 1 $side]
        gate $d $pass_gate $pass_y
        strip $d 0 $out $cs($out)
        strip $d 1 $atest $cs($atest)
        set x [expr {[dict get $d x2] + 0.6}]
    }
    return $x
}

proc test_access {x} {
    global Y cs
    set x [test_half p $x $Y(ps) 0.6 1 top $Y(g1) vdd test_b $Y(g2)]
    set p_end $x
    set x [test_half n $x $Y(ns) 0.3 0.5 bottom $Y(gn) vss test $Y(gn)]

    riser test [free4 [expr {($p_end + $x) / 2.0}] $Y(gn) $Y(g1)] $Y(gn) $Y(g1)
    riser test_b [free4 $p_end $cs(test_b) $Y(g2)] $cs(test_b) $Y(g2)
    return [expr {$x + 0.6}]
}

# Rate branch of one TIA: the gate at the fb end with its inverter, then the
# branch's resistor in the channel. The gate's fb strips rise above the PMOS
# row, and the node between gate and resistor (rate_m or rate_r) follows in,
# so its strips run to the rate track at the bottom.
proc rate_gate {x} {
    global Y cs half
    set d [mos pmos xspr_$half $x $Y(ps) 3 0.13 16 top 20]
    gate $d rate_b_$half $Y(g1)
    drains $d rate_$half $cs(rt_$half)
    sources $d fb_$half $Y(fbg)
    set x [expr {[dict get $d x2] + 0.6}]

    set d [mos pmos xmipr_$half $x $Y(ps) 2 0.13 4 top]
    gate $d rate $Y(g3)
    drains $d rate_b_$half $cs(tb_$half)
    sources $d vdd $cs(vdd)
    set x [expr {[dict get $d x2] + 0.6}]
    set p_end $x

    set d [mos nmos xsnr_$half $x $Y(ns) 2 0.13 3 bottom 20]
    set n_centre [dict get $d cx]
    gate $d rate $Y(gn)
    drains $d rate_$half $cs(rt_$half)
    sources $d fb_$half $Y(fbg)
    set x [expr {[dict get $d x2] + 0.6}]

    set d [mos nmos xminr_$half $x $Y(ns) 2 0.13 2 bottom]
    gate $d rate $Y(gn)
    drains $d rate_b_$half $cs(tb_$half)
    sources $d vss $cs(vss)
    set x [expr {[dict get $d x2] + 0.6}]

    column_risers rate rate_b_$half $p_end $x
    riser fb_$half [free4 $n_centre $Y(fbg) $Y(fb$half)] $Y(fbg) $Y(fb$half)
    set x [rate_resistor [expr {$x + 0.3}]]
    return [expr {$x + 0.6}]
}

# one short bar between the input track and the rate track
# Its contacts must land between the replica's two tracks, 12.6 um apart,
# or the contact pads and the vias form a Metal2 notch.
proc rate_resistor {x} {
    global cs half
    set length 10.1
    set in [input_net]
    set y [expr {($cs(rt_$half) + $cs(in_$half)) / 2.0}]
    set bb [place rppd xrr_$half $x [expr {$y - $length / 2.0 - 0.61}] w 1.3 l $length bar 0 guard 0]
    lassign $bb x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set contact [expr {$length / 2.0 + 0.24}]
    drop $in $cx [expr {$cy + $contact}] $cs(in_$half)
    drop rate_$half $cx [expr {$cy - $contact}] $cs(rt_$half)
    return $x2
}

# trim switch of branch k of one TIA with its bit inverter
proc trim_switch {k x} {
    global Y cs half
    set n_width {0.3 0.5 1 2 4}
    set p_width {2 3.5 7 14 28}
    set p_fingers {1 1 2 4 8}
    set in [input_net]
    set nf [lindex $p_fingers $k]
    set d [mos pmos xsp${k}_$half $x $Y(ps) [expr {[lindex $p_width $k] / double($nf)}] 0.13 $nf top 30]
    gate $d tb${k}_$half $Y(g1)
    drains $d $in $cs(in_$half)
    sources $d br${k}_$half $cs(br${k}_$half)
    set x [expr {[dict get $d x2] + 0.6}]

    set d [mos pmos xmip${k}_$half $x $Y(ps) 2 0.13 2 top]
    gate $d trim$k $Y(g3)
    drains $d tb${k}_$half $cs(tb_$half)
    sources $d vdd $cs(vdd)
    set x [expr {[dict get $d x2] + 0.6}]
    set p_end $x

    set d [mos nmos xsn${k}_$half $x $Y(ns) [lindex $n_width $k] 0.13 1 bottom 30]
    gate $d trim$k $Y(gn)
    strip $d 0 $in $cs(in_$half)
    strip $d 1 br${k}_$half $cs(br${k}_$half)
    set x [expr {[dict get $d x2] + 0.6}]

    set d [mos nmos xmin${k}_$half $x $Y(ns) 2 0.13 1 bottom]
    gate $d trim$k $Y(gn)
    strip $d 0 tb${k}_$half $cs(tb_$half)
    strip $d 1 vss $cs(vss)
    set x [expr {[dict get $d x2] + 0.6}]

    column_risers trim$k tb${k}_$half $p_end $x
    return [expr {$x + 0.6}]
}

# metal4 links inside a column, clear of the array's risers
proc column_risers {bit inverted p_end right} {
    global Y cs half joins
    set x [free4 [expr {($p_end + $right) / 2.0}] $Y(gn) $Y(g3)]
    riser $bit $x $Y(gn) $Y(g3)
    lappend joins($bit) $x
    riser $inverted [free4 $p_end $cs(tb_$half) $Y(g1)] $cs(tb_$half) $Y(g1)
}

# capacitors at the left, top plates brought out on TopMetal1
proc capacitors {} {
    global Y y_ref cap_y
    set cap_y(cr) [cap xcr -28.0 3.5 18.2 in_r vss]
    set cap_y(cb) [cap xcb -36.0 26.5 25.8 ibp vdd]
    set cap_y(cf0) [cap xcf0 -36.0 57.5 25.8 ref vss]
    set cap_y(cf1) [cap xcf1 -36.0 86.0 25.8 ref vss]

    # ref rises beside the plates' own stubs to pass the lower bottom-plate stub
    set x [expr {[lindex $cap_y(cf0) 2] + 1.0}]
    spine ref $x [list [lindex $cap_y(cf0) 0] [lindex $cap_y(cf1) 0] $y_ref]
}

# Load bias capacitors in two rows of four over the feedback row. Bottom
# plates (vdd) join on Metal5 and top plates (ibp) on TopMetal1 across the
# gaps. The top plates come down on TopMetal1 to the ibp track of the load
# row, the bottom plates on Metal5 to the vdd track of the switch channel.
proc bias_capacitors {} {
    global Y cs
    set pitch 28.0
    set x0 10.0
    set y0 60.0
    set index 0
    for {set row 0} {$row < 2} {incr row} {
        for {set col 0} {$col < 4} {incr col} {
            place cap_cmim xcb$index [expr {$x0 + $col * $pitch}] [expr {$y0 + $row * $pitch}] w 25.8 l 25.8
            incr index
        }
    }

    # bridges across the gaps, which are 1 um between bottom plates
    for {set row 0} {$row < 2} {incr row} {
        set cy [expr {$y0 + $row * $pitch + 13.5}]
        for {set col 0} {$col < 3} {incr col} {
            set gap [expr {$x0 + $col * $pitch + 27.0}]
            rect metal5 [expr {$gap - 0.5}] [expr {$cy - 1.0}] [expr {$gap + 1.5}] [expr {$cy + 1.0}] vdd
            rect metal6 [expr {$gap - 1.5}] [expr {$cy - 1.0}] [expr {$gap + 2.5}] [expr {$cy + 1.0}]
        }
    }
    for {set col 0} {$col < 4} {incr col} {
        set cx [expr {$x0 + $col * $pitch + 13.5}]
        set gap [expr {$y0 + 27.0}]
        rect metal5 [expr {$cx - 1.0}] [expr {$gap - 0.5}] [expr {$cx + 1.0}] [expr {$gap + 1.5}] vdd
        rect metal6 [expr {$cx - 1.0}] [expr {$gap - 1.5}] [expr {$cx + 1.0}] [expr {$gap + 2.5}]
    }

    # top plates down to the ibp track
    set y $Y(ibp)
    set x [free4 [expr {$x0 + 13.5}] [expr {$y - 0.3}] [expr {$y + 0.3}]]
    rect metal6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y0 + 13.5}]
    rect via5 [expr {$x - 0.65}] [expr {$y - 0.65}] [expr {$x + 0.65}] [expr {$y + 0.65}]
    rect metal5 [expr {$x - 0.85}] [expr {$y - 0.85}] [expr {$x + 0.85}] [expr {$y + 0.85}] ibp
    stack ibp $x $y

    # bottom plates down to the vdd track
    set y $cs(vdd)
    set x [free4 [expr {$x0 + $pitch + 13.5}] [expr {$y - 0.3}] [expr {$y + 0.3}]]
    rect metal5 [expr {$x - 1.0}] [expr {$y - 0.85}] [expr {$x + 1.0}] [expr {$y0 + 1.0}] vdd
    stack vdd $x $y
}

# via4 and via3 from Metal5 down to a metal3 track
proc stack {net x y} {
    via via4 $net $x $y
    via via3 $net $x $y
    rect metal4 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}] $net
    on $net $y $x
}

# Spines, with a quiet one between iin and out_m and between the two outputs,
# since coupling from iin to out_m is Miller feedback. The shield track
# between the output tracks is the lower capacitor's vss track.
proc spines {} {
    global Y cs cap_y
    spine iin 0.6 [list $Y(iin) $cs(in_m)]
    spine vss -0.2 [list $Y(vss_n) $Y(shield) $cs(vss)]
    spine out_m -1.0 [list $Y(outm_n) $Y(outm_p) $cs(out_m)]
    spine vdd -1.8 [list $Y(vdd_p) $cs(vdd) [lindex $cap_y(cb) 1]]
    spine out_r -2.6 [list $Y(out_r) $cs(out_r)]
    spine in_r -3.4 [list $Y(inr) $cs(in_r) [lindex $cap_y(cr) 0]]
    spine ibp -4.2 [list $Y(ibp) [lindex $cap_y(cb) 0]]
    spine vss [expr {[lindex $cap_y(cr) 2] - 1.0}] [list $Y(shield) [lindex $cap_y(cf0) 1] [lindex $cap_y(cf1) 1]]
}

# ports, on metal3 in the top cell
proc ports {} {
    global Y cs y_ref
    label_track iin $Y(iin)
    label_track out_m $Y(outm_n)
    label_track fb_m $Y(fbm)
    label_track out_r $Y(out_r)
    label_track fb_r $Y(fbr)
    label_track ref $y_ref
    for {set k 0} {$k < 5} {incr k} {label_track trim$k $Y(gn) m}
    label_track rate $Y(gn) m
    label_track test $Y(gn)
    label_track atestp $cs(atestp)
    label_track atestn $cs(atestn)
    label_track ibp $Y(ibp)
    label_track vdd $Y(vdd_p)
    label_track vss $Y(vss_n)

    # The pair's bench drives the replica input by name, so it is labelled too.
    global track
    lassign $track(in_r,$cs(in_r)) lo hi
    box [q [expr {($lo + $hi) / 2.0 - 0.1}]]um [q [expr {$cs(in_r) - 0.1}]]um [q [expr {($lo + $hi) / 2.0 + 0.1}]]um [q [expr {$cs(in_r) + 0.1}]]um
    label in_r FreeSans 0.2 0 0 0 c metal3
}

# placement helpers

proc abba {i} {return [lindex {m r r m} [expr {$i % 4}]]}
proc bar {i} {global acx bars; return [expr {$acx + ($i - ($bars - 1) / 2.0) * 0.98}]}
proc base {i} {global bcx; return [expr {$bcx + ($i - 1.5) * 1.48}]}
proc input_net {} {global half; return [expr {$half eq "m" ? "iin" : "in_r"}]}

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
proc mos {kind name x y w l nf gate {cover 100}} {
    set top [expr {$gate eq "top"}]
    # Contacts cover part of a wide finger only, to cut the facing Metal1, but
    # never less than 0.6 um of it (Metal1's minimum area).
    set cover [expr {min(100, max($cover, 60.0 / $w))}]

    # Both gate contacts keep the cell centred on its device; only one gets a via.
    # One via in the middle of each strip, since full Metal2 strips face each
    # other over the whole finger and couple drain to source.
    set args [list w $w l $l nf $nf topc 1 botc 1 viagate 0 viasrc 1 viadrn 1 diffcov $cover conn_gates [expr {$nf > 1}]]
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
    return [dict create cx $cx cy $cy strips $strips gx $cx gy $gy x1 $x1 x2 $x2 y1 $y1 y2 $y2]
}

# capacitor with its top plate brought out on TopMetal1; returns the y of
# the top and bottom plate tracks and the x of their stubs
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
    return [list $cy $yb $out]
}

# substrate and well ties, one contact strip along a row
proc tie {kind x1 x2 y {height 0.5}} {
    if {$kind eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    rect $diff $x1 [expr {$y - $height / 2.0}] $x2 [expr {$y + $height / 2.0}]
    rect $cont [expr {$x1 + 0.1}] [expr {$y - $height / 2.0 + 0.1}] [expr {$x2 - 0.1}] [expr {$y + $height / 2.0 - 0.1}]
}

# a tie's contact up to a metal3 track
proc tap {net x y track_y} {
    via via1 $net $x $y
    wv metal2 $net $x $y $track_y
    via via2 $net $x $track_y
    on $net $track_y $x
}

# wiring helpers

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
    global shapes
    set m [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}} $type]
    rect $type [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    foreach layer $m {
        lappend shapes [list $layer $net [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]]
    }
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

# Tracks: metal3 buses that grow to cover every point put on them. Inside
# the switch rows, trim0 to trim4 and rate get one track in each half.
array set track {}
set half ""
proc on {net y x} {
    global track half
    set key "$net,$y"
    if {[regexp {^(trim[0-4]|rate)$} $net]} {append key ",$half"}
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

proc spine {net x ys} {
    set lo [tcl::mathfunc::min {*}$ys]
    set hi [tcl::mathfunc::max {*}$ys]
    wv metal4 $net $x $lo $hi
    foreach y $ys {via via3 $net $x $y; on $net $y $x}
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

# feedback row links: metal1 between neighbours, metal3 over a quad
proc link1 {i j y} {
    rect metal1 [bar $i] [expr {$y - 0.1}] [bar $j] [expr {$y + 0.1}]
}
proc link3 {net i j y} {
    via via2 $net [bar $i] $y
    via via2 $net [bar $j] $y
    wh metal3 $net $y [bar $i] [bar $j]
}

# a bar's pad down on metal2 to a track below the row
proc drop {net x pad y} {
    wv metal2 $net $x $pad $y 0.1
    via via2 $net $x $y
    on $net $y $x
}

# A branch start drops on metal2 to a via stack, then on metal4 to its track.
proc start {net x pad} {
    global Y cs
    wv metal2 $net $x $pad $Y(stack) 0.1
    via via2 $net $x $Y(stack)
    via via3 $net $x $Y(stack)
    rect metal3 [expr {$x - 0.15}] [expr {$Y(stack) - 0.3}] [expr {$x + 0.15}] [expr {$Y(stack) + 0.3}] $net
    set key [string map {iin in_m} $net]
    wv metal4 $net $x $Y(stack) $cs($key)
    via via3 $net $x $cs($key)
    on $net $cs($key) $x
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

proc label_track {net y {part ""}} {
    global track
    set key "$net,$y"
    if {$part ne ""} {append key ",$part"}
    lassign $track($key) lo hi
    box [q [expr {($lo + $hi) / 2.0 - 0.1}]]um [q [expr {$y - 0.1}]]um [q [expr {($lo + $hi) / 2.0 + 0.1}]]um [q [expr {$y + 0.1}]]um
    label $net FreeSans 0.2 0 0 0 c metal3
    port make
}

# draw and write

set gds_path [lindex $argv end]
if {![string match *.gds $gds_path]} {set gds_path build/layout/tia_pair_magic.gds}

drc off
units microns
snap internal
load tia_pair -silent

floorplan
tracks
set conflicts [check]
ports

select top cell
puts "BBOX [box values]"
if {$conflicts > 0} {
    puts "ERROR $conflicts conflicts between our own wires"
    quit -noprompt
}
file mkdir [file dirname $gds_path]
gds write $gds_path
quit -noprompt
