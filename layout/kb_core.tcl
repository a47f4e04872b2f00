source [file join [file dirname [file normalize [info script]]] draw.tcl]
snap internal
units microns
file mkdir build/layout

# OTA SIZES
# Widths are per finger or unit, as the rows below place them.
set ota_bias_w 3               ;# XPB1, XPB2, XTA1-3, XTB1-3, XPC
set ota_bias_l 4
set ota_pair_w 12              ;# XMA four fingers, XMB two
set ota_pair_l 1
set ota_mirror_w 2             ;# XNMA, XNMB, XNMTA two fingers, XNMTB three
set ota_mirror_l 2
set ota_copy_a_w 1.25          ;# XNMP
set ota_copy_b_w 2.82          ;# XNMM
set ota_cascode_w 12           ;# XNCTA and XNCTB six fingers, XNCP and XNCM two
set ota_cascode_l 1
set ota_turn_w 6               ;# XPTA and XPTB three fingers
set ota_turn_l 1.5
set ota_out_a_w 5.3            ;# XPOM
set ota_out_b_w 9              ;# XPOP
set ota_vcd_w 1                ;# XND
set ota_vcd_l 7.4
set ota_clamp_w 1              ;# XSH
set ota_clamp_dummy_w 0.5      ;# XSD
set ota_switch_l 0.13
set ota_resistor_w 0.5
set ota_degeneration_l 9       ;# XRD
set ota_turn_r_l 12            ;# XRTA, XRTB
set ota_out_a_r_l 40           ;# XRM
set ota_out_b_r_l 24           ;# XRP
# XRTA to XRM are cut into pieces of at most 6 um, close enough in length that
# their contact heads keep the ratios within a few tenths of a percent.
set ota_segment_l 6            ;# longest resistor segment
set pair_margin 2.0            ;# least distance from a pair gate to its well edge
set well_space 2.0             ;# between wells on different nets
set ota_ports {INP INN OUTP OUTM IB HOLD HOLDB VDD VSS}

# Input pair well: a tap strip at each end and a dummy on each side of its
# fingers, two for XMA and one for XMB, so the wells of each side are alike.
proc pair_well {side first fingers gate} {
    global row ota_pair_w ota_pair_l pair_margin
    set source S$side
    set drain D$side
    set x1 $row(x)
    well_tap $source $ota_pair_w
    set lower [string tolower $side]
    dummy pmos dp${lower}_${first}_left $ota_pair_w $ota_pair_l $source
    for {set k $first} {$k < $first + $fingers} {incr k} {
        mos pmos xm${lower}_$k $ota_pair_w $ota_pair_l $drain $gate $source
    }
    dummy pmos dp${lower}_${first}_right $ota_pair_w $ota_pair_l $source
    well_tap $source $ota_pair_w
    rect nwell [expr {$x1 - 0.1}] [expr {$row(y) - $pair_margin}] [expr {$row(right) + 0.1}] [expr {$row(top) + $pair_margin}]
    return [expr {$row(top) + $pair_margin}]
}

# OTA
load kb_ota
reset_routes

# NMOS mirrors
# Mirrored about the centre finger of XNMTB with the sides swapped, so the
# turnaround copies share the row's centroid, and XNMP and XNMM sit next to
# their diodes.
set y [channel ch0 0 {} {DA DB VCD VSS}]
set row_y [expr {$y + 2.0}]
row_begin 0 $row_y ch0 ch1
dummy nmos dn1 $ota_mirror_w $ota_mirror_l VSS
mos nmos xnmtb_1 $ota_mirror_w $ota_mirror_l ZB DB VSS
mos nmos xnmta_1 $ota_mirror_w $ota_mirror_l ZA DA VSS
mos nmos xnmp $ota_copy_a_w $ota_mirror_l YP DA VSS
mos nmos xnma $ota_mirror_w $ota_mirror_l DA DA VSS
mos nmos xnmtb_2 $ota_mirror_w $ota_mirror_l ZB DB VSS
mos nmos xnmb $ota_mirror_w $ota_mirror_l DB DB VSS
mos nmos xnmm $ota_copy_b_w $ota_mirror_l YM DB VSS
mos nmos xnmta_2 $ota_mirror_w $ota_mirror_l ZA DA VSS
mos nmos xnmtb_3 $ota_mirror_w $ota_mirror_l ZB DB VSS
dummy nmos dn2 $ota_mirror_w $ota_mirror_l VSS
mos nmos xnd $ota_vcd_w $ota_vcd_l VCD VCD VSS
tie_strip p VSS 0 [expr {$y + 0.5}] $row(x) [expr {$y + 0.8}]

# NMOS cascodes, common centroid, and the hold clamp
set y [channel ch1 [expr {$row(top) + 0.8}] {ZA ZB YP DB YM DA VCD VSS} {VCD VSS HOLD HOLDB}]
set row_y [expr {$y + 2.0}]
row_begin 0 $row_y ch1 ch2
dummy nmos dn3 $ota_cascode_w $ota_cascode_l VSS
foreach {name drain source} {
    xncta_1 TA ZA  xnctb_1 TB ZB  xncta_2 TA ZA  xnctb_2 TB ZB  xncta_3 TA ZA  xnctb_3 TB ZB
    xncp_1 OUTP YP  xncm_1 OUTM YM  xncm_2 OUTM YM  xncp_2 OUTP YP
    xnctb_4 TB ZB  xncta_4 TA ZA  xnctb_5 TB ZB  xncta_5 TA ZA  xnctb_6 TB ZB  xncta_6 TA ZA
} {
    mos nmos $name $ota_cascode_w $ota_cascode_l $drain VCD $source
}
dummy nmos dn4 $ota_cascode_w $ota_cascode_l VSS
mos nmos xsh $ota_clamp_w $ota_switch_l INP HOLD INN
mos nmos xsd $ota_clamp_dummy_w $ota_switch_l INP HOLDB INP
mos nmos xse $ota_clamp_dummy_w $ota_switch_l INN HOLDB INN
tie_strip p VSS 0 [expr {$y + 0.5}] $row(x) [expr {$y + 0.8}]

# PMOS input pair, cross-quad
# XMA and XMB sit in wells of their own with the bulk on the source. Side A
# takes the lower left and upper right wells, side B the other two.
set y [channel ch2 [expr {$row(top) + 0.8}] {OUTP TA TB ZA OUTM ZB YP YM VSS INP INN} {INP INN SA SB}]
set row_y [expr {$y + $pair_margin + 0.5}]
set pair_y $row_y
row_begin 0 $row_y ch2 ch3
pair_well A 1 2 INP
skip $well_space
set well_top [pair_well B 1 1 INN]
set resistor_x [expr {$row(right) + $well_space}]

# Resistors, upright beside the lower wells
row_begin $resistor_x $pair_y ch2 ch3
resistor rppd xrta $ota_resistor_w $ota_turn_r_l $ota_segment_l VDD RTA
resistor rppd xrp $ota_resistor_w $ota_out_b_r_l $ota_segment_l VDD RP
resistor rppd xrd $ota_resistor_w $ota_degeneration_l $ota_segment_l SA SB
resistor rppd xrm $ota_resistor_w $ota_out_a_r_l $ota_segment_l VDD RM
resistor rppd xrtb $ota_resistor_w $ota_turn_r_l $ota_segment_l VDD RTB

set y [channel ch3 [expr {$well_top + 0.3}] {DA SA DB SB VDD RTA RTB RP RM} {INN INP SA SB}]
set row_y [expr {max($y + 0.8, $well_top + $well_space) + $pair_margin}]
row_begin 0 $row_y ch3 ch4
pair_well B 2 1 INN
skip $well_space
set well_top [pair_well A 3 2 INP]

# PMOS bias units and turnarounds
# Both rows share one VDD well, inside a ring of well ties.
set y [channel ch4 [expr {$well_top + 0.3}] {DA DB SA SB} {IB VDD}]
set well_y [expr {max($y - 0.5, $well_top + $well_space)}]
set ring_y [expr {$well_y + 0.5}]
set row_y [expr {max($y + 0.8, $ring_y + 1.3)}]
row_begin 0 $row_y ch4 ch5
dummy pmos dp1 $ota_bias_w $ota_bias_l VDD
foreach {name drain} {
    xta_1 SA  xtb_1 SB  xpb_1 IB  xtb_2 SB  xpc VCD
    xta_2 SA  xpb_2 IB  xta_3 SA  xtb_3 SB
} {
    mos pmos $name $ota_bias_w $ota_bias_l $drain IB VDD
}
dummy pmos dp2 $ota_bias_w $ota_bias_l VDD
set well_x $row(x)

# Turnarounds, X then X reversed with the sides swapped around a centre
# dummy, so in finger order XPOM stands at the centroid of XPTA and XPOP at
# that of XPTB; their unequal widths move them off it by a few microns.
set y [channel ch5 [expr {$row(top) + 0.3}] {SA SB IB VCD VDD} {TA TB VDD}]
set row_y [expr {$y + 2.0}]
row_begin 0 $row_y ch5 ch6
dummy pmos dp3 $ota_turn_w $ota_turn_l VDD
mos pmos xpta_1 $ota_turn_w $ota_turn_l TA TA RTA
mos pmos xptb_1 $ota_turn_w $ota_turn_l TB TB RTB
mos pmos xpta_2 $ota_turn_w $ota_turn_l TA TA RTA
mos pmos xpom $ota_out_a_w $ota_turn_l OUTM TA RM
dummy pmos dp5 $ota_turn_w $ota_turn_l VDD
mos pmos xpop $ota_out_b_w $ota_turn_l OUTP TB RP
mos pmos xptb_2 $ota_turn_w $ota_turn_l TB TB RTB
mos pmos xpta_3 $ota_turn_w $ota_turn_l TA TA RTA
mos pmos xptb_3 $ota_turn_w $ota_turn_l TB TB RTB
dummy pmos dp4 $ota_turn_w $ota_turn_l VDD
set well_x [expr {max($well_x, $row(x))}]
well_ring VDD -1.5 $ring_y [expr {$well_x + 0.8}] [expr {$row(top) + 0.6}]
rect nwell -1.9 $well_y [expr {$well_x + 1.5}] [expr {$row(top) + 1.3}]
set top [channel ch6 [expr {$row(top) + 1.5}] {OUTM TA TB RTA RTB RM RP VDD OUTP} {}]
set top [expr {$top + 1.0}]

# OUTM carries N2 in OTA1 and N1 in OTA2, while OUTP, INN and INP carry the
# other node, so OUTM keeps away from them in the channels and in the spine field.
set spine_order {OUTM VSS * INN INP VDD OUTP}
set spine [route -2.0 $ota_ports $top]
set spine_order {}
label_spines $spine $ota_ports $top
set ota_ring [block_ring 1.0]
select top cell
set ota_top $top
set ota_spine $spine
set ota_box [box values]

# FOLLOWER SIZES
set cf_sink_w 32               ;# XNA1, XNA2, XNO1-5
set cf_sink_l 4
set cf_reference_w 12          ;# XN0
set cf_dump_w 2                ;# XND
set cf_cascode_w 8             ;# XKA1, XKA2, XKO1-5
set cf_reference_cascode_w 3   ;# XK0
set cf_cascode_l 1
set cf_switch_l 0.13
set cf_cut_w 4                 ;# XSWA
set cf_steer_w 2               ;# XHO, XHD
set cf_bypass_w 1              ;# XSFN, XSFP
set cf_pull_w 0.5              ;# XDX, XDY, XDI, XUB, XUG, XUA, XPDS
set cf_shunt_w 3.75            ;# XS1, XS2, XC1-5
set cf_shunt_l 2.5
set cf_follower_w 10           ;# XF1, XF2, XMC1-5
set cf_follower_l 0.5
set cf_bias_w 0.45             ;# XPB
set cf_bias_l 0.5
set cf_replica_w 0.6           ;# XPR
set cf_replica_l 2
set cf_dump_bias_w 0.15        ;# XPD
set cf_dump_bias_l 0.5
set cf_resistor_w 1            ;# XR0, XRA1, XRA2, XRO1-5
set cf_reference_r_l 70        ;# XR0
set cf_sink_r_l 150            ;# XRA1, XRA2, XRO1-5
set cf_zero_r_w 0.5            ;# XRZ
set cf_zero_r_l 90
set cf_filter_r_w 0.5          ;# XRF, rhigh
set cf_filter_r_l 45           ;# per leg of the schematic's meander
set cf_filter_r_bends 19
set rhigh_bend_l 1.18          ;# length LVS counts for each bend
set cf_filter_cap 44.7         ;# XCF
set cf_zero_cap 28.28          ;# XCZ
set cf_ports {IN INS OUTC IB PDX PDXB HOLD HOLDB VDD VSS}

# FOLLOWER
load kb_cf
reset_routes

# NMOS sinks, interdigitated O A O O O A O, and the reference diode
set y [channel ch0 0 {} {NY VSS DUMP}]
set row_y [expr {$y + 2.0}]
set sink_y $row_y
row_begin 0 $row_y ch0 ch1
dummy nmos dn1 $cf_sink_w $cf_sink_l VSS
foreach {name drain source} {
    xno1 DO SO  xna1 DA SA  xno2 DO SO  xno3 DO SO  xno4 DO SO  xna2 DA SA  xno5 DO SO
} {
    mos nmos $name $cf_sink_w $cf_sink_l $drain NY $source
}
dummy nmos dn2 $cf_sink_w $cf_sink_l VSS
mos nmos xn0 $cf_reference_w $cf_sink_l NY NY S0
mos nmos xnd $cf_dump_w $cf_sink_l DUMP DUMP VSS
tie_strip p VSS 0 [expr {$y + 0.5}] $row(x) [expr {$y + 0.8}]
tie_strip p VSS 0 [expr {$row(top) + 0.6}] $row(x) [expr {$row(top) + 0.9}]
set resistor_x $row(x)

# NMOS cascodes, interdigitated like the sinks, and switches
set y [channel ch1 [expr {$row(top) + 1.2}] {DO SO DA SA NY S0 DUMP VSS} {NX VSS PDXB HOLDB HOLD PDX}]
set row_y [expr {$y + 2.0}]
row_begin 0 $row_y ch1 ch2
dummy nmos dn3 $cf_cascode_w $cf_cascode_l VSS
foreach {name drain source} {
    xko1 S DO  xka1 AC DA  xko2 S DO  xko3 S DO  xko4 S DO  xka2 AC DA  xko5 S DO
} {
    mos nmos $name $cf_cascode_w $cf_cascode_l $drain NX $source
}
dummy nmos dn4 $cf_cascode_w $cf_cascode_l VSS
mos nmos xk0 $cf_reference_cascode_w $cf_cascode_l NX NX NY
mos nmos xswa $cf_cut_w $cf_switch_l A PDXB AC
mos nmos xho $cf_steer_w $cf_switch_l S HOLDB OUTC
mos nmos xhd $cf_steer_w $cf_switch_l S HOLD DUMP
mos nmos xsfn $cf_bypass_w $cf_switch_l IB HOLD VG
mos nmos xdx $cf_pull_w $cf_switch_l NX PDX VSS
mos nmos xdy $cf_pull_w $cf_switch_l NY PDX VSS
mos nmos xdi $cf_pull_w $cf_switch_l IN PDX VSS
tie_strip p VSS 0 [expr {$y + 0.5}] $row(x) [expr {$y + 0.8}]
tie_strip p VSS 0 [expr {$row(top) + 0.6}] $row(x) [expr {$row(top) + 0.9}]
set resistor_x [expr {max($resistor_x, $row(x))}]
set nmos_top [expr {$row(top) + 1.2}]

# PMOS shunt and copy units, bias, bypass and power-down switches
# Both PMOS rows share one VDD well, inside a ring of well ties.
set y [channel ch2 $nmos_top {AC DA DO NX NY A S OUTC DUMP IB VG VSS IN} {A VDD IB HOLDB PDXB}]
set ring_y [expr {$y + 0.2}]
set well_y [expr {$ring_y - 0.5}]
set row_y [expr {max($y + 2.0, $ring_y + 1.3)}]
row_begin 0 $row_y ch2 ch3
dummy pmos dp1 $cf_shunt_w $cf_shunt_l VDD
foreach {name drain} {xc1 C  xs1 IN  xc2 C  xc3 C  xc4 C  xs2 IN  xc5 C} {
    mos pmos $name $cf_shunt_w $cf_shunt_l $drain A VDD
}
dummy pmos dp2 $cf_shunt_w $cf_shunt_l VDD
mos pmos xpb $cf_bias_w $cf_bias_l IB IB VDD
mos pmos xpr $cf_replica_w $cf_replica_l NX IB VDD
mos pmos xpd $cf_dump_bias_w $cf_dump_bias_l PDM IB VDD
mos pmos xsfp $cf_bypass_w $cf_switch_l IB HOLDB VG
mos pmos xpds $cf_pull_w $cf_switch_l DUMP HOLDB PDM
mos pmos xub $cf_pull_w $cf_switch_l IB PDXB VDD
mos pmos xug $cf_pull_w $cf_switch_l VG PDXB VDD
mos pmos xua $cf_pull_w $cf_switch_l A PDXB VDD
set well_x $row(x)

# PMOS followers and their copies, interdigitated like the shunt row
set y [channel ch3 [expr {$row(top) + 0.3}] {C IN VDD IB NX PDM VG DUMP A} {VG VDD}]
set row_y [expr {$y + 2.0}]
row_begin 0 $row_y ch3 ch4
dummy pmos dp3 $cf_follower_w $cf_follower_l VDD
foreach {name drain source} {
    xmc1 S C  xf1 A INS  xmc2 S C  xmc3 S C  xmc4 S C  xf2 A INS  xmc5 S C
} {
    mos pmos $name $cf_follower_w $cf_follower_l $drain VG $source
}
dummy pmos dp4 $cf_follower_w $cf_follower_l VDD
set well_x [expr {max($well_x, $row(x))}]
well_ring VDD -1.5 $ring_y [expr {$well_x + 0.8}] [expr {$row(top) + 0.6}]
rect nwell -1.9 $well_y [expr {$well_x + 1.5}] [expr {$row(top) + 1.3}]
set rows_top [expr {$row(top) + 1.5}]

# Resistor bank, upright beside all four rows, the sink units interleaved
# The gate filter and compensation capacitors sit over it, one above the
# other, so the bank is at least as tall as the pair of them.
set mim_gap 4.5                ;# leaves room for the lower capacitor's plate taps
set mim_side(xcz) [expr {$cf_zero_cap + 1.2}]
set mim_side(xcf) [expr {$cf_filter_cap + 1.2}]
set bank_y $sink_y
set bank_top [expr {max($rows_top, $bank_y + 0.5 + $mim_side(xcz) + $mim_gap + $mim_side(xcf) + 3.5)}]
set longest [expr {$bank_top - $bank_y - 1.5}]
set bank_x [expr {max($resistor_x, $well_x + 1.5) + 2.0}]
row_begin $bank_x $bank_y ch0 ch4
set gaps {}
proc bank {kind name w l first last} {
    global row longest gaps
    set before [llength $row(centres)]
    resistor $kind $name $w $l $longest $first $last
    set centres [lrange $row(centres) [expr {max($before - 1, 0)}] end]
    # Midpoints with no Metal2 join at the top: between resistors, and
    # between segments joined at the bottom.
    set shift [expr {$before > 0 ? 1 : 0}]
    for {set k 1} {$k < [llength $centres]} {incr k} {
        if {$k == $shift || ($k - $shift) % 2} {
            lappend gaps [expr {([lindex $centres [expr {$k - 1}]] + [lindex $centres $k]) / 2.0}]
        }
    }
}
bank rppd xr0 $cf_resistor_w $cf_reference_r_l S0 VSS
foreach {name net} {xro1 SO  xra1 SA  xro2 SO  xro3 SO  xro4 SO  xra2 SA  xro5 SO} {
    bank rppd $name $cf_resistor_w $cf_sink_r_l $net VSS
}
bank rppd xrz $cf_zero_r_w $cf_zero_r_l A AZ
# XRF is drawn as straight segments with the meander's whole length.
set length [expr {($cf_filter_r_bends + 1) * $cf_filter_r_l + $cf_filter_r_bends * $rhigh_bend_l}]
bank rhigh xrf $cf_filter_r_w $length IB VG
set bank_right $row(x)

# Gate filter and compensation capacitors over the bank
# Their plate taps take free midpoints of the bank, away from its Metal2.
proc gap_near {target low high} {
    global gaps
    set best {}
    foreach x $gaps {
        if {$x < $low || $x > $high} continue
        if {$best eq "" || abs($x - $target) < abs($best - $target)} {
            set best $x
        }
    }
    if {$best eq ""} {
        error "kb_cf: no free bank gap between $low and $high"
    }
    set gaps [lsearch -all -inline -not -exact $gaps $best]
    return $best
}
set y [expr {$bank_y + 0.5}]
foreach {name side top} [list xcz $cf_zero_cap AZ xcf $cf_filter_cap VG] {
    set x1 $bank_x
    set x2 [expr {$x1 + $mim_side($name)}]
    set top_x [gap_near [expr {$x2 - 2.9}] [expr {$x1 + 2.0}] [expr {$x2 - 1.0}]]
    set bottom_x [gap_near [expr {$x1 + 1.5}] [expr {$x1 + 1.0}] [expr {$x2 - 2.0}]]
    lassign [mim_up $name $side $x1 $y $top $top_x VDD $bottom_x ch4] x1 y1 x2 y2
    set y [expr {$y2 + $mim_gap}]
}

set top [channel ch4 $bank_top {S C A INS VDD S0 VSS SO SA AZ IB VG} {}]
set top [expr {$top + 1.0}]

set spine [route -2.0 $cf_ports $top]
label_spines $spine $cf_ports $top
set cf_ring [block_ring 1.0]
select top cell
set cf_top $top
set cf_spine $spine
set cf_box [box values]

# SUPPLY SWITCH SIZES
set switch_w 5                 ;# XSWO, four fingers
set switch_l 0.13
set switch_ports {VDDO PDX VDD}

# SUPPLY SWITCH
load kb_swo
reset_routes

set y [channel ch0 0 {} {PDX}]
set well_y $y
set row_y [expr {$y + 2.0}]
row_begin 0 $row_y ch0 ch1
foreach k {1 2 3 4} {
    mos pmos xswo_$k $switch_w $switch_l VDDO PDX VDD
}
tie_strip n VDD -0.8 [expr {$y + 0.5}] $row(x) [expr {$y + 0.8}]
rect nwell -1.4 [expr {$well_y - 0.3}] [expr {$row(x) + 0.5}] [expr {$row(top) + 0.5}]
set top [channel ch1 [expr {$row(top) + 0.8}] {VDDO VDD} {}]
set top [expr {$top + 1.0}]

set spine [route -2.0 $switch_ports $top]
label_spines $spine $switch_ports $top
select top cell
set swo_top $top
set swo_spine $spine
set swo_box [box values]

# CAPACITOR ARRAY SIZES
set c1_units 4                 ;# C1 on N1
set c2_units 16                ;# C2 on N2
set cap_side 22.44             ;# cap_cmim unit, 0.76 pF
set cap_pitch_x 27.14          ;# room for a VSS shield between columns
set cap_pitch_y 25.14
set shield_width 1.64          ;# TopMetal1 at its least width
set strap_width 8.0            ;# TopMetal1 between units of one column
set ring_width 4.0             ;# narrow dummy MIM around the array
set feed_width 2.0             ;# TopMetal2

# CAPACITOR ARRAY
# C1 fills the centre column and C2 the columns on either side, so both
# have their centroid at the array's centre. A column holds units of one
# net only, joined on TopMetal1, and a VSS shield on TopMetal1 runs in every
# gap between columns, so no plate of N1 faces one of N2.
load kb_caps

set rows $c1_units
if {$c2_units % (2 * $rows)} {
    error "kb_caps: C2 does not fill whole columns on both sides of C1"
}
set cols [expr {1 + $c2_units / $rows}]
set centre_col [expr {$cols / 2}]
set count(N1) 0
set count(N2) 0
for {set i 0} {$i < $cols} {incr i} {
    set net [expr {$i == $centre_col ? "N1" : "N2"}]
    for {set j 0} {$j < $rows} {incr j} {
        set name [format "c_%s_%d" [string tolower $net] $count($net)]
        incr count($net)
        lassign [device cap_cmim $name [expr {$i * $cap_pitch_x}] [expr {$j * $cap_pitch_y}] w $cap_side l $cap_side] x1 y1 x2 y2
        set centre_x($i) [expr {($x1 + $x2) / 2.0}]
        set centre_y($j) [expr {($y1 + $y2) / 2.0}]
    }
    set unit_net($i) $net
}
puts "kb_core: capacitor array $cols x $rows, C1 $count(N1), C2 $count(N2)"
set mim_half [expr {$cap_side / 2.0}]
set plate_half [expr {$mim_half - 0.2}]
set gap_x [expr {$cap_pitch_x - $cap_side}]
set gap_y [expr {$cap_pitch_y - $cap_side}]

# Dummy ring
# Narrow MIM strips at the same spacing as the units, top plates on VSS.
set left [expr {$centre_x(0) - $mim_half - $gap_x - $ring_width}]
set right [expr {$centre_x([expr {$cols - 1}]) + $mim_half + $gap_x + $ring_width}]
set bottom [expr {$centre_y(0) - $mim_half - $gap_y - $ring_width}]
set top [expr {$centre_y([expr {$rows - 1}]) + $mim_half + $gap_y + $ring_width}]
set inner_bottom [expr {$centre_y(0) - $mim_half}]
set inner_top [expr {$centre_y([expr {$rows - 1}]) + $mim_half}]
set length_x [expr {$right - $left}]
set length_y [expr {$inner_top - $inner_bottom}]
# Each strip is drawn by the generator at its own size; the corners are
# left to the top and bottom strips.
proc strip {name x y w l} {
    device cap_cmim $name [expr {$x - 0.6}] [expr {$y - 0.6}] w $w l $l wmax $w lmax $l
}
strip c_ring_b $left $bottom $length_x $ring_width
strip c_ring_t $left [expr {$top - $ring_width}] $length_x $ring_width
strip c_ring_l $left $inner_bottom $ring_width $length_y
strip c_ring_r [expr {$right - $ring_width}] $inner_bottom $ring_width $length_y

# Bottom plates
# Every bottom plate is VSS, so the Metal5 plates are merged into one sheet.
set array_x1 [expr {$left - 0.6}]
set array_y1 [expr {$bottom - 0.6}]
set array_x2 [expr {$right + 0.6}]
set array_y2 [expr {$top + 0.6}]
rect metal5 $array_x1 $array_y1 $array_x2 $array_y2

# Shields
# One in every gap between columns, the outer two between the array and
# the side strips. Each runs into the plates of the top and bottom strips
# and drops to the sheet through TopVia1 at every row.
set strip_plate_b [expr {$bottom + $ring_width / 2.0}]
set strip_plate_t [expr {$top - $ring_width / 2.0}]
for {set i -1} {$i < $cols} {incr i} {
    if {$i < 0} {
        set x [expr {$centre_x(0) - $mim_half - $gap_x / 2.0}]
    } else {
        set x [expr {$centre_x($i) + $mim_half + $gap_x / 2.0}]
    }
    wire metal6 $shield_width $x $strip_plate_b $x $strip_plate_t
    for {set j 0} {$j < $rows} {incr j} {
        via via5 $x $centre_y($j)
    }
    # Bridges to the side strips, in the gaps between rows
    if {$i < 0 || $i == $cols - 1} {
        set side_x [expr {$i < 0 ? $left + $ring_width / 2.0 : $right - $ring_width / 2.0}]
        for {set j 1} {$j < $rows} {incr j} {
            set y [expr {($centre_y([expr {$j - 1}]) + $centre_y($j)) / 2.0}]
            wire metal6 $shield_width $x $y $side_x $y
        }
    }
}

# Column straps
for {set i 0} {$i < $cols} {incr i} {
    for {set j 1} {$j < $rows} {incr j} {
        set y1 [expr {$centre_y([expr {$j - 1}]) + $plate_half - 0.5}]
        set y2 [expr {$centre_y($j) - $plate_half + 0.5}]
        rect metal6 [expr {$centre_x($i) - $strap_width / 2.0}] $y1 [expr {$centre_x($i) + $strap_width / 2.0}] $y2
    }
}

# Feeds
# Each feed on TopMetal2 starts on the column's end unit and leaves over the
# dummy strip only: N1 below the array, N2 above it to a bus that comes
# down the right side.
set link_y [expr {$array_y1 - 3.0}]
set bus_y [expr {$array_y2 + 3.0}]
set right_x [expr {$array_x2 + 3.0}]
set n2_feeds {}
for {set i 0} {$i < $cols} {incr i} {
    set x $centre_x($i)
    if {$unit_net($i) eq "N1"} {
        set y [expr {$centre_y(0) - $plate_half + 2.0}]
        via via6 $x $y
        wire metal7 $feed_width $x $y $x $link_y
        set cap_link(N1) [list $x $link_y]
    } else {
        set y [expr {$centre_y([expr {$rows - 1}]) + $plate_half - 2.0}]
        via via6 $x $y
        wire metal7 $feed_width $x $y $x $bus_y
        lappend n2_feeds $x
    }
}
wire metal7 $feed_width [lindex $n2_feeds 0] $bus_y $right_x $bus_y
wire metal7 $feed_width $right_x $bus_y $right_x $link_y
set cap_link(N2) [list $right_x $link_y]

# Links to the core channel
# Each link ends on a Metal4 pad below the array, from which the core drops
# to its channel.
foreach net {N1 N2} {
    lassign $cap_link($net) x y
    via via6 $x $y
    via via5 $x $y
    via via4 $x $y
}
set x [expr {$array_x1 + 2.0}]
rect metal5 [expr {$x - 1.0}] [expr {$link_y - 1.0}] [expr {$x + 1.0}] [expr {$array_y1 + 1.0}]
via via4 $x $link_y
set cap_link(VSS) [list $x $link_y]
select top cell
set caps_box [box values]

# CORE SIZES
set block_gap 6.0              ;# between neighbouring blocks
set channel_gap 3.0            ;# between the blocks and the core channel
set core_space 0.4             ;# between core tracks
# Core tracks from the bottom up. VSS has a track for the sources and one
# strap each for the rings and the capacitors' bottom plates, all joined at
# the VSS pin only. VSS tracks keep N1 and N2 apart.
set core_tracks {
    ring_xcf VSS 0.6   IN IN 0.3   IBC IBC 0.3   PDX PDX 0.3   PDXB PDXB 0.3   HOLD HOLD 0.3
    HOLDB HOLDB 0.3   ring_xota1 VSS 0.6   N1 N1 0.3   VSS VSS 2.0   N2 N2 0.3   caps VSS 0.6
    VDDO VDDO 1.0   VDD VDD 2.0   OUT OUT 0.3   VSG VSG 0.3   IBF1 IBF1 0.3   IBF2 IBF2 0.3
    ring_xota2 VSS 0.6
}
set core_ports {IN OUT VSG IBF1 IBF2 IBC PDX PDXB HOLD HOLDB VDD VSS}

# CORE
# The follower, OTA1 and the supply switch stand below the core channel,
# the capacitor array and OTA2 above it, upside down, so every block's
# ports face the channel.
load kb_core
reset_routes

# Places a block's cell with the lower left corner of its bounds at x y,
# upside down if asked, and returns how to map a point of the cell.
proc place {cell name x y bounds flip} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    identify $name
    select cell $name
    if {$flip} {
        upsidedown
    }
    lassign [box values] x1 y1 x2 y2
    lassign $bounds cx1 cy1 cx2 cy2
    move by [expr {$x - $x1}]um [expr {$y - $y1}]um
    select clear
    return [list $x $y $cx1 $cy1 $cy2 $flip]
}

proc map {placement point} {
    lassign $placement x y cx1 cy1 cy2 flip
    lassign $point px py
    set mx [expr {$x + $px - $cx1}]
    set my [expr {$flip ? $y + $cy2 - $py : $y + $py - $cy1}]
    return [list $mx $my]
}

proc size {bounds} {
    lassign $bounds x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

set block_box(kb_cf) $cf_box
set block_box(kb_ota) $ota_box
set block_box(kb_swo) $swo_box
set block_spine(kb_cf) $cf_spine
set block_spine(kb_ota) $ota_spine
set block_spine(kb_swo) $swo_spine
set block_top(kb_cf) $cf_top
set block_top(kb_ota) $ota_top
set block_top(kb_swo) $swo_top
set block_ring(kb_cf) $cf_ring
set block_ring(kb_ota) $ota_ring

set blocks {
    xcf   kb_cf  {IN IN INS IN OUTC N1 IB IBC PDX PDX PDXB PDXB HOLD HOLD HOLDB HOLDB VDD VDD VSS VSS}
    xota1 kb_ota {INP VSG INN N1 OUTP N1 OUTM N2 IB IBF1 HOLD HOLD HOLDB HOLDB VDD VDDO VSS VSS}
    xswo  kb_swo {VDDO VDDO PDX PDX VDD VDD}
    xota2 kb_ota {INP N2 INN VSG OUTP OUT OUTM N1 IB IBF2 HOLD HOLD HOLDB HOLDB VDD VDDO VSS VSS}
}

# Lower row
set x 0.0
set lower_top 0.0
foreach {name cell} {xcf kb_cf xota1 kb_ota xswo kb_swo} {
    lassign [size $block_box($cell)] width height
    set placement($name) [place $cell $name $x 0 $block_box($cell) 0]
    set x [expr {$x + $width + $block_gap}]
    set lower_top [expr {max($lower_top, [lindex [map $placement($name) [list 0 $block_top($cell)]] 1])}]
}
set lower_right [expr {$x - $block_gap}]

# Core channel
set y [expr {$lower_top + $channel_gap}]
set previous 0.0
foreach {key net width} $core_tracks {
    set y [expr {$y + max($previous, $width) / 2.0 + $core_space + min($previous, $width) / 2.0}]
    set y [expr {$key eq [lindex $core_tracks 0] ? $lower_top + $channel_gap + $width / 2.0 : $y}]
    set core_track($key) $y
    set core_width($key) $width
    set core_net($key) $net
    set previous $width
}
set channel_top [expr {$y + $previous / 2.0}]

# Upper row, right aligned with the lower one
lassign [size $block_box(kb_ota)] ota_width
lassign [size $caps_box] caps_width
set upper_y [expr {$channel_top + $channel_gap}]
set ota2_x [expr {max($lower_right - $ota_width, $caps_width + $block_gap)}]
set placement(xota2) [place kb_ota xota2 $ota2_x $upper_y $block_box(kb_ota) 1]
set caps_x [expr {$ota2_x - $block_gap - $caps_width}]
set placement(xcaps) [place kb_caps xcaps $caps_x $upper_y $caps_box 0]

# Drops on Metal4, each from a block's port to its track
set drops {}
foreach {name cell nets} $blocks {
    foreach {port net} $nets {
        set point [map $placement($name) [list [dict get $block_spine($cell) $port] $block_top($cell)]]
        lappend drops [list $net {*}$point]
    }
    if {[info exists block_ring($cell)]} {
        lappend drops [list ring_$name {*}[map $placement($name) $block_ring($cell)]]
    }
}
foreach {net key} {N1 N1 N2 N2 VSS caps} {
    lappend drops [list $key {*}[map $placement(xcaps) $cap_link($net)]]
}
foreach item $drops {
    lassign $item key x y
    set ty $core_track($key)
    foreach other $drops {
        lassign $other other_key other_x other_y
        if {$core_net($other_key) eq $core_net($key) || abs($other_x - $x) >= 0.7} continue
        set other_ty $core_track($other_key)
        if {min(max($y, $ty), max($other_y, $other_ty)) > max(min($y, $ty), min($other_y, $other_ty)) - 0.5} {
            error "kb_core: drops for $key and $other_key are too close at x = $x"
        }
    }
    wire metal4 $spine_width $x $y $x $ty
    via via3 $x $ty {*}$sideways
    lappend core_span($key) $x
}

# Tracks, all VSS tracks from the pin's Metal4 bar
set pin_x [expr {-2.0}]
foreach {key net width} $core_tracks {
    set xs [lsort -real $core_span($key)]
    set x1 [expr {$net in {VSS} ? $pin_x : [lindex $xs 0]}]
    set x2 [expr {max([lindex $xs end], $x1 + $least_track)}]
    wire metal3 $width $x1 $core_track($key) $x2 $core_track($key)
    if {$net eq "VSS"} {
        via via3 $pin_x $core_track($key) {*}$sideways
        lappend vss_ys $core_track($key)
    }
}
set vss_ys [lsort -real $vss_ys]
wire metal4 1.0 $pin_x [lindex $vss_ys 0] $pin_x [lindex $vss_ys end]

# PORTS
foreach net $core_ports {
    set x [expr {$net eq "VSS" ? $pin_x : [lindex [lsort -real $core_span($net)] 0]}]
    set y $core_track($net)
    pin $net metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

foreach net {N1 N2} {
    set x [lindex [lsort -real $core_span($net)] 0]
    set y $core_track($net)
    box [expr {$x - 0.15}]um [expr {$y - 0.15}]um [expr {$x + 0.15}]um [expr {$y + 0.15}]um
    label $net c metal3
}

select top cell
lassign [box values] x1 y1 x2 y2
set width [expr {$x2 - $x1}]
set height [expr {$y2 - $y1}]
puts [format "kb_core: core %.1f x %.1f um, %.0f um2" $width $height [expr {$width * $height}]]

# OUTPUT
gds write build/layout/kb_core_magic.gds
quit -noprompt
