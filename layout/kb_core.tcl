source [file join [file dirname [file normalize [info script]]] draw.tcl]
snap internal
units microns
file mkdir build/layout

# OTA SIZES
# Widths are per finger or unit, as the rows below place them.
set ota_bias_w 1.5             ;# XPB1, XPB2, XTA1-3, XTB1-3, XPC
set ota_bias_l 2
set ota_pair_w 12              ;# XMA and XMB, four fingers each
set ota_pair_l 1
set ota_mirror_w 2             ;# XNMA, XNMB, XNMP, XNMM
set ota_copy_w 2               ;# XNMTA and XNMTB, three fingers each
set ota_mirror_l 2
set ota_cascode_w 12           ;# XNCTA and XNCTB six fingers, XNCP and XNCM two
set ota_cascode_l 1
set ota_turn_w 4               ;# XPTA and XPTB three fingers, XPOP, XPOM
set ota_turn_l 1
set ota_vcd_w 1                ;# XND
set ota_vcd_l 7.4
set ota_clamp_w 1              ;# XSH
set ota_clamp_dummy_w 0.5      ;# XSD
set ota_switch_l 0.13
set ota_resistor_w 0.5
set ota_degeneration_l 6       ;# XRD
set ota_turn_r_l 17.5          ;# XRTA, XRTB
set ota_out_r_l 52.5           ;# XRP, XRM
# At 10 um every piece of XRTA to XRM is 8.75 um long, so their contact
# heads keep the three-to-one ratio.
set ota_segment_l 10           ;# longest resistor segment
set ota_ports {INP INN OUTP OUTM IB HOLD HOLDB VDD VSS}

# OTA
load kb_ota
reset_routes

# NMOS mirrors, interdigitated with both diodes at the centre
set y [channel ch0 0 {} {DA DB VCD VSS}]
set row_y [expr {$y + 2.0}]
set mirror_y $row_y
row_begin 0 $row_y ch0 ch1
dummy nmos dn1 $ota_mirror_w $ota_mirror_l VSS
mos nmos xnmta_1 $ota_copy_w $ota_mirror_l ZA DA VSS
mos nmos xnmtb_1 $ota_copy_w $ota_mirror_l ZB DB VSS
mos nmos xnmta_2 $ota_copy_w $ota_mirror_l ZA DA VSS
mos nmos xnmp $ota_mirror_w $ota_mirror_l YP DA VSS
mos nmos xnmb $ota_mirror_w $ota_mirror_l DB DB VSS
mos nmos xnma $ota_mirror_w $ota_mirror_l DA DA VSS
mos nmos xnmm $ota_mirror_w $ota_mirror_l YM DB VSS
mos nmos xnmtb_2 $ota_copy_w $ota_mirror_l ZB DB VSS
mos nmos xnmta_3 $ota_copy_w $ota_mirror_l ZA DA VSS
mos nmos xnmtb_3 $ota_copy_w $ota_mirror_l ZB DB VSS
dummy nmos dn2 $ota_mirror_w $ota_mirror_l VSS
mos nmos xnd $ota_vcd_w $ota_vcd_l VCD VCD VSS
tie_strip p VSS 0 [expr {$y + 0.5}] $row(x) [expr {$y + 0.8}]
set resistor_x $row(x)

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
tie_strip p VSS 0 [expr {$y + 0.5}] $row(x) [expr {$y + 0.8}]
set resistor_x [expr {max($resistor_x, $row(x)) + 1.0}]
set nmos_top [expr {$row_y + $ota_cascode_w + 0.8}]

# Resistors, upright beside both NMOS rows
row_begin $resistor_x $mirror_y ch0 ch2
resistor rppd xrta $ota_resistor_w $ota_turn_r_l $ota_segment_l VDD RTA
resistor rppd xrp $ota_resistor_w $ota_out_r_l $ota_segment_l VDD RP
resistor rppd xrd $ota_resistor_w $ota_degeneration_l $ota_segment_l SA SB
resistor rppd xrm $ota_resistor_w $ota_out_r_l $ota_segment_l VDD RM
resistor rppd xrtb $ota_resistor_w $ota_turn_r_l $ota_segment_l VDD RTB
if {$row(top) > $nmos_top} {
    error "kb_ota: the resistors reach into the channel above the NMOS rows"
}

# PMOS input pair, common centroid A B B A
# XMA and XMB sit in wells of their own with the bulk on the source, so
# side A takes the two outer wells and side B the middle one.
set y [channel ch2 $nmos_top {TA TB OUTP OUTM ZA ZB YP YM VSS INP INN SA SB VDD RTA RTB RP RM} {INP INN SA}]
set well_y [expr {$y - 0.3}]
set row_y [expr {$y + 2.0}]
row_begin 0 $row_y ch2 ch3
well_begin
well_tap SA $ota_pair_w
dummy pmos dpa_1 $ota_pair_w $ota_pair_l SA
mos pmos xma_1 $ota_pair_w $ota_pair_l DA INP SA
mos pmos xma_2 $ota_pair_w $ota_pair_l DA INP SA
well_end $well_y
skip 2.0
well_begin
well_tap SB $ota_pair_w
foreach k {1 2 3 4} {
    mos pmos xmb_$k $ota_pair_w $ota_pair_l DB INN SB
}
well_end $well_y
skip 2.0
well_begin
mos pmos xma_3 $ota_pair_w $ota_pair_l DA INP SA
mos pmos xma_4 $ota_pair_w $ota_pair_l DA INP SA
dummy pmos dpa_2 $ota_pair_w $ota_pair_l SA
well_tap SA $ota_pair_w
well_end $well_y
set well_x $row(x)

# PMOS bias units, common centroid
set y [channel ch3 [expr {$row(top) + 0.8}] {DA DB SA SB} {IB VDD}]
set well_y $y
set row_y [expr {$y + 2.0}]
row_begin 0 $row_y ch3 ch4
dummy pmos dp1 $ota_bias_w $ota_bias_l VDD
foreach {name drain} {
    xta_1 SA  xtb_1 SB  xpb_1 IB  xtb_2 SB  xpc VCD
    xta_2 SA  xpb_2 IB  xta_3 SA  xtb_3 SB
} {
    mos pmos $name $ota_bias_w $ota_bias_l $drain IB VDD
}
dummy pmos dp2 $ota_bias_w $ota_bias_l VDD
tie_strip n VDD 0 [expr {$y + 0.5}] $row(x) [expr {$y + 0.8}]
set well_x [expr {max($well_x, $row(x))}]

# PMOS turnarounds and output sources, interdigitated
set y [channel ch4 [expr {$row(top) + 0.3}] {SA SB IB VCD VDD} {TA TB VDD}]
set row_y [expr {$y + 2.0}]
row_begin 0 $row_y ch4 ch5
dummy pmos dp3 $ota_turn_w $ota_turn_l VDD
mos pmos xpta_1 $ota_turn_w $ota_turn_l TA TA RTA
mos pmos xptb_1 $ota_turn_w $ota_turn_l TB TB RTB
mos pmos xpta_2 $ota_turn_w $ota_turn_l TA TA RTA
mos pmos xpom $ota_turn_w $ota_turn_l OUTM TA RM
mos pmos xpop $ota_turn_w $ota_turn_l OUTP TB RP
mos pmos xptb_2 $ota_turn_w $ota_turn_l TB TB RTB
mos pmos xpta_3 $ota_turn_w $ota_turn_l TA TA RTA
mos pmos xptb_3 $ota_turn_w $ota_turn_l TB TB RTB
dummy pmos dp4 $ota_turn_w $ota_turn_l VDD
tie_strip n VDD 0 [expr {$y + 0.5}] $row(x) [expr {$y + 0.8}]
set well_x [expr {max($well_x, $row(x))}]
rect nwell -1.0 [expr {$well_y - 0.3}] [expr {$well_x + 0.5}] [expr {$row(top) + 0.5}]
set top [channel ch5 [expr {$row(top) + 0.8}] {TA TB RTA RTB OUTM OUTP RM RP VDD} {}]
set top [expr {$top + 1.0}]

set spine [route -2.0 $ota_ports $top]
label_spines $spine $ota_ports $top
select top cell
set ota_top $top
set ota_spine $spine
set ota_box [box values]

# FOLLOWER SIZES
set cf_sink_w 32               ;# XNA1, XNA2, XNO1-5
set cf_sink_l 4
set cf_reference_w 12          ;# XN0
set cf_dump_w 2                ;# XND
set cf_cascode_w 8             ;# XKA1, XKA2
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
set cf_segment_l 40            ;# longest resistor segment
set cf_filter_cap 44.7         ;# XCF
set cf_zero_cap 40             ;# XCZ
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
    xno1 S SO  xna1 DA SA  xno2 S SO  xno3 S SO  xno4 S SO  xna2 DA SA  xno5 S SO
} {
    mos nmos $name $cf_sink_w $cf_sink_l $drain NY $source
}
dummy nmos dn2 $cf_sink_w $cf_sink_l VSS
mos nmos xn0 $cf_reference_w $cf_sink_l NY NY S0
mos nmos xnd $cf_dump_w $cf_sink_l DUMP DUMP VSS
tie_strip p VSS 0 [expr {$y + 0.5}] $row(x) [expr {$y + 0.8}]
tie_strip p VSS 0 [expr {$row(top) + 0.6}] $row(x) [expr {$row(top) + 0.9}]
set resistor_x $row(x)

# NMOS cascodes and switches
set y [channel ch1 [expr {$row(top) + 1.2}] {S SO DA SA NY S0 DUMP VSS} {NX VSS PDXB HOLDB HOLD PDX}]
set row_y [expr {$y + 2.0}]
row_begin 0 $row_y ch1 ch2
dummy nmos dn3 $cf_cascode_w $cf_cascode_l VSS
mos nmos xka1 $cf_cascode_w $cf_cascode_l AC NX DA
mos nmos xka2 $cf_cascode_w $cf_cascode_l AC NX DA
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
set resistor_x [expr {max($resistor_x, $row(x)) + 1.0}]
set nmos_top [expr {$row(top) + 1.2}]

# Resistors, upright beside both NMOS rows, the sink units interleaved
row_begin $resistor_x $sink_y ch0 ch2
resistor rppd xr0 $cf_resistor_w $cf_reference_r_l $cf_segment_l S0 VSS
foreach {name net} {xro1 SO  xra1 SA  xro2 SO  xro3 SO  xro4 SO  xra2 SA  xro5 SO} {
    resistor rppd $name $cf_resistor_w $cf_sink_r_l $cf_segment_l $net VSS
}
resistor rppd xrz $cf_zero_r_w $cf_zero_r_l $cf_segment_l A AZ
skip 1.0
# XRF is drawn as straight segments with the meander's whole length.
set length [expr {($cf_filter_r_bends + 1) * $cf_filter_r_l + $cf_filter_r_bends * $rhigh_bend_l}]
resistor rhigh xrf $cf_filter_r_w $length $cf_segment_l IB VG
if {$row(top) > $nmos_top} {
    error "kb_cf: the resistors reach into the channel above the NMOS rows"
}

# PMOS shunt and copy units, bias, bypass and power-down switches
set y [channel ch2 $nmos_top {AC DA NX NY A S OUTC DUMP IB VG VSS IN SO SA S0 AZ} {A VDD IB HOLDB PDXB}]
set well_y $y
set row_y [expr {$y + 2.0}]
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
tie_strip n VDD 0 [expr {$y + 0.5}] $row(x) [expr {$y + 0.8}]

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
tie_strip n VDD 0 [expr {$y + 0.5}] $row(x) [expr {$y + 0.8}]
rect nwell -1.0 [expr {$well_y - 0.3}] [expr {$well_x + 0.5}] [expr {$row(top) + 0.5}]

# Gate filter and compensation capacitors
set y [channel ch4 [expr {$row(top) + 0.8}] {S C A INS VDD} {VG AZ VDD}]
row_begin 0 [expr {$y + 4.0}] ch4 none
mim xcf $cf_filter_cap VG VDD
mim xcz $cf_zero_cap AZ VDD
set top [expr {$row(top) + 1.0}]

set spine [route -2.0 $cf_ports $top]
label_spines $spine $cf_ports $top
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
tie_strip n VDD 0 [expr {$y + 0.5}] $row(x) [expr {$y + 0.8}]
rect nwell -1.0 [expr {$well_y - 0.3}] [expr {$row(x) + 0.5}] [expr {$row(top) + 0.5}]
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
set c2_units 15                ;# C2 on N2
set cap_side 22.3              ;# cap_cmim unit, 0.75 pF
set cap_pitch 25.0             ;# leaves 1.64 um between TopMetal1 plates
set track_width_top 2.0        ;# TopMetal2 feed over every inner column
set track_offset 5.0           ;# feed distance from the column centre
set strap_width 4.0            ;# TopMetal1 strap between dummies

# CAPACITOR ARRAY
load kb_caps

# ARRAY GRID
# The smallest grid, at most three times as wide as high, that holds both
# capacitors with point symmetry. Only an odd by odd grid has a centre cell,
# and it takes the one odd count.
proc pick_grid {n1 n2} {
    for {set cells [expr {$n1 + $n2}]} {$cells < 200} {incr cells} {
        for {set rows 1} {$rows * $rows <= $cells} {incr rows} {
            if {$cells % $rows} continue
            set cols [expr {$cells / $rows}]
            if {$cols > 3 * $rows} continue
            set filler [expr {$cells - $n1 - $n2}]
            set odd [expr {($n1 % 2) + ($n2 % 2) + ($filler % 2)}]
            if {$odd != ($cols % 2) * ($rows % 2)} continue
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
# A column carries a TopMetal2 feed for each capacitor that has units in it,
# from the bus only as far as its last unit, to keep N1 and N2 from running
# over each other's plates. N1 leaves below the array, N2 above.
set bus_y(N1) [expr {$array_y1 - 2.0 * $track_width_top}]
set bus_y(N2) [expr {$array_y2 + 2.0 * $track_width_top}]
set side(N1) -1
set side(N2) 1
set fed(N1) {}
set fed(N2) {}
for {set i 1} {$i < $all_cols - 1} {incr i} {
    set x [lindex $centre($i,0) 0]
    foreach net {N1 N2} {
        set ys {}
        for {set j 1} {$j < $all_rows - 1} {incr j} {
            if {$unit($i,$j) eq $net} {
                lappend ys [lindex $centre($i,$j) 1]
            }
        }
        if {$ys eq ""} continue
        set ys [lsort -real $ys]
        set feed_x [expr {$x + $side($net) * $track_offset}]
        set end [expr {$net eq "N1" ? [lindex $ys end] : [lindex $ys 0]}]
        wire metal7 $track_width_top $feed_x $bus_y($net) $feed_x $end
        foreach y $ys {
            via via6 $feed_x $y
        }
        lappend fed($net) $feed_x
    }
}
foreach net {N1 N2} {
    set fed($net) [lsort -real $fed($net)]
    wire metal7 $track_width_top [lindex $fed($net) 0] $bus_y($net) [lindex $fed($net) end] $bus_y($net)
}

# Links to the core channel
# N2 comes down the right side on TopMetal2. Each link ends on a Metal4 pad
# below the array, from which the core drops to its channel.
set right_x [expr {$array_x2 + 3.0}]
set link_y [expr {$array_y1 - 2.0 * $track_width_top}]
wire metal7 $track_width_top [lindex $fed(N2) end] $bus_y(N2) $right_x $bus_y(N2)
wire metal7 $track_width_top $right_x $bus_y(N2) $right_x $link_y
set cap_link(N1) [list [lindex $fed(N1) 0] $link_y]
set cap_link(N2) [list $right_x $link_y]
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
set block_gap 8.0              ;# between neighbouring blocks
set channel_gap 3.0            ;# between the blocks and the core channel
set array_gap 4.0              ;# between the core channel and the array links
set supply_width 1.0           ;# VDDO track, 40 uA from the switch to both OTAs
set core_nets {VSS VDD VDDO N1 N2 IN OUT VSG IBF1 IBF2 IBC PDX PDXB HOLD HOLDB}
set core_ports {IN OUT VSG IBF1 IBF2 IBC PDX PDXB HOLD HOLDB VDD VSS}

# CORE
load kb_core
reset_routes

# Places a block's cell with its lower left corner at x y and returns its
# offset from the cell's own coordinates.
proc place {cell name x y bounds} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    identify $name
    select cell $name
    lassign [box values] x1 y1
    select clear
    return [list [expr {$x1 - [lindex $bounds 0]}] [expr {$y1 - [lindex $bounds 1]}]]
}

set blocks {
    xcf   kb_cf  {IN IN INS IN OUTC N1 IB IBC PDX PDX PDXB PDXB HOLD HOLD HOLDB HOLDB VDD VDD VSS VSS}
    xota1 kb_ota {INP N1 INN VSG OUTP N2 OUTM N1 IB IBF1 HOLD HOLD HOLDB HOLDB VDD VDDO VSS VSS}
    xswo  kb_swo {VDDO VDDO PDX PDX VDD VDD}
    xota2 kb_ota {INP N2 INN VSG OUTP OUT OUTM N1 IB IBF2 HOLD HOLD HOLDB HOLDB VDD VDDO VSS VSS}
}
set block_box(kb_cf) $cf_box
set block_box(kb_ota) $ota_box
set block_spine(kb_cf) $cf_spine
set block_spine(kb_ota) $ota_spine
set block_top(kb_cf) $cf_top
set block_top(kb_ota) $ota_top
set block_box(kb_swo) $swo_box
set block_spine(kb_swo) $swo_spine
set block_top(kb_swo) $swo_top

set x 0.0
set channel_y 0.0
foreach {name cell nets} $blocks {
    lassign [place $cell $name $x 0 $block_box($cell)] dx dy
    foreach {port net} $nets {
        lappend drops [list $net [expr {$dx + [dict get $block_spine($cell) $port]}] [expr {$dy + $block_top($cell)}]]
    }
    lassign $block_box($cell) x1 y1 x2 y2
    set x [expr {$x + $x2 - $x1 + $block_gap}]
    set channel_y [expr {max($channel_y, $dy + $block_top($cell))}]
}
set core_x2 [expr {$x - $block_gap}]

# Core channel
set y [expr {$channel_y + $channel_gap}]
foreach net $core_nets {
    set core_width($net) [expr {$net eq "VDDO" ? $supply_width : $track_width}]
    set extra [expr {($core_width($net) - $track_width) / 2.0}]
    set y [expr {$y + $extra}]
    set core_track($net) $y
    set y [expr {$y + $extra + $track_pitch}]
}

# Array above the channel, centred over the blocks
lassign $caps_box x1 y1 x2 y2
set ax [expr {($core_x2 - ($x2 - $x1)) / 2.0}]
set ay [expr {$y + $array_gap}]
lassign [place kb_caps xcaps $ax $ay $caps_box] dx dy
foreach net {N1 N2 VSS} {
    lassign $cap_link($net) cx cy
    lappend drops [list $net [expr {$dx + $cx}] [expr {$dy + $cy}]]
}

# Drops on Metal4, each to its net's track
foreach item $drops {
    lassign $item net x y
    foreach other $drops {
        lassign $other other_net other_x
        if {$other_net ne $net && abs($other_x - $x) < 0.7} {
            error "kb_core: drops for $net and $other_net are too close at x = $x"
        }
    }
    wire metal4 $spine_width $x $y $x $core_track($net)
    via via3 $x $core_track($net) {*}$sideways
    lappend core_span($net) $x
}
foreach net $core_nets {
    set xs [lsort -real $core_span($net)]
    set x2 [expr {max([lindex $xs end], [lindex $xs 0] + $least_track)}]
    wire metal3 $core_width($net) [lindex $xs 0] $core_track($net) $x2 $core_track($net)
}

# PORTS
foreach net $core_ports {
    set x [lindex [lsort -real $core_span($net)] 0]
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
puts [format "kb_core: core %.1f x %.1f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]

# OUTPUT
gds write build/layout/kb_core_magic.gds
quit -noprompt
