# run in build/layout as: magic -dnull -noconsole -rcfile <kit magicrc> mixer_core.tcl
# with pcells.gds and sizes.tcl from layout/pcells.py beside it

crashbackups stop
drc off
source sizes.tcl

gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
gds read pcells.gds
cellname create mixer_core
load mixer_core
snap internal

proc um {value} { return [format "%.3fum" $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# one cut with its two landing pads, centred on x y
array set cut_size {via1 0.30 via2 0.30 via3 0.30 via4 0.30 via5 1.00 via6 1.90}
array set pad_size {via1 0.50 via2 0.50 via3 0.50 via4 0.50 via5 1.70 via6 2.40}
array set below {via1 metal1 via2 metal2 via3 metal3 via4 metal4 via5 metal5 via6 metal6}
array set above {via1 metal2 via2 metal3 via3 metal4 via4 metal5 via5 metal6 via6 metal7}

proc cut {via x y} {
    global cut_size pad_size below above
    set p [expr {$pad_size($via) / 2.0}]
    set c [expr {$cut_size($via) / 2.0}]
    rect $below($via) [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    rect $above($via) [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    rect $via [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
}

proc stack {vias x y} {
    foreach via $vias { cut $via $x $y }
}

proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

# sizes from the schematic
lassign $size(unit_rsil) rsil_w rsil_l
lassign $size(unit_rppd) tail_w tail_l
lassign $size(quad_rppd) bias_w bias_l
lassign $size(quad_cmim) cmim_w cmim_l
lassign $size(balance_cmim) balance_w balance_l

# slice columns: input pair and quad halves left and right, tail in the middle
set pitch 19.0
set xl 4.75
set xr 14.25
set xc 9.5
set lead 0.3
set track 0.5

# slice rows, bottom up (an npn13G2 reaches 3.33 below and 3.78 above its origin)
# A VSS shield (S) separates the tracks of different subcells, so A and C tracks see the same neighbours.
# It also separates the P and N tracks of the emitter nets and switch bases, which would couple differentially.
set shields {}
proc channel {layer base pitch lines} {
    global y shields
    foreach line $lines {
        set centre [expr {$base + $pitch / 2.0}]
        if {$line eq "S"} { lappend shields $layer $centre } else { set y($line) $centre }
        set base [expr {$base + $pitch}]
    }
    return $base
}

set y(vss) {0.2 1.8}
set y(VBT) 2.85
set y(q3) 7.2
set y(band) [expr {[channel metal3 11.0 1.0 {S VLOB S TA S TB S TC S}] + 1.0}]
set y(tailbar) [list [expr {$y(band) - 0.7}] [expr {$y(band) - 0.07}]]
set y(ra) [expr {$y(band) + 3.0}]
set y(q1) [expr {[channel metal3 [expr {$y(band) + $rsil_l + 0.9}] 1.0 {S RFP RFN S}] + 3.75}]
set y(qa) [expr {[channel metal3 [expr {$y(q1) + 4.0}] 1.0 {S CPA S CNA S CPB S CNB S CPC S CNC S}] + 3.6}]
set y(qb) [expr {$y(qa) + 7.6}]
set y(cmim) [expr {[channel metal3 [expr {$y(qb) + 4.0}] 1.0 {S IFP IFN S BPA S BNA S BPB S BNB S BPC S BNC S}] + 1.3}]
set top [channel metal7 [expr {$y(cmim) + $cmim_l + 1.0}] 4.4 {S LOAP LOAN S LOBP LOBN S LOCP LOCN S}]

# common centroid over slots -8 to 8 with a dummy at each end, C the mirror image of A
# Every pair of neighbours appears as often in one order as in the other, so A and C see the same neighbours.
set order {D B A B C B C A C B A C A B A B C B D}
set slots [llength $order]

# tap places of each per-subcell net
proc tap {net x} {
    global taps
    lappend taps($net) $x
}

# devices of one slice at x0
proc devices {x0} {
    global xl xr xc y rsil_w bias_w
    place npn13G2 [expr {$x0 + $xc}] $y(q3)
    place unit_rppd [expr {$x0 + 13.6}] [expr {$y(q3) - 2.8}]
    place unit_rsil [expr {$x0 + $xl - 0.675 - $rsil_w / 2.0}] $y(band)
    place unit_rsil [expr {$x0 + $xr + 0.675 - $rsil_w / 2.0}] $y(band)
    place quad_rppd [expr {$x0 + $xc - 1.0 - $bias_w / 2.0}] $y(ra)
    place quad_rppd [expr {$x0 + $xc + 1.0 - $bias_w / 2.0}] $y(ra)
    foreach x [list $xl $xr] {
        place npn13G2 [expr {$x0 + $x}] $y(q1)
        place npn13G2 [expr {$x0 + $x}] $y(qa)
        place npn13G2 [expr {$x0 + $x}] $y(qb)
    }
}

proc cmims {x0} {
    global y pitch cmim_w
    place quad_cmim [expr {$x0 + 1.0}] $y(cmim)
    place quad_cmim [expr {$x0 + $pitch - 1.0 - $cmim_w}] $y(cmim)
}

# wiring of one active slice of subcell s
proc wire {x0 s} {
    global xl xr xc y lead pitch cmim_w cmim_l rsil_l tail_l bias_l
    set h [expr {$lead / 2.0}]

    # ties to the substrate
    foreach x {2.0 8.0 16.0} { place ptap1 [expr {$x0 + $x}] 0.61 }

    # tail transistor: base to VBT, emitter through its resistor to VSS
    set x [expr {$x0 + $xc}]
    rect metal1 [expr {$x - 0.2}] [expr {$y(VBT) - 0.3}] [expr {$x + 0.2}] [expr {$y(q3) - 1.02}]
    stack {via1 via2} $x $y(VBT)
    set xe [expr {$x0 + 14.1}]
    set ry [expr {$y(q3) - 2.8}]
    rect metal1 [expr {$xe - 0.4}] 1.5 [expr {$xe + 0.4}] [expr {$ry - 0.13}]
    rect metal1 [expr {$xe - 0.4}] [expr {$ry + $tail_l + 0.13}] [expr {$xe + 0.4}] [expr {$y(q3) + 0.35}]
    rect metal2 $x [expr {$y(q3) - 0.25}] [expr {$xe + 0.3}] [expr {$y(q3) + 0.25}]
    cut via1 $xe [expr {$y(q3)}]

    # tail node: collector, both rsil feet, one lead to its T track
    rect metal1 [expr {$x - 0.3}] [expr {$y(q3) + 1.01}] [expr {$x + 0.3}] [lindex $y(tailbar) 1]
    rect metal1 [expr {$x0 + $xl - 0.95}] [lindex $y(tailbar) 0] [expr {$x0 + $xr + 0.95}] [expr {$y(band) - 0.07}]
    set xt [expr {$x0 + $xc - 2.75}]
    rect metal2 [expr {$xt - $h}] [expr {$y(TA) - 0.25}] [expr {$xt + $h}] [lindex $y(tailbar) 1]
    cut via1 $xt [expr {[lindex $y(tailbar) 0] + 0.3}]
    cut via2 $xt $y(T$s)
    tap T$s $xt

    # quad bias resistors: feet to VLOB, heads up to the switch bases
    set xa [expr {$x0 + $xc - 1.0}]
    set xb [expr {$x0 + $xc + 1.0}]
    rect metal1 [expr {$xa - 0.25}] [expr {$y(ra) - 0.5}] [expr {$xb + 0.25}] [expr {$y(ra) - 0.07}]
    rect metal2 [expr {$x - 0.25}] [expr {$y(VLOB) - 0.25}] [expr {$x + 0.25}] [expr {$y(ra) - 0.25}]
    cut via1 $x [expr {$y(ra) - 0.3}]
    cut via2 $x $y(VLOB)

    # input pair: emitters down to the rsil heads, bases to the RF tracks
    foreach col [list $xl $xr] side {-1 1} rf {RFP RFN} {
        set xq [expr {$x0 + $col}]
        set xs [expr {$xq + $side * 0.675}]
        rect metal2 [expr {$xs - 0.25}] [expr {$y(band) + $rsil_l}] [expr {$xs + 0.25}] $y(q1)
        cut via1 $xs [expr {$y(band) + $rsil_l + 0.2}]
        set xrf [expr {$xq - $side * 0.7}]
        rect metal1 [expr {$xrf - 0.2}] [expr {$y(RFP) - 0.3}] [expr {$xrf + 0.2}] [expr {$y(q1) - 1.02}]
        stack {via1 via2} $xrf $y($rf)
        # collector up through the emitter-net tracks to both switch emitters
        rect metal1 [expr {$xq - 0.4}] [expr {$y(q1) + 1.01}] [expr {$xq + 0.4}] [expr {$y(q1) + 2.6}]
        rect metal2 [expr {$xq - $h}] [expr {$y(q1) + 2.2}] [expr {$xq + $h}] $y(qb)
        cut via1 $xq [expr {$y(q1) + 2.2}]
        set net [expr {$side < 0 ? "CP" : "CN"}]
        cut via2 $xq $y($net$s)
        tap $net$s $xq
    }

    # switch bases: a bar along each quad row, one lead each from the bias resistor head to its cmim
    foreach row {qa qb} xv [list $xa $xb] net {BP BN} {
        set yb [expr {$y($row) - 1.14}]
        rect metal1 [expr {$x0 + $xl - 0.975}] [expr {$yb - 0.12}] [expr {$x0 + $xr + 0.975}] [expr {$yb + 0.12}]
        set ytop [expr {$y(cmim) + 0.9}]
        rect metal2 [expr {$xv - 0.25}] [expr {$y(ra) + $bias_l + 0.13}] [expr {$xv + 0.25}] $ytop
        cut via1 $xv [expr {$y(ra) + $bias_l + 0.28}]
        cut via1 $xv $yb
        cut via2 $xv $y($net$s)
        stack {via2 via3 via4} $xv $ytop
        set x5 [expr {$xv < $x ? $xv - 0.4 : $xv + 0.4}]
        rect metal5 [expr {min($x5, $xv) - 0.4}] [expr {$ytop - 0.4}] [expr {max($x5, $xv) + 0.4}] [expr {$ytop + 0.4}]
        tap $net$s $xv
    }

    # switch collectors to the IF tracks, each over both tracks
    foreach col [list $xl $xl $xr $xr] row {qa qb qa qb} side {1 -1 -1 1} net {IFP IFN IFN IFP} {
        set xq [expr {$x0 + $col + $side * 0.65}]
        set yc [expr {$y($row) + 1.8}]
        rect metal1 [expr {$x0 + $col + ($side < 0 ? -0.925 : 0.4)}] [expr {$y($row) + 1.01}] \
            [expr {$x0 + $col + ($side < 0 ? -0.4 : 0.925)}] [expr {$yc + 0.25}]
        stack {via1 via2 via3} $xq $yc
        rect metal4 [expr {$xq - 0.25}] $yc [expr {$xq + 0.25}] [expr {$y(IFN) + 0.25}]
        cut via3 $xq $y($net)
    }

    # LO: a TopMetal1 lead from each cmim top plate up across the six LO tracks
    foreach xm [list [expr {$x0 + 1.0}] [expr {$x0 + $pitch - 1.0 - $cmim_w}]] half {P N} {
        set xs [expr {$xm + $cmim_w / 2.0}]
        rect metal6 [expr {$xs - 1.5}] [expr {$y(cmim) + $cmim_l - 1.0}] [expr {$xs + 1.5}] [expr {$y(LOCN) + 1.2}]
        cut via6 $xs $y(LO$s$half)
    }
}

# a dummy slice: every device shorted to VSS
proc dummy {x0} {
    global xl xr xc y rsil_l bias_l tail_l
    foreach x {2.0 8.0 16.0} { place ptap1 [expr {$x0 + $x}] 0.61 }
    set x [expr {$x0 + $xc}]
    rect metal2 [expr {$x - 0.25}] 0.5 [expr {$x + 0.25}] [expr {$y(qb) + 0.5}]
    stack {via1 via2} $x 1.0
    foreach {xq yq} [list $xc $y(q3) $xl $y(q1) $xr $y(q1) $xl $y(qa) $xr $y(qa) $xl $y(qb) $xr $y(qb)] {
        set xq [expr {$x0 + $xq}]
        rect metal1 [expr {$xq - 0.975}] [expr {$yq - 1.26}] [expr {$xq + 0.975}] [expr {$yq + 1.25}]
        rect metal1 [expr {min($xq, $x)}] [expr {$yq - 0.2}] [expr {max($xq, $x) + 0.01}] [expr {$yq + 0.2}]
        if {$xq != $x} { cut via1 $x $yq }
    }
    set ry [expr {$y(q3) - 2.8}]
    set xe [expr {$x0 + 14.1}]
    rect metal1 [expr {$xe - 0.5}] [expr {$ry - 0.43}] [expr {$xe + 0.5}] [expr {$ry + $tail_l + 0.43}]
    rect metal1 [expr {$xe - 0.4}] 1.5 [expr {$xe + 0.4}] [expr {$ry - 0.13}]
    foreach xs [list [expr {$xl - 0.675}] [expr {$xr + 0.675}]] {
        set xs [expr {$x0 + $xs}]
        rect metal1 [expr {$xs - 0.23}] [expr {$y(band) - 0.33}] [expr {$xs + 0.23}] [expr {$y(band) + $rsil_l + 0.33}]
        rect metal1 [expr {min($xs, $x)}] [expr {$y(band) + 1.0}] [expr {max($xs, $x)}] [expr {$y(band) + 1.4}]
    }
    cut via1 $x [expr {$y(band) + 1.2}]
    set xa [expr {$x0 + $xc - 1.0}]
    set xb [expr {$x0 + $xc + 1.0}]
    rect metal1 [expr {$xa - 0.23}] [expr {$y(ra) - 0.43}] [expr {$xb + 0.23}] [expr {$y(ra) - 0.13}]
    rect metal1 [expr {$xa - 0.23}] [expr {$y(ra) + $bias_l + 0.13}] [expr {$xb + 0.23}] [expr {$y(ra) + $bias_l + 0.43}]
    rect metal1 [expr {$xa - 0.23}] [expr {$y(ra) - 0.43}] [expr {$xa + 0.23}] [expr {$y(ra) + $bias_l + 0.43}]
    rect metal1 [expr {$xb - 0.23}] [expr {$y(ra) - 0.43}] [expr {$xb + 0.23}] [expr {$y(ra) + $bias_l + 0.43}]
    cut via1 $x [expr {$y(ra) - 0.28}]
}

# slices
set width [expr {$slots * $pitch}]
for {set n 0} {$n < $slots} {incr n} {
    set x0 [expr {$n * $pitch}]
    set s [lindex $order $n]
    devices $x0
    if {$s eq "D"} {
        dummy $x0
    } else {
        cmims $x0
        wire $x0 $s
    }
}

# VSS in Metal5 between neighbouring slices' cmims, whose bottom plates are switch bases of other phases
set ground [expr {$y(cmim) - 1.8}]
for {set n 0} {$n <= $slots} {incr n} {
    set x [expr {$n * $pitch}]
    rect metal5 [expr {$x - 0.15}] $ground [expr {$x + 0.15}] [expr {$y(cmim) + $cmim_l + 0.6}]
    stack {via3 via4} $x $ground
}

# and in TopMetal1 between neighbouring slices' LO leads
set lo_shields {}
foreach {layer yc} $shields { if {$layer eq "metal7"} { lappend lo_shields $yc } }
for {set n 0} {$n <= $slots} {incr n} {
    set x [expr {$n * $pitch}]
    set x1 [expr {$n == 0 ? -3.7 : $x - 1.0}]
    set x2 [expr {$n == $slots ? $x + 3.7 : $x + 1.0}]
    rect metal6 $x1 [expr {$y(cmim) + $cmim_l + 1.35}] $x2 [expr {[lindex $lo_shields end] + 1.2}]
    foreach yc $lo_shields { cut via6 $x $yc }
}

# shared rails and tracks across the row, shields tied to VSS buses at both ends
set hw [expr {$track / 2.0}]
proc track {layer yc half x1 x2} { rect $layer $x1 [expr {$yc - $half}] $x2 [expr {$yc + $half}] }
foreach layer {metal1 metal3} { rect $layer -3.0 [lindex $y(vss) 0] [expr {$width + 3.0}] [lindex $y(vss) 1] }
for {set n 0} {$n < $slots} {incr n} {
    foreach dx {5.0 12.0} { stack {via1 via2} [expr {$n * $pitch + $dx}] 1.0 }
}
foreach x [list -2.5 [expr {$width + 2.5}]] {
    rect metal2 [expr {$x - 0.5}] [lindex $y(vss) 0] [expr {$x + 0.5}] [lindex $shields end]
    stack {via1 via2} $x 1.0
}
foreach {layer yc} $shields {
    set half [expr {$layer eq "metal7" ? 1.2 : $hw}]
    track $layer $yc $half -3.0 [expr {$width + 3.0}]
    foreach x [list -2.5 [expr {$width + 2.5}]] {
        stack [expr {$layer eq "metal7" ? {via2 via3 via4 via5 via6} : {via2}}] $x $yc
    }
}
foreach net {VBT VLOB RFP RFN IFP IFN} { track metal3 $y($net) $hw 0 $width }
foreach net {LOAP LOAN LOBP LOBN LOCP LOCN} { track metal7 $y($net) 1.2 0 $width }

# per-subcell tracks: N per-unit lengths each, so every subcell's wire load scales with its unit count
set units {A 5 B 7 C 5}
set per_unit 0
foreach net [array names taps] {
    set xs [lsort -real $taps($net)]
    set need [expr {([lindex $xs end] - [lindex $xs 0] + 2.0) / [dict get $units [string index $net end]]}]
    set per_unit [expr {max($per_unit, $need)}]
}
foreach net [array names taps] {
    set xs [lsort -real $taps($net)]
    set middle [expr {([lindex $xs end] + [lindex $xs 0]) / 2.0}]
    set half [expr {$per_unit * [dict get $units [string index $net end]] / 2.0}]
    set ends($net) [list [expr {$middle - $half}] [expr {$middle + $half}]]
    track metal3 $y($net) $hw {*}$ends($net)
}

# balance cmims of B's emitter nets, over the dummies at the far ends of the CPB and CNB tracks
# CNB's is the mirror image of CPB's, and the row is mirror symmetric with P and N swapped, so both nets
# carry the same extra wire. Only VSS lies under the plates there.
foreach net {CPB CNB} side {-1 1} {
    set xs [expr {$side < 0 ? [lindex $ends($net) 0] + 0.25 : [lindex $ends($net) 1] - 0.25}]
    set yc $y($net)
    stack {via3 via4 via5} $xs $yc
    set near [expr {$xs + $side * 1.95}]
    set far [expr {$near + $side * $balance_w}]
    place balance_cmim [expr {min($near, $far)}] [expr {$yc - $balance_l / 2.0}]
    set half [expr {max(0.85, $balance_l / 2.0 + 0.1)}]
    rect metal6 [expr {min($xs, $far + $side * 0.05)}] [expr {$yc - $half}] [expr {max($xs, $far + $side * 0.05)}] [expr {$yc + $half}]

    # bottom plate out to VSS vias on the neighbouring shields
    set edge [expr {$far + $side * 0.6}]
    set xv [expr {$edge + $side * 0.25}]
    rect metal5 [expr {min($edge, $xv + $side * 0.25)}] [expr {$yc - 1.25}] [expr {max($edge, $xv + $side * 0.25)}] [expr {$yc + 1.25}]
    foreach dy {-1 1} { stack {via3 via4} $xv [expr {$yc + $dy}] }
}

# ports, labelled on their metal at the row's ends
pin VSS metal3 0 [lindex $y(vss) 0] 1.0 [lindex $y(vss) 1]
foreach net {VBT VLOB RFP RFN IFP IFN} {
    pin $net metal3 0 [expr {$y($net) - $hw}] 1.0 [expr {$y($net) + $hw}]
}
foreach net {TA TB TC} {
    set x1 [lindex $ends($net) 0]
    pin $net metal3 $x1 [expr {$y($net) - $hw}] [expr {$x1 + 1.0}] [expr {$y($net) + $hw}]
}
foreach net {LOAP LOAN LOBP LOBN LOCP LOCN} {
    set x1 [expr {[string index $net 2] eq "C" ? $width - 2.0 : 0}]
    pin $net metal7 $x1 [expr {$y($net) - 1.2}] [expr {$x1 + 2.0}] [expr {$y($net) + 1.2}]
}

select top cell
puts "mixer_core: [format %.1f $width] um by [format %.1f $top] um, per-unit track [format %.2f $per_unit] um"
gds write mixer_core.gds
puts "LAYOUT WRITTEN"
quit -noprompt
