# CAPACITOR ARRAY SIZES
set c1_units 4                 ;# C1 on N1
set c2_units 15                ;# C2 on N2
set cap_side 22.3              ;# cap_cmim unit, 0.75 pF
set cap_pitch 25.0             ;# leaves 1.64 um between TopMetal1 plates
set track_width 2.0            ;# TopMetal2 feed over every inner column
set track_offset 5.0           ;# feed distance from the column centre
set strap_width 4.0            ;# TopMetal1 strap between dummies

source [file join [file dirname [file normalize [info script]]] draw.tcl]
set top [expr {[info exists top_cell] ? $top_cell : "kb_core"}]
load $top
snap internal
units microns

# ARRAY GRID
# The smallest odd by odd grid, at most three times as wide as high, that
# holds both capacitors with point symmetry. Its centre takes the odd count.
proc pick_grid {n1 n2} {
    for {set cells 1} {$cells < 200} {incr cells 2} {
        for {set rows 1} {$rows * $rows <= $cells} {incr rows 2} {
            if {$cells % $rows} continue
            set cols [expr {$cells / $rows}]
            if {$cols > 3 * $rows} continue
            set filler [expr {$cells - $n1 - $n2}]
            if {$filler < 0} continue
            if {($n1 % 2) + ($n2 % 2) + ($filler % 2) != 1} continue
            return [list $cols $rows $filler]
        }
    }
    error "no common-centroid grid for $n1 and $n2 units"
}
lassign [pick_grid $c1_units $c2_units] cols rows filler

# UNIT ASSIGNMENT
# Mirror pairs about the centre, nearest first, go to C1, then C2, then the
# fillers, so every capacitor has its centroid at the array centre.
set pairs {}
for {set j 0} {$j < $rows} {incr j} {
    for {set i 0} {$i < $cols} {incr i} {
        set mi [expr {$cols - 1 - $i}]
        set mj [expr {$rows - 1 - $j}]
        if {$j * $cols + $i >= $mj * $cols + $mi} continue
        set dx [expr {$i - ($cols - 1) / 2.0}]
        set dy [expr {$j - ($rows - 1) / 2.0}]
        lappend pairs [list [expr {$dx * $dx + $dy * $dy}] $i $j $mi $mj]
    }
}
set pairs [lsort -real -index 0 [lsort -integer -index 1 $pairs]]
set want(N1) $c1_units
set want(N2) $c2_units
set want(VSS) $filler
foreach net {N1 N2 VSS} {
    if {$want($net) % 2} {
        set role([expr {$cols / 2}],[expr {$rows / 2}]) $net
        incr want($net) -1
    }
}
foreach pair $pairs {
    lassign $pair distance i j mi mj
    foreach net {N1 N2 VSS} {
        if {$want($net) > 0} {
            set role($i,$j) $net
            set role($mi,$mj) $net
            incr want($net) -2
            break
        }
    }
}

# Dummy ring one unit wide
set all_cols [expr {$cols + 2}]
set all_rows [expr {$rows + 2}]
for {set j 0} {$j < $all_rows} {incr j} {
    for {set i 0} {$i < $all_cols} {incr i} {
        if {$i == 0 || $j == 0 || $i == $all_cols - 1 || $j == $all_rows - 1} {
            set unit($i,$j) VSS
        } else {
            set unit($i,$j) $role([expr {$i - 1}],[expr {$j - 1}])
        }
    }
}

# CAPACITOR UNITS
set count(N1) 0
set count(N2) 0
set count(VSS) 0
for {set j 0} {$j < $all_rows} {incr j} {
    for {set i 0} {$i < $all_cols} {incr i} {
        set net $unit($i,$j)
        set name [format "c_%s_%d" [string tolower $net] $count($net)]
        incr count($net)
        lassign [device cap_cmim $name [expr {$i * $cap_pitch}] [expr {$j * $cap_pitch}] w $cap_side l $cap_side] x1 y1 x2 y2
        set centre($i,$j) [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        set plate_edge [expr {($x2 - $x1) / 2.0}]
    }
}
puts "kb_core: capacitor array $cols x $rows in a dummy ring, C1 $count(N1), C2 $count(N2), dummies $count(VSS)"
lassign $centre(0,0) array_x1 array_y1
lassign $centre([expr {$all_cols - 1}],[expr {$all_rows - 1}]) array_x2 array_y2
set array_x1 [expr {$array_x1 - $plate_edge}]
set array_y1 [expr {$array_y1 - $plate_edge}]
set array_x2 [expr {$array_x2 + $plate_edge}]
set array_y2 [expr {$array_y2 + $plate_edge}]

# Bottom plates
# Every bottom plate is VSS, so the Metal5 plates are merged into one sheet.
rect metal5 $array_x1 $array_y1 $array_x2 $array_y2

# Dummy top plates
# Each strap between neighbouring dummies drops to the sheet through TopVia1
# in the middle of the gap.
for {set j 0} {$j < $all_rows} {incr j} {
    for {set i 0} {$i < $all_cols} {incr i} {
        if {$unit($i,$j) ne "VSS"} continue
        lassign $centre($i,$j) x y
        if {$i + 1 < $all_cols && $unit([expr {$i + 1}],$j) eq "VSS"} {
            wire metal6 $strap_width $x $y [expr {$x + $cap_pitch}] $y
            via via5 [expr {$x + $cap_pitch / 2.0}] $y
        }
        if {$j + 1 < $all_rows && $unit($i,[expr {$j + 1}]) eq "VSS"} {
            wire metal6 $strap_width $x $y $x [expr {$y + $cap_pitch}]
            via via5 $x [expr {$y + $cap_pitch / 2.0}]
        }
    }
}

# Top plate feeds
# Every inner column carries one TopMetal2 feed for N1 and one for N2, so
# each unit has the same metal above it. N1 leaves below the array, N2 above.
set bus_y(N1) [expr {$array_y1 - 2.0 * $track_width}]
set bus_y(N2) [expr {$array_y2 + 2.0 * $track_width}]
set feed_end(N1) [lindex $centre(1,[expr {$all_rows - 2}]) 1]
set feed_end(N2) [lindex $centre(1,1) 1]
set side(N1) -1
set side(N2) 1
for {set i 1} {$i < $all_cols - 1} {incr i} {
    set x [lindex $centre($i,0) 0]
    foreach net {N1 N2} {
        set feed_x($net,$i) [expr {$x + $side($net) * $track_offset}]
        wire metal7 $track_width $feed_x($net,$i) $bus_y($net) $feed_x($net,$i) $feed_end($net)
    }
    for {set j 1} {$j < $all_rows - 1} {incr j} {
        set net $unit($i,$j)
        if {$net eq "VSS"} continue
        via via6 $feed_x($net,$i) [lindex $centre($i,$j) 1]
    }
}
set last [expr {$all_cols - 2}]
foreach net {N1 N2} {
    wire metal7 $track_width $feed_x($net,1) $bus_y($net) $feed_x($net,$last) $bus_y($net)
}

# PORTS
set h [expr {$track_width / 2.0}]
foreach net {N1 N2} {
    set x $feed_x($net,1)
    pin $net metal7 [expr {$x - $h}] [expr {$bus_y($net) - $h}] [expr {$x + $h}] [expr {$bus_y($net) + $h}]
}
pin VSS metal5 $array_x1 $array_y1 [expr {$array_x1 + 2.0}] [expr {$array_y1 + 2.0}]

# OUTPUT
select top cell
set gds [expr {[info exists gds_out] ? $gds_out : "build/layout/kb_core_magic.gds"}]
file mkdir [file dirname $gds]
gds write $gds
quit -noprompt
