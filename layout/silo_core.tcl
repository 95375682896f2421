drc off

# VERTICAL SPINES
# Every net of a leaf runs on one metal3 spine at the left edge. The same column serves a net in
# both leaves, so INP, INN and VSS meet straight across the gap in silo_core.
set spine_nets {VSS INP INN VDD IBIAS PRECHARGE VMID OUT TAIL VBP VCP VCN ML MR XL FP FN
    VTOP VBOT REF SW PH1 PH1B PH2 PH2B}
set i 0
foreach net $spine_nets {
    set spinex($net) [expr {1.0 + 1.4 * $i}]
    incr i
}
set x_start [expr {1.0 + 1.4 * $i + 4.0}]
set track 0.7
set gap 1.5

# DRAWING PRIMITIVES
proc ongrid {v} {return [expr {round($v * 200.0) / 200.0}]}
proc um {v} {return [ongrid $v]um}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 w} {
    rect $layer [expr {min($x1, $x2) - $w / 2.0}] [expr {$y - $w / 2.0}] \
        [expr {max($x1, $x2) + $w / 2.0}] [expr {$y + $w / 2.0}]
}

proc vwire {layer x y1 y2 w} {
    rect $layer [expr {$x - $w / 2.0}] [expr {min($y1, $y2) - $w / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {max($y1, $y2) + $w / 2.0}]
}

proc contact {kind x y} {
    set h [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $kind]
    box values [um [expr {$x - $h}]] [um [expr {$y - $h}]] [um [expr {$x + $h}]] [um [expr {$y + $h}]]
    sky130::${kind}_draw
}

# Places a kit generator's device with its bounding box at (x, y) and returns that box.
proc place {name device x y params} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$params
    select cell $name
    lassign [lmap v [box values] {magic::i2u $v}] x1 y1
    # an array's generator places one unit, not the whole array, at the box
    move e [um [expr {$x - $x1}]]
    move n [um [expr {$y - $y1}]]
    set b [lmap v [box values] {magic::i2u $v}]
    select clear
    return $b
}

# MOSFETS
# One finger, gate contact on top only, so that source and drain leave downwards on metal1 and
# the gate upwards without passing a contact of another terminal.
proc mos {name device w l d g s} {
    global cursor ybase pins row
    set b [place $name $device $cursor $ybase [list w $w l $l nf 1 m 1 guard 0 topc 1 botc 0]]
    lassign $b x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    # gate centre above the box: poly end (and well, for PMOS) below the diffusion
    set cy [expr {$y1 + $w / 2.0 + ([string match pfet* $device] ? 0.31 : 0.13)}]
    set dx [expr {$l / 2.0 + 0.145}]
    lappend pins($row,sd) [list $d [expr {$cx - $dx}] $cy m1] [list $s [expr {$cx + $dx}] $cy m1]
    lappend pins($row,g) [list $g $cx [expr {$cy + $w / 2.0 + 0.275}] m1]
    set cursor [expr {$x2 + $::gap}]
    return $b
}

# GUARD RINGS
# The kit's ring, drawn with a margin round a set of boxes; its bottom side is tied to NET
# through the channel below the row.
proc ring {boxes net {margin 1.2}} {
    global pins row
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach b $boxes {
        lassign $b bx1 by1 bx2 by2
        set x1 [expr {min($x1, $bx1)}]; set y1 [expr {min($y1, $by1)}]
        set x2 [expr {max($x2, $bx2)}]; set y2 [expr {max($y2, $by2)}]
    }
    set x1 [ongrid [expr {$x1 - $margin}]]; set y1 [ongrid [expr {$y1 - $margin}]]
    set x2 [ongrid [expr {$x2 + $margin}]]; set y2 [ongrid [expr {$y2 + $margin}]]
    if {$net eq "VDD"} {
        set kind {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    } else {
        set kind {plus_diff_type psd plus_contact_type psc sub_type psub}
    }
    box values [um [expr {($x1 + $x2) / 2.0}]] [um [expr {($y1 + $y2) / 2.0}]] \
        [um [expr {($x1 + $x2) / 2.0}]] [um [expr {($y1 + $y2) / 2.0}]]
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] \
        [dict merge $sky130::ruleset $kind {full_metal 1}]
    # the ring leaves this property on the cell that draws it
    property FIXED_BBOX {}
    lappend pins($row,sd) [list $net [expr {$x1 + 0.6}] $y1 li]
    return [list $x1 $y1 $x2 $y2]
}

# MIM ARRAYS
# nx by nx units. The generator joins each column's plates. A metal4 bar below the array joins
# the bottom plates' straps and drops to VSS through a channel; a metal4 bar above the arrays
# joins the top plates and runs to the net's spine. Bars above stack upwards from the array
# nearest the spines, above the tallest array. The top contact covers a tenth of each plate,
# because Magic counts metal4 over the plate as metal4 over metal3 (36 fF on 20 x 20 um at full
# cover, 6 fF at a tenth), which would add 4.5 % to every capacitor.
proc mim {name w nx x top chan} {
    global pins
    set b [place $name cap_mim_m3_1 $x 0 [list w $w l $w nx $nx ny $nx ccov 10]]
    # tops in line, so that the stubs up to the bars stay short
    select cell $name
    move n [um [expr {$top - [lindex $b 3]}]]
    set b [lmap v [box values] {magic::i2u $v}]
    select clear
    lassign $b x1 y1 x2 y2
    set bar [expr {$y1 - 1.0}]
    for {set i 0} {$i < $nx} {incr i} {
        set strap [expr {$x1 + $i * ($w + 3.06) + $w + 1.865 - 0.26}]
        vwire m4 $strap [expr {$y1 + 0.3}] $bar 0.52
    }
    # metal3 keeps 1.34 um from a plate that it does not surround
    set tie [expr {$x1 - 1.8}]
    hwire m4 $bar $tie [expr {$x2 - 0.26}] 0.6
    contact via3 $tie $bar
    lappend pins($chan) [list VSS $tie $bar m3]
    return $b
}

proc mim_bars {caps} {
    global spinex
    set top -1e9
    foreach {b w nx net} $caps {set top [expr {max($top, [lindex $b 3])}]}
    set bar [expr {$top + 1.0}]
    foreach {b w nx net} $caps {
        lassign $b x1 y1 x2 y2
        for {set i 0} {$i < $nx} {incr i} {
            set cx [expr {$x1 + 0.2 + $w / 2.0 + $i * ($w + 3.06)}]
            vwire m4 $cx [expr {$y2 - 0.3}] $bar 0.52
        }
        hwire m4 $bar $spinex($net) [expr {$x2 - 2.0}] 0.6
        contact via3 $spinex($net) $bar
        lappend ::used($net) $bar
        # well apart, since neighbouring bars run side by side to the spines
        set bar [expr {$bar + 4.0}]
    }
    return $bar
}

# SNAKE RESISTORS
# An even number of fingers puts both ends at the bottom. The finger length is set so that
# Magic extracts the schematic's total length.
proc snake {name device l nx w a b} {
    global cursor ybase pins row
    set p [list l $l w $w nx $nx snake 1 guard 0]
    set bx [place $name $device $cursor $ybase $p]
    lassign $bx x1 y1 x2 y2
    set up [expr {$device eq "res_generic_po" ? 0.165 : 0.5}]
    lappend pins($row,sd) [list $a [expr {$x1 + $w / 2.0}] [expr {$y1 + $up}] li] \
        [list $b [expr {$x2 - $w / 2.0}] [expr {$y1 + $up}] li]
    set cursor [expr {$x2 + $::gap}]
    return $bx
}

# CHANNELS
# Each pin drops on metal1 (metal3 for a cap plate) to its net's metal2 track, and each track
# that belongs to a spine runs to it. Tracks go down from ytop (dir -1) or up from it (dir 1).
proc channel {key ytop dir} {
    global pins spinex track used
    if {![info exists pins($key)]} {return $ytop}
    set nets [lsort -unique [lmap p $pins($key) {lindex $p 0}]]
    set y $ytop
    foreach net $nets {
        set y [expr {$y + $dir * $track}]
        set xs {}
        foreach p $pins($key) {
            lassign $p n x py kind
            if {$n ne $net} continue
            lappend xs $x
            switch $kind {
                li {contact mcon $x $py; vwire m1 $x $py $y 0.26; contact via1 $x $y}
                m1 {vwire m1 $x $py $y 0.26; contact via1 $x $y}
                m3 {vwire m3 $x $py $y 0.4; contact via2 $x $y}
            }
        }
        if {[info exists spinex($net)]} {
            lappend xs $spinex($net)
            contact via2 $spinex($net) $y
            lappend used($net) $y
        }
        hwire m2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.3
    }
    return [expr {$y + $dir * $track}]
}

# Each spine spans its own tracks and no further.
proc spines {} {
    global used spinex
    foreach net [array names used] {
        set lo [tcl::mathfunc::min {*}$used($net)]
        set hi [tcl::mathfunc::max {*}$used($net)]
        # a net with one track still needs metal3's minimum area
        vwire m3 $spinex($net) $lo [expr {max($hi, $lo + 0.6)}] 0.4
    }
}

# A port's label sits at the spine's end nearest the cell edge at y.
proc port_end {net y} {
    set ys $::used($net)
    set lo [tcl::mathfunc::min {*}$ys]
    set hi [tcl::mathfunc::max {*}$ys]
    return [expr {abs($y - $lo) < abs($y - $hi) ? $lo : $hi}]
}

proc pin {net x y} {
    box values [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    paint m3
    label $net c m3
    port make
}

proc start_cell {name} {
    global pins used cursor
    load $name -force
    array unset pins
    array unset used
    set cursor $::x_start
}

# ROW BOUNDS
proc span {boxes} {
    set y2 -1e9
    foreach b $boxes {set y2 [expr {max($y2, [lindex $b 3])}]}
    return $y2
}

# ==== SILO_OTA ====
start_cell silo_ota

# NMOS BIAS AND MIRROR ROW
set row a
set ybase 14.0
set boxes {}
for {set k 1} {$k <= 4} {incr k} {lappend boxes [mos XMB$k nfet_01v8 1 20 IBIAS IBIAS VSS]}
for {set k 1} {$k <= 6} {incr k} {lappend boxes [mos XMT$k nfet_01v8 1 20 TAIL IBIAS VSS]}
for {set k 1} {$k <= 2} {incr k} {lappend boxes [mos XMBP$k nfet_01v8 1 20 VBP IBIAS VSS]}
lappend boxes [mos XMBC nfet_01v8 1 20 VCP IBIAS VSS]
lappend boxes [mos XMDN nfet_01v8 1 20 VCN VCN VSS]
lappend boxes [mos XMML nfet_01v8 4 20 ML XL VSS]
lappend boxes [mos XMMR nfet_01v8 4 20 MR XL VSS]
set ring_a [ring $boxes VSS]
set x_right [lindex $ring_a 2]

# NMOS INPUT PAIR AND CASCODES
# Pair in common centroid, dummies at both ends: D A A B A A B A A D (A = XMP, B = XMN).
set row b
set ybase [expr {[lindex $ring_a 3] + 26.0}]
set cursor $x_start
set boxes {}
set a 0; set b 0
foreach unit {D A A B A A B A A D} {
    switch $unit {
        D {lappend boxes [mos XDP[incr dummy] nfet_01v8_lvt 5 10 VSS VSS VSS]}
        A {lappend boxes [mos XMP[incr a] nfet_01v8_lvt 5 10 FP INP TAIL]}
        B {lappend boxes [mos XMN[incr b] nfet_01v8_lvt 5 10 FN INN TAIL]}
    }
}
set ring_b [ring $boxes VSS]
set cursor [expr {[lindex $ring_b 2] + 4.0}]
set boxes {}
lappend boxes [mos XMCN1 nfet_01v8 4 1 XL VCN ML]
lappend boxes [mos XMCN2 nfet_01v8 4 1 OUT VCN MR]
lappend boxes [mos XMPRE nfet_01v8 0.42 1 OUT PRECHARGE VMID]
set ring_c [ring $boxes VSS]
set x_right [expr {max($x_right, [lindex $ring_c 2])}]

# PMOS ROW
# Folding sources in common centroid, D A B B A D (A = XMSP, B = XMSN), then the bias diodes,
# the start-up pull-down and the cascodes, all in one well tied to VDD.
set row c
set ybase [expr {max([lindex $ring_b 3], [lindex $ring_c 3]) + 26.0}]
set cursor $x_start
set boxes {}
set a 0; set b 0; set dummy 0
foreach unit {D A B B A D} {
    switch $unit {
        D {lappend boxes [mos XDS[incr dummy] pfet_01v8 20 20 VDD VDD VDD]}
        A {lappend boxes [mos XMSP[incr a] pfet_01v8 20 20 FP VBP VDD]}
        B {lappend boxes [mos XMSN[incr b] pfet_01v8 20 20 FN VBP VDD]}
    }
}
set cursor [expr {$cursor + 2.0}]
lappend boxes [mos XMDP pfet_01v8 16 20 VBP VBP VDD]
set cursor [expr {$cursor + 2.0}]
lappend boxes [mos XMDC pfet_01v8_lvt 0.42 20 VCP VCP VDD]
lappend boxes [mos XMSC pfet_01v8_lvt 0.42 20 VCN VCP VDD]
lappend boxes [mos XMSU pfet_01v8_lvt 0.42 1 VSS FP VBP]
lappend boxes [mos XMCP1 pfet_01v8_lvt 4 1 XL VCP FP]
lappend boxes [mos XMCP2 pfet_01v8_lvt 4 1 OUT VCP FN]
set ring_d [ring $boxes VDD 1.5]
set x_right [expr {max($x_right, [lindex $ring_d 2])}]

# C_FILT, 36 pF
set b [mim XCFILT 26.79 5 [expr {$x_right + 6.0}] [expr {14.0 + 5 * 29.85 + 2.0}] a,sd]
set cap_top [mim_bars [list $b 26.79 5 OUT]]

# CHANNELS AND SPINES
set y_bottom [channel a,sd [expr {[lindex $ring_a 1] - 0.5}] -1]
channel a,g [expr {[lindex $ring_a 3] + 0.5}] 1
channel b,sd [expr {min([lindex $ring_b 1], [lindex $ring_c 1]) - 0.5}] -1
channel b,g [expr {max([lindex $ring_b 3], [lindex $ring_c 3]) + 0.5}] 1
channel c,sd [expr {[lindex $ring_d 1] - 0.5}] -1
set y_top [channel c,g [expr {[lindex $ring_d 3] + 0.5}] 1]
set y_top [expr {max($y_top, $cap_top + 1.0)}]
# INP, INN and VSS leave at the top, to the bridge
foreach net {INP INN VSS} {lappend used($net) $y_top}
spines
foreach net {VDD VSS INP INN OUT IBIAS PRECHARGE VMID} {
    set ota_port($net) [port_end $net $y_bottom]
    pin $net $spinex($net) $ota_port($net)
}
save silo_ota
set ota_top $y_top
set ota_bottom $y_bottom

# ==== SILO_BRIDGE ====
start_cell silo_bridge

# MIM CAPACITORS: C_SW 2 pF nearest its spine, 2 pF on each OTA input, C_IN 10 pF
set row caps
set x $x_start
set y_caps [expr {3 * (23.47 + 3.06) + 4.0}]
set caps {}
foreach {name w n net} {XCSW 15.735 2 SW XCFP 15.81 2 INP XCFN 15.81 2 INN XCIN 23.47 3 REF} {
    set b [mim $name $w $n $x $y_caps s,sd]
    lappend caps $b $w $n $net
    set x [expr {[lindex $b 2] + 6.0}]
}
set y_caps_top [mim_bars $caps]

# SWITCHES
set row s
set ybase [expr {$y_caps_top + 14.0}]
set cursor $x_start
set boxes {}
lappend boxes [mos XMS1 nfet_01v8_lvt 0.84 0.5 VBOT PH1 SW]
lappend boxes [mos XMD1 nfet_01v8_lvt 0.42 0.5 SW PH1B SW]
lappend boxes [mos XMS2 nfet_01v8_lvt 0.84 0.5 REF PH2 SW]
lappend boxes [mos XMD2 nfet_01v8_lvt 0.42 0.5 REF PH2B REF]
set ring_s [ring $boxes VSS]

# RESISTOR ARRAY
# The divider (U = D1 to D4 above TAP, L = D5 to D8 below) and R_REF's segments (R) share one
# mirror-symmetric row, so that all three have their centroid at its middle. The filters and
# the res_generic_po segment sit at the left end, near the spines.
set row r
set ybase [expr {[lindex $ring_s 3] + 30.0}]
set cursor $x_start
set boxes {}
lappend boxes [snake XRFP1 res_xhigh_po_0p35 96.689 28 0.35 REF INP]
lappend boxes [snake XRFN1 res_xhigh_po_0p35 96.689 28 0.35 TAP INN]
set cursor [expr {$cursor + 3.0}]
lappend boxes [snake XRG1 res_generic_po 101.2975 16 0.33 h18 REF]
set cursor [expr {$cursor + 3.0}]
set divider {VTOP d1 d2 d3 TAP d5 d6 d7 VBOT}
set u 0; set l 4; set h 0
foreach unit {R R U R R L R R L R R U R R U R R L R R L R R U R R} {
    switch $unit {
        U {set k [incr u]}
        L {set k [incr l]}
        R {
            set k [incr h]
            set from [expr {$k == 1 ? "VTOP" : "h[expr {$k - 1}]"}]
            lappend boxes [snake XRH$k res_high_po_0p35 100.299 10 0.35 $from h$k]
            continue
        }
    }
    lappend boxes [snake XRD$k res_high_po_0p35 100.31 50 0.35 \
        [lindex $divider [expr {$k - 1}]] [lindex $divider $k]]
}

set y_bottom [channel s,sd [expr {[lindex $ring_s 1] - 0.5}] -1]
set y_bottom 0.0
channel s,g [expr {[lindex $ring_s 3] + 0.5}] 1
channel r,sd [expr {$ybase - 0.5}] -1
set y_top [expr {[span $boxes] + 1.0}]
# INP, INN and VSS leave at the bottom, to the OTA
foreach net {INP INN VSS} {lappend used($net) $y_bottom}
spines
foreach net {VTOP VBOT INP INN PH1 PH1B PH2 PH2B VSS} {
    set bridge_port($net) [port_end $net $y_top]
    pin $net $spinex($net) $bridge_port($net)
}
save silo_bridge
set bridge_top $y_top

# ==== SILO_CORE ====
load silo_core -force
set y_gap 6.0
set y_bridge [expr {$ota_top + $y_gap}]
box values 0 0 0 0
getcell silo_ota child 0 0 parent 0 0
getcell silo_bridge child 0 0 parent 0 [um $y_bridge]
foreach net {INP INN VSS} {
    vwire m3 $spinex($net) [expr {$ota_top - 1.0}] [expr {$y_bridge + 1.0}] 0.4
}
foreach net {VDD VSS VTOP VBOT PH1 PH1B PH2 PH2B IBIAS PRECHARGE VMID VCTRL} {
    if {$net eq "VCTRL"} {
        pin VCTRL $spinex(OUT) $ota_port(OUT)
    } elseif {$net in {VTOP VBOT PH1 PH1B PH2 PH2B}} {
        pin $net $spinex($net) [expr {$y_bridge + $bridge_port($net)}]
    } else {
        pin $net $spinex($net) $ota_port($net)
    }
}
save silo_core

# GDS is written by a fresh Magic for each cell: a second gds write in one session drops the
# RPM and URPM implants of resistor cells that an earlier write already emitted.
writeall force
quit -noprompt
