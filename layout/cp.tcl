set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir $root/build/layout
cd $root/build/layout
file delete -force cp.mag cp.gds

drc off
cellname create cp
load cp

# RULES (um)
set contact 0.16
set activ_space 0.3
set gate_to_contact 0.19                ;# contact centre to gate edge
set stub 0.13                           ;# half width of metal1 stubs
set via_size 0.2                        ;# via area as Magic draws it
set track_width 0.3
set track_pitch 0.52
set track_gap 0.6
set spine_pitch 0.56
set ring_width 0.36                     ;# ThickGateOx grown 0.27 each side must reach 0.86 (TGO.f)
set ring_margin 0.6
set well_space 1.8                      ;# NW.b1, wells on different nets

# DEVICE KINDS
array set kind {
    n   {diff ndiff cont ndc tap psd tapcont psc well {} grow 0}
    p   {diff pdiff cont pdc tap nsd tapcont nsc well nwell grow 0.24}
    hvp {diff hvpdiff cont hvpdc tap hvnsd tapcont hvnsc well nwell grow 0.62}
}

set ports {UP UPB DN DNB GATE OFFEN T0 T1 T2 T3 PLO PMID PHI VLO VMID VHI OUT IB VCC VDD VSS}

# SHAPES
# Shapes are collected first and painted layer by layer at the end, so that contacts
# and vias are never painted over by their own residues.
set order {nwell ndiff pdiff hvpdiff psd nsd hvnsd poly ndc pdc hvpdc psc nsc hvnsc pc m1 m2 m3 via1 via2}
foreach layer $order { set shapes($layer) {} }

proc snap {value} {
    format %.3f [expr {round($value * 200) / 200.0}]
}

proc shape {layer x1 y1 x2 y2} {
    global shapes
    lappend shapes($layer) [list [snap $x1] [snap $y1] [snap $x2] [snap $y2]]
}

proc cut {layer x y} {
    global via_size
    set half [expr {$via_size / 2}]
    shape $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# ROW DESCRIPTION
# A row is a line of groups, each in its own guard ring. An island is one strip of
# diffusion: width, length, then columns and gates in turn, left to right.
set rows {}

proc row {name} {
    global rows current
    lappend rows $name
    set current(row) $name
    set current(groups) {}
}

proc group {type net} {
    global current groups
    set id "$current(row).[llength $current(groups)]"
    lappend current(groups) $id
    set groups($id) [list $type $net {}]
    set groups($current(row)) $current(groups)
    set current(group) $id
}

proc island {w l args} {
    global current groups
    lset groups($current(group)) 2 end+1 [list $w $l $args]
}

proc shared {gate args} {
    set sequence [list [lindex $args 0]]
    foreach column [lrange $args 1 end] { lappend sequence $gate $column }
    return $sequence
}

# DN SIDE CAPACITORS
row ncap
group n VSS
island 10 10 VSS VBN VSS VBN VSS VBN VSS VBN VSS VBNC VSS VBNC VSS VBNC VSS VBNC VSS

# BIAS MIRROR
# IB diode, fixed leg and trim legs interleaved over three rows.
row ib_a
group n VSS
island 0.5 4 VSS VSS VSS
island 0.5 4 {*}[shared IB VSS IB VSS VBP ST3 VBP VSS IB VSS VBP ST3 VBP VSS IB VSS IB VSS]
island 0.5 4 VSS VSS VSS

row ib_b
group n VSS
island 0.5 4 VSS VSS VSS
island 0.5 4 {*}[shared IB ST0 VBP ST1 VBP ST2 VBP ST2 VBP VSS IB VSS VBP ST3 VBP VSS IB VSS]
island 0.5 4 VSS VSS VSS

row ib_c
group n VSS
island 0.5 4 VSS VSS VSS
island 0.5 4 {*}[shared IB IB VSS IB VSS VBP VSS IB VSS VBP ST3 VBP VSS IB VSS IB VSS VBP]
island 0.5 4 VSS VSS VSS

# DN STACK, OFFSET SINK, SWITCHES AND LOGIC
# MNDN in two halves around MNOF, MNREF and MNB4, with dummies at both ends.
row ndn
group n VSS
island 16 0.25 VSS VSS VSS
island 16 0.25 {*}[shared VBNC NCO OUT NCD OUT NCD OUT NCD OUT NCD OUT NCO]
island 16 0.25 NRC VBNC VBN
island 16 0.25 N4 VBNC VBPC
island 16 0.25 VSS VSS VSS
island 8 0.5 VSS VSS VSS
island 8 0.5 {*}[shared VBN NCD SD NCD SD NCD]
island 8 0.5 SO VBN NCO
island 8 0.5 NRC VBN SNR
island 8 0.5 S4 VBN N4
island 8 0.5 NCO VBN SO
island 8 0.5 {*}[shared VBN NCD SD NCD SD NCD]
island 8 0.5 VSS VSS VSS
island 4 0.13 S4 VDD {*}[shared DN VSS SD VSS SD VSS SD VSS SD VSS] GOFF SO GOFF VSS VDD SNR
island 2 0.13 {*}[shared DNB SD SD SD SD SD SD SD SD SD]
island 2 0.13 {*}[shared T3 VSS ST3 VSS ST3 VSS ST3 VSS ST3 VSS] T2 ST2 T2 VSS T2 ST2 T2 VSS T1 ST1 T1 VSS T0 ST0
island 2 0.25 VBNC VBNC VSS
island 0.5 0.13 PLOB PLO VSS PLO NP PMID VSS PMID PMIDB
island 0.5 0.13 NP PHI VSS PHI PHIB
island 1.5 0.13 GOFFB GATE GOFFB_1 OFFEN GOFFB_2 NP VSS
island 1 0.13 GOFF GOFFB VSS
island 2 0.25 VLO PLO NPRE PMID VMID
island 2 0.25 VHI PHI NPRE VDD OUT VDD NPRE VDD OUT VDD NPRE

group p VDD
island 1 0.13 NP PHI NP_2 PMID NP_1 PLO VDD NP GOFFB OFFEN VDD GATE GOFFB
island 2 0.13 GOFF GOFFB VDD
island 1 0.13 PLOB PLO VDD PMID PMIDB
island 1 0.13 PHIB PHI VDD
island 2 0.25 VLO PLOB OUT PMIDB VMID
island 2 0.25 OUT PHIB VHI

# UP SWITCH, UP SOURCES AND CASCODES
# MPUP in two halves around MPREF, MPM2 and MPM3, with dummies at both ends, and the
# start-up MPSU past them. Each cascode sits in a well of its own, tied to its source.
row pcas
group hvp VCC
island 8 0.4 {*}[shared UPB VCC SU VCC SU VCC SU VCC SU VCC] VSS SPR
island 8 0.4 SPR2 VSS VCC VSS SPR3
island 8 0.4 SPR4 VSS VCC
island 4 0.4 {*}[shared UP SU SU SU SU SU SU SU SU SU]
island 2 0.4 VSS UP SU
group p VCC
island 8 0.25 VCC VCC VCC
island 8 0.25 {*}[shared VBP UC SU UC SU UC]
island 8 0.25 RC VBP SPR
island 8 0.25 SPR2 VBP RC2
island 8 0.25 RC3 VBP SPR3
island 8 0.25 {*}[shared VBP UC SU UC SU UC]
island 8 0.25 VCC VCC VCC
island 1 0.5 VBPC VBP VSS

group p UC
island 8 0.25 {*}[shared VBPC OUT UC OUT UC OUT UC OUT UC OUT]
group p RC
island 8 0.25 VBP VBPC RC
group p RC2
island 8 0.25 VBN VBPC RC2
group p RC3
island 8 0.25 VBNC VBPC RC3
group p SPR4
island 2 0.25 VBPC VBPC SPR4

# UP SIDE CAPACITORS
row pup
group p VCC
island 10 10 VCC VBP VCC VBP VCC VBP VCC VBP VCC VBPC VCC VBPC VCC

# TERMINAL COUNT
# A net with one terminal and no port needs no track.
foreach name $rows {
    foreach id $groups($name) {
        foreach item [lindex $groups($id) 2] {
            foreach net [lindex $item 2] { incr uses($net) }
        }
    }
}
foreach net $ports { incr uses($net) 2 }

# PLACEMENT ACROSS
foreach name $rows {
    set x 0
    set tallest($name) 0
    set has_well($name) 0
    set grow($name) 0
    foreach id $groups($name) {
        lassign $groups($id) type net items
        array set info $kind($type)
        if {$info(well) ne ""} { set has_well($name) 1 }
        set grow($name) [expr {max($grow($name), $info(grow))}]
        set left [expr {$x + $info(grow)}]
        set x [expr {$left + $ring_width + $ring_margin}]
        foreach item $items {
            lassign $item w l sequence
            set tallest($name) [expr {max($tallest($name), $w)}]
            set start $x
            set column_x [expr {$x + 0.15}]
            for {set i 0} {$i < [llength $sequence]} {incr i 2} {
                set column [lindex $sequence $i]
                lappend columns($name) [list $column_x $column $w $info(cont)]
                if {$uses($column) > 1} { lappend reach($name,d,$column) $column_x }
                set gate [lindex $sequence [expr {$i + 1}]]
                if {$gate eq ""} { break }
                set gate_x [expr {$column_x + $gate_to_contact + $l / 2}]
                lappend fingers($name) [list $gate_x $gate $l $w]
                lappend reach($name,g,$gate) $gate_x
                set column_x [expr {$gate_x + $l / 2 + $gate_to_contact}]
            }
            set x [expr {$column_x + 0.15}]
            lappend diffusions($name) [list $start $x $w $info(diff)]
            set x [expr {$x + $activ_space}]
        }
        set x [expr {$x - $activ_space + $ring_margin + $ring_width}]
        lappend rings($name) [list $left $x $type $net]
        foreach side {d g} {
            if {[info exists reach($name,$side,$net)]} {
                lappend reach($name,$side,$net) [expr {$left + $ring_width / 2}]
                break
            }
        }
        set x [expr {$x + $info(grow) + ($info(well) ne "" ? $well_space : 0.6)}]
    }
}

# SPINES
# A net with more than one track gets a metal3 spine, on the free slot nearest the
# middle of its terminals. Slots are never shared, so spines cannot meet.
foreach key [lsort [array names reach]] {
    lappend keys_of([lindex [split $key ,] 2]) $key
}
set taken {}
foreach net [lsort [array names keys_of]] {
    if {[llength $keys_of($net)] < 2} { continue }
    set xs {}
    foreach key $keys_of($net) { lappend xs {*}$reach($key) }
    set xs [lsort -real $xs]
    set home [expr {round([lindex $xs [expr {[llength $xs] / 2}]] / $spine_pitch)}]
    for {set step 0} {1} {incr step} {
        set slot [expr {$home + ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
        if {$slot >= 0 && $slot ni $taken} { break }
    }
    lappend taken $slot
    set spine($net) [expr {$slot * $spine_pitch}]
    foreach key $keys_of($net) { lappend reach($key) $spine($net) }
}

# TRACK LINES
# Spans are packed left edge first, so nets whose spans do not overlap share a line.
foreach name $rows {
    foreach side {d g} {
        set spans {}
        foreach key [array names reach $name,$side,*] {
            set xs [lsort -real $reach($key)]
            set x1 [expr {[lindex $xs 0] - 0.15}]
            set span($key) [list $x1 [expr {max([lindex $xs end] + 0.15, $x1 + 1)}]]
            lappend spans [list $x1 $key]
        }
        set ends {}
        foreach entry [lsort -real -index 0 $spans] {
            set key [lindex $entry 1]
            lassign $span($key) x1 x2
            set line 0
            while {$line < [llength $ends] && [lindex $ends $line] > $x1 - $track_gap} { incr line }
            if {$line == [llength $ends]} { lappend ends $x2 } else { lset ends $line $x2 }
            set line_of($key) $line
        }
        set lines($name,$side) [llength $ends]
    }
}

# PLACEMENT UP
set bottom 0
set previous ""
foreach name $rows {
    # Neighbouring ptap rings share a side; wells keep their spacing.
    if {$previous ne ""} {
        if {$has_well($name) && $has_well($previous)} {
            set bottom [expr {$bottom + $grow($previous) + $well_space + $grow($name)}]
        } elseif {$has_well($name) || $has_well($previous)} {
            set bottom [expr {$bottom + $grow($previous) + 0.3 + $grow($name)}]
        } else {
            set bottom [expr {$bottom - $ring_width}]
        }
    }
    set y0 [expr {$bottom + $ring_width + 0.6 + max($lines($name,g) - 1, 0) * $track_pitch + 0.9}]
    set first [expr {$y0 + $tallest($name) + 0.5}]
    set top [expr {$first + max($lines($name,d) - 1, 0) * $track_pitch + 0.6 + $ring_width}]
    foreach key [array names reach $name,*] {
        if {[lindex [split $key ,] 1] eq "d"} {
            set track($key) [expr {$first + $line_of($key) * $track_pitch}]
        } else {
            set track($key) [expr {$y0 - 0.9 - $line_of($key) * $track_pitch}]
        }
        lassign $span($key) x1 x2
        shape m2 $x1 [expr {$track($key) - $track_width / 2}] $x2 [expr {$track($key) + $track_width / 2}]
    }

    # Islands are aligned at the top to keep source and drain stubs short. Magic gives
    # a device whose source and drain are one net (MNDD, MHDU) that net's metal1 area
    # as junction area.
    set high [expr {$y0 + $tallest($name)}]
    foreach diffusion $diffusions($name) {
        lassign $diffusion x1 x2 w layer
        shape $layer $x1 [expr {$high - $w}] $x2 $high
    }
    foreach column $columns($name) {
        lassign $column x net w layer
        set low [expr {$high - $w}]
        shape $layer [expr {$x - 0.08}] [expr {$low + 0.07}] [expr {$x + 0.08}] [expr {$high - 0.07}]
        if {[info exists track($name,d,$net)]} {
            set y $track($name,d,$net)
            shape m1 [expr {$x - $stub}] [expr {$low + 0.02}] [expr {$x + $stub}] [expr {$y + 0.15}]
            cut via1 $x $y
        } else {
            shape m1 [expr {$x - $stub}] [expr {$low + 0.02}] [expr {$x + $stub}] [expr {$high - 0.02}]
        }
    }
    foreach finger $fingers($name) {
        lassign $finger x net l w
        set low [expr {$high - $w}]
        set pad [expr {max($l, 0.3) / 2}]
        set y $track($name,g,$net)
        shape poly [expr {$x - $l / 2}] [expr {$low - 0.23}] [expr {$x + $l / 2}] [expr {$high + 0.18}]
        shape poly [expr {$x - $pad}] [expr {$low - 0.53}] [expr {$x + $pad}] [expr {$low - 0.23}]
        shape pc [expr {$x - 0.08}] [expr {$low - 0.46}] [expr {$x + 0.08}] [expr {$low - 0.30}]
        shape m1 [expr {$x - $stub}] [expr {$y - 0.15}] [expr {$x + $stub}] [expr {$low - 0.25}]
        cut via1 $x $y
    }

    # Guard rings, joined to their net's track
    foreach ring $rings($name) {
        lassign $ring x1 x2 type net
        array set info $kind($type)
        set y1 $bottom
        set y2 $top
        foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $ring_width}] \
                               $x1 [expr {$y2 - $ring_width}] $x2 $y2 \
                               $x1 $y1 [expr {$x1 + $ring_width}] $y2 \
                               [expr {$x2 - $ring_width}] $y1 $x2 $y2] {
            shape $info(tap) $a $b $c $d
            shape $info(tapcont) [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
            shape m1 [expr {$a + 0.05}] [expr {$b + 0.05}] [expr {$c - 0.05}] [expr {$d - 0.05}]
        }
        if {$info(well) ne ""} {
            shape nwell [expr {$x1 - $info(grow)}] [expr {$y1 - $info(grow)}] [expr {$x2 + $info(grow)}] [expr {$y2 + $info(grow)}]
        }
        foreach side {d g} {
            if {[info exists track($name,$side,$net)]} {
                cut via1 [expr {$x1 + $ring_width / 2}] $track($name,$side,$net)
                break
            }
        }
    }

    set previous $name
    set bottom $top
}

# SPINE METAL
foreach net [array names spine] {
    set ys {}
    foreach key $keys_of($net) {
        lappend ys $track($key)
        cut via2 $spine($net) $track($key)
    }
    set ys [lsort -real $ys]
    set lowest($net) [lindex $ys 0]
    shape m3 [expr {$spine($net) - 0.15}] [expr {[lindex $ys 0] - 0.15}] [expr {$spine($net) + 0.15}] [expr {[lindex $ys end] + 0.15}]
}

# PAINT
foreach layer $order {
    foreach rectangle $shapes($layer) {
        box values {*}$rectangle
        paint $layer
    }
}

# PORTS
# Labels sit just past the end of a spine or track, clear of the vias.
foreach net $ports {
    if {[info exists spine($net)]} {
        set x [snap $spine($net)]
        set y [snap [expr {$lowest($net) - 0.12}]]
        box values $x $y $x $y
        label $net c m3
    } else {
        set key [lindex $keys_of($net) 0]
        set x [snap [expr {[lindex $span($key) 0] + 0.02}]]
        set y [snap $track($key)]
        box values $x $y $x $y
        label $net c m2
    }
    port make
}

select top cell
puts "cp: [lindex [box size] 0] x [lindex [box size] 1] um"
gds write cp.gds
quit -noprompt
