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

proc via {type x y} {
    global via_spec
    lassign $via_spec($type) lower upper cut lower_pad upper_pad
    square $lower $x $y $lower_pad
    square $upper $x $y $upper_pad
    square $type $x $y $cut
}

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
