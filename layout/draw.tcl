# PAINT
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

proc square {layer x y side} {
    set h [expr {$side / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# VIAS
# Magic's contact area includes the lower metal's enclosure, so each size
# below is the cut plus twice that enclosure (one cut per via). Pads are
# painted first because a contact painted later keeps its type.
array set via_spec {
    via1 {metal1 metal2 0.26 0.38 0.38}
    via2 {metal2 metal3 0.26 0.38 0.38}
    via3 {metal3 metal4 0.26 0.38 0.38}
    via4 {metal4 metal5 0.26 0.38 0.38}
    via5 {metal5 metal6 0.62 0.62 1.64}
    via6 {metal6 metal7 2.0 2.0 2.0}
}

proc via {type x y {lower {}} {upper {}}} {
    global via_spec
    lassign $via_spec($type) lower_layer upper_layer cut lower_pad upper_pad
    if {$lower eq ""} {set lower [list $lower_pad $lower_pad]}
    if {$upper eq ""} {set upper [list $upper_pad $upper_pad]}
    pad $lower_layer $x $y {*}$lower
    pad $upper_layer $x $y {*}$upper
    square $type $x $y $cut
}

proc pad {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Via pads that stay inside a vertical lower wire and a horizontal upper one,
# and the reverse. Square pads would leave notches between close vias.
set upward {{0.26 0.38} {0.38 0.26}}
set sideways {{0.38 0.26} {0.26 0.38}}

# Vias from metal number `from` up to metal number `to` (6 is TopMetal1).
proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x $y
    }
}

# TIES
# Tap strip with a contact row and Metal1 over it. `kind` is p for the
# substrate and n for an n-well.
proc tie {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set contact psc
        set diffusion psd
    } else {
        set contact nsc
        set diffusion nsd
    }
    rect $diffusion [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect metal1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect $contact $x1 $y1 $x2 $y2
}

proc tie_ring {kind x1 y1 x2 y2 width} {
    tie $kind $x1 $y1 $x2 [expr {$y1 + $width}]
    tie $kind $x1 [expr {$y2 - $width}] $x2 $y2
    tie $kind $x1 $y1 [expr {$x1 + $width}] $y2
    tie $kind [expr {$x2 - $width}] $y1 $x2 $y2
}

# DEVICES
# Places a generated device with its lower left corner at x y and returns its
# bounding box in um.
proc device {generator name x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    set bounds [box values]
    select clear
    return $bounds
}

# PORTS
proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# ROWS
# Devices are placed left to right with this gap between their active areas,
# which also keeps the pSD of neighbouring PMOS 0.31 um apart.
set device_gap 0.7

proc row_begin {x y lower upper} {
    global row
    array set row [list x $x y $y lower $lower upper $upper top $y right $x well $x centres {}]
}

proc grow_row {y2} {
    global row
    set row(top) [expr {max($row(top), $y2)}]
}

# Generated MOS with its gate contact at the bottom. Drain and source end on
# Metal2 strips that are carried up to the channel above the row, the gate
# on a Metal2 bar that is carried down to the channel below.
proc mos {type name w l drain gate source} {
    global row device_gap
    # On the narrowest devices a full-width gate contact comes too close to
    # the drain and source Metal1, so it is narrowed.
    set options {}
    if {$w < 0.25} {
        lappend options polycov 50
    }
    lassign [device sg13_lv_$type $name $row(x) $row(y) w $w l $l nf 1 topc 0 botc 1 viagate 0 {*}$options] x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]

    # The gate's via sits below its contact bar, because on a short gate the
    # generator's own via is too close to the drain and source strips.
    set gate_y [expr {$y1 - 0.2}]
    rect metal1 [expr {$xc - 0.15}] [expr {$gate_y - 0.15}] [expr {$xc + 0.15}] [expr {$y1 + 0.15}]
    via via1 $xc $gate_y {0.3 0.3} {0.2 0.3}
    set strip [expr {$l / 2.0 + 0.19}]
    set top [expr {$y1 + 0.37 + $w - 0.15}]

    # The generator's drain and source Metal1 is under the minimum area on
    # narrow devices, so it is lengthened over the gate end. On the narrowest
    # it starts higher to keep clear of the gate contact.
    if {$w < 0.5} {
        set y [expr {$w < 0.25 ? $top + 0.1 : $top - 0.1}]
        foreach x [list [expr {$xc - $strip}] [expr {$xc + $strip}]] {
            rect metal1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + 0.35}]
        }
    }
    reach $row(upper) below $drain [expr {$xc - $strip}] $top
    reach $row(upper) below $source [expr {$xc + $strip}] $top
    reach $row(lower) above $gate $xc $gate_y
    set active [expr {$l / 2.0 + 0.34}]
    set row(x) [expr {$xc + $active + $device_gap}]
    set row(right) $x2
    grow_row $y2
    return [list $x1 $y1 $x2 $y2]
}

# Shorted dummy at the end of a matched row
proc dummy {type name w l net} {
    mos $type $name $w $l $net $net $net
}

# Generated rppd or rhigh in an even number of upright segments, so both
# ends reach the channel above. Neighbouring segments are joined on Metal2
# at alternate ends.
proc resistor {kind name w l longest first last} {
    global row device_gap
    set count [expr {int(ceil($l / double($longest)))}]
    incr count [expr {$count % 2}]
    set piece [expr {$l / double($count)}]
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$row(x) + 0.2}]
        lassign [device $kind ${name}_$k $x $row(y) w $w l $piece bar 0 guard 0] x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2.0}]
        set top_y [expr {$y2 - 0.19}]
        set bottom_y [expr {$y1 + 0.19}]
        if {$k == 0} {
            reach $row(upper) below $first $xc $top_y
        } else {
            set join_y [expr {$k % 2 ? $bottom_y : $top_y}]
            wire metal2 0.3 $previous $join_y $xc $join_y
        }
        if {$k == $count - 1} {
            reach $row(upper) below $last $xc $top_y
        }
        set previous $xc
        lappend row(centres) $xc
        set row(x) [expr {$x2 + 0.2 + $device_gap}]
        grow_row $y2
    }
}

# N-well tap standing in a row, for a well on its own net. Its Metal1 is
# taken up to the channel above through a via at the top.
proc well_tap {net height} {
    global row device_gap
    set x1 [expr {$row(x) + 0.4}]
    set x2 [expr {$x1 + 0.3}]
    set y1 [expr {$row(y) + 0.3}]
    set y2 [expr {$row(y) + $height}]
    tie n $x1 $y1 $x2 $y2
    set xc [expr {($x1 + $x2) / 2.0}]
    via via1 $xc [expr {$y2 - 0.2}] {0.4 0.38} {0.38 0.38}
    reach $row(upper) below $net $xc [expr {$y2 - 0.2}]
    set row(right) [expr {$x2 + 0.4}]
    set row(x) [expr {$x2 + 0.07 + $device_gap}]
    grow_row $y2
}

# N-well over the devices placed since the last well_begin
proc well_begin {} {
    global row
    set row(well) $row(x)
}

proc well_end {y1} {
    global row
    rect nwell $row(well) $y1 $row(right) [expr {$row(top) + 0.5}]
}

# Generated cap_cmim. Both plates are taken down below the cap to the
# channel under its row: the top plate through a TopMetal1 strap and a
# TopVia1 outside the bottom plate, the bottom plate through a Metal5 tab.
proc mim {name side top bottom} {
    global row
    # The generator clips a side to 30 um unless its own limit is raised.
    lassign [device cap_cmim $name $row(x) $row(y) w $side l $side wmax $side lmax $side] x1 y1 x2 y2
    set x [expr {$x2 - 2.9}]
    set y [expr {$y1 - 2.3}]
    rect metal6 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y1 + 1.5}]
    stack 2 6 $x $y
    reach $row(lower) above $top $x $y
    set x [expr {$x1 + 1.5}]
    set y [expr {$y1 - 2.0}]
    rect metal5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y1 + 0.5}]
    stack 2 5 $x $y
    reach $row(lower) above $bottom $x $y
    set row(x) [expr {$x2 + 2.0}]
    grow_row $y2
    return [list $x1 $y1 $x2 $y2]
}

# Generated cap_cmim with lower left corner at x y, both plates taken up
# to the channel above it from points `top_x` and `bottom_x`, which the
# caller keeps clear of other Metal2. Used over resistor banks, where the
# VDD bottom plate shields the resistors from the top plate.
proc mim_up {name side x y top top_x bottom bottom_x upper} {
    lassign [device cap_cmim $name $x $y w $side l $side wmax $side lmax $side] x1 y1 x2 y2
    set ty [expr {$y2 + 2.3}]
    rect metal6 [expr {$top_x - 0.9}] [expr {$y2 - 1.5}] [expr {$top_x + 0.9}] [expr {$ty + 0.9}]
    stack 2 6 $top_x $ty
    reach $upper below $top $top_x $ty
    set by [expr {$y2 + 2.0}]
    rect metal5 [expr {$bottom_x - 0.5}] [expr {$y2 - 0.5}] [expr {$bottom_x + 0.5}] [expr {$by + 0.5}]
    stack 2 5 $bottom_x $by
    reach $upper below $bottom $bottom_x $by
    return [list $x1 $y1 $x2 $y2]
}

proc skip {distance} {
    global row
    set row(x) [expr {$row(x) + $distance}]
}

# CHANNELS
# Every terminal runs straight on Metal2 to a Metal3 track of its net in the
# channel above or below its row. The nets of the row below take the lower
# tracks and those of the row above the upper ones, so wires from the two
# rows never overlap. A net with more than one track or a port gets a Metal4
# spine left of the block, where its tracks end.
set wire_width 0.2
set track_width 0.3
set track_pitch 0.7
set spine_width 0.3
set spine_pitch 0.8
set least_track 0.6            ;# keeps a lone via's track above the Metal3 area
set supply_track 0.8           ;# VDD and VSS tracks and spines inside a block
set wide_space 0.4             ;# beside a wide track or spine

proc net_width {net} {
    global track_width supply_track
    expr {$net in {VDD VSS} ? $supply_track : $track_width}
}

proc reset_routes {} {
    global track reaches feeds spans spine_order
    array unset track
    array unset spans
    set reaches {}
    set feeds {}
    set spine_order {}
}

proc channel {name y below above} {
    global track track_pitch track_width wide_space
    set y [expr {$y + $track_pitch}]
    foreach side {below above} {
        foreach net [set $side] {
            set extra [expr {([net_width $net] - $track_width) / 2.0}]
            if {$extra > 0} {
                set extra [expr {$extra + $wide_space - ($track_pitch - $track_width)}]
            }
            set y [expr {$y + max($extra, 0)}]
            set track($name,$side,$net) $y
            set y [expr {$y + $track_pitch + max($extra, 0)}]
        }
    }
    return $y
}

proc reach {name side net x y} {
    global reaches
    lappend reaches [list $name $side $net $x $y]
}

# Tap strip fed from its net's spine on Metal2, which passes over any ring
proc tie_strip {kind net x1 y1 x2 y2} {
    global feeds
    tie $kind $x1 $y1 $x2 $y2
    lappend feeds [list $net [expr {$x1 + 0.2}] [expr {($y1 + $y2) / 2.0}]]
}

# Ring of tap strips inside a well, fed at its lower left corner, which
# stays clear of the channel tracks
proc well_ring {net x1 y1 x2 y2} {
    global feeds
    tie_ring n $x1 $y1 $x2 $y2 0.3
    lappend feeds [list $net [expr {$x1 + 0.15}] [expr {$y1 + 0.15}]]
}

# Substrate ring around everything drawn so far in the cell. Returns the
# point on its top side, right end, where a via stack takes it up to Metal4.
proc block_ring {margin} {
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    set x1 [expr {$x1 - $margin - 0.3}]
    set y1 [expr {$y1 - $margin - 0.3}]
    set x2 [expr {$x2 + $margin + 0.3}]
    set y2 [expr {$y2 + $margin + 0.3}]
    tie_ring p $x1 $y1 $x2 $y2 0.3
    set x [expr {$x2 - 1.0}]
    set y [expr {$y2 - 0.15}]
    stack 1 4 $x $y
    return [list $x $y]
}

proc route {spine_x ports top} {
    global track reaches feeds spans wire_width track_width spine_width spine_pitch upward sideways least_track supply_track spine_order
    foreach item $reaches {
        lassign $item name side net x y
        set key $name,$side,$net
        if {![info exists track($key)]} {
            error "no track for $net on the $side side of channel $name"
        }
        set ty $track($key)
        wire metal2 $wire_width $x $y $x $ty
        via via2 $x $ty {*}$upward
        lappend spans($key) $x
    }

    # Spines
    set tracks [dict create]
    set rungs [dict create]
    foreach key [array names spans] {
        dict lappend tracks [lindex [split $key ,] 2] $key
    }
    foreach item $feeds {
        dict lappend tracks [lindex $item 0] {}
    }
    set offset 0.0
    set spine [dict create]
    set nets [lsort [dict keys $tracks]]
    if {$spine_order ne ""} {
        set rest [lmap net $nets {expr {$net in $spine_order ? [continue] : $net}}]
        set nets [concat {*}[lmap net $spine_order {expr {$net eq "*" ? $rest : [list $net]}}]]
    }
    foreach net $nets {
        if {[llength [dict get $tracks $net]] > 1 || $net in $ports} {
            set width [expr {$net in {VDD VSS} ? $supply_track : $spine_width}]
            set offset [expr {$offset + ($width - $spine_width) / 2.0}]
            dict set spine $net [expr {$spine_x - $offset}]
            set offset [expr {$offset + $spine_pitch + ($width - $spine_width) / 2.0}]
        }
    }
    foreach key [array names spans] {
        set net [lindex [split $key ,] 2]
        set xs [lsort -real $spans($key)]
        set ty $track($key)
        if {[dict exists $spine $net]} {
            set sx [dict get $spine $net]
            wire metal3 [net_width $net] $sx $ty [lindex $xs end] $ty
            via via3 $sx $ty {*}$sideways
            dict lappend rungs $net $ty
        } else {
            set x2 [expr {max([lindex $xs end], [lindex $xs 0] + $least_track)}]
            wire metal3 [net_width $net] [lindex $xs 0] $ty $x2 $ty
        }
    }
    foreach item $feeds {
        lassign $item net x y
        set sx [dict get $spine $net]
        via via1 $x $y
        wire metal2 0.3 $sx $y $x $y
        stack 2 4 $sx $y
        dict lappend rungs $net $y
    }
    dict for {net sx} $spine {
        set ys [lsort -real [dict get $rungs $net]]
        set y2 [expr {$net in $ports ? $top : [lindex $ys end]}]
        set width [expr {$net in {VDD VSS} ? $supply_track : $spine_width}]
        wire metal4 $width $sx [lindex $ys 0] $sx $y2
    }
    return $spine
}

# Label each port net at the top of its spine
proc label_spines {spine ports top} {
    foreach net $ports {
        set x [dict get $spine $net]
        box [expr {$x - 0.15}]um [expr {$top - 0.3}]um [expr {$x + 0.15}]um ${top}um
        label $net c metal4
    }
}
