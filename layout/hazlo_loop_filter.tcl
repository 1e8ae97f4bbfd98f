# ------------------------------------------------------------------------------
# hazlo_loop_filter.tcl   Magic layout of the HAZLO loop filter
# ------------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/hazlo_loop_filter.tcl
# The P half is drawn at x < 0 and the N half is its mirror image. Side-aware
# shapes take u, the distance from the axis, and y. All sizes are in um.

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
# Every QFG device is two equal units of two fingers, so W = 4 * finger width.
set qfg1_finger_w  10.0
set qfg1_l          5.0
set qfg2_finger_w   5.0
set qfg2_l          2.0

# Each QFG input is two units of (side / 2) x side on the gate's own plate.
# The second-stage side is trimmed up from 8.3 um so that, with the wiring of
# the drawn arrays, its coupling w equals that of the first stage.
set cin1_side      19.0
set cin2_side       8.8

# State capacitors as split x split square units
set c1_side        54.5
set c1_split        2
set c2_side        64.0
set c2_split        3

set reset_w         0.42
set reset_l         0.5
set mirror1_w       2.0
set mirror1_l      20.0
set mirror2_w       4.0
set mirror2_l       2.0
set hold_w          0.42
set hold_l          0.15
set tie0_w          4.0
set tie_w           1.0
set tie_l           0.15

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
set track_pitch     1.0
set channel         2.2
set cluster_gap     1.4
set bus_pitch       2.2
set gate_pitch      1.2
set bus_nets        {IN IT10 IT20 IT21 X1 X2 AVSS}
set qfg_gates       {G00 G10B G10O G20B G20O G21B G21O}

# Input clusters, bottom to top: gate, A input, B input (the reset switch's
# node, so that every switch is fed from a B line)
set stage2_rows {
    {G21O X1   IT21}
    {G21B X2   IT21}
    {G20O IN   IT20}
    {G20B X2   IT20}
}
set stage1_rows {
    {G10O IN   IT10}
    {G10B X1   IT10}
    {G00  AVSS IN}
}

# Transistor arrays: gate, drain net for each device of one half
set stage1_devices {{G00 IN} {G10B IT10} {G10O M10}}
set stage2_devices {{G20B IT20} {G20O M2} {G21B IT21} {G21O M2}}

set root [pwd]
file mkdir build/layout
drc off
snap internal

# ------------------------------------------------------------------------------
# Drawing procedures
# ------------------------------------------------------------------------------
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# Magic's internal unit is 5 nm
proc area {x0 y0 x1 y1} {
    set left   [expr {round(min($x0, $x1) * 200.0)}]
    set right  [expr {round(max($x0, $x1) * 200.0)}]
    set bottom [expr {round(min($y0, $y1) * 200.0)}]
    set top    [expr {round(max($y0, $y1) * 200.0)}]
    box values $left $bottom $right $top
}

proc rect {layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Side-aware forms: u is measured outward from the axis
proc x_of {u} {
    return [expr {$::side * $u}]
}

proc srect {layer u0 y0 u1 y1} {
    rect $layer [x_of $u0] $y0 [x_of $u1] $y1
}

# Via from metal level (0 is li) to the level above, with its pads
proc via {level x y} {
    set lower [lindex {locali metal1 metal2 metal3 metal4} $level]
    set upper [lindex {metal1 metal2 metal3 metal4 metal5} $level]
    set cut   [lindex {viali via1 via2 via3 via4} $level]
    square $lower $x $y [lindex {0.33 0.38 0.46 0.5 1.3} $level]
    square $upper $x $y [lindex {0.29 0.46 0.5 0.5 2.0} $level]
    square $cut $x $y [lindex {0.17 0.26 0.28 0.32 1.18} $level]
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

proc sstack {u y from to} {
    stack [x_of $u] $y $from $to
}

# Horizontal and vertical wires of a given width
proc hwire {layer u0 u1 y width} {
    set half [expr {$width / 2.0}]
    srect $layer $u0 [expr {$y - $half}] $u1 [expr {$y + $half}]
}

proc vwire {layer u y0 y1 width} {
    set half [expr {$width / 2.0}]
    srect $layer [expr {$u - $half}] $y0 [expr {$u + $half}] $y1
}

# Instance of a device cell. Flips: "" or "v"; the N half adds a mirror.
proc place {cell u y {flip ""}} {
    set orient [dict get {-1, {} -1,v v 1, h 1,v 180} "$::side,$flip"]
    box 0um 0um 0um 0um
    set x [grid [x_of $u]]
    set y [grid $y]
    if {$orient eq ""} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orient child 0 0 parent ${x}um ${y}um
    }
}

proc label_at {text layer u y} {
    area [expr {[x_of $u] - 0.1}] [expr {$y - 0.1}] [expr {[x_of $u] + 0.1}] [expr {$y + 0.1}]
    label $text c $layer
}

# Name of a net of the current half
proc net {stem} {
    if {$stem in {AVSS AVDD}} {
        return $stem
    }
    return "$stem[expr {$::side < 0 ? {P} : {N}}]"
}

# ------------------------------------------------------------------------------
# Devices from the kit's generators
# ------------------------------------------------------------------------------
proc device {name generator overrides} {
    load $name
    box values 0 0 0 0
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $overrides]
}

proc mos {name generator w l fingers top} {
    device $name $generator [list w $w l $l nf $fingers guard 0 topc $top botc [expr {1 - $top}]]
}

proc mim {name w l} {
    device $name sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]
}

# Terminal geometry of the generators' devices about their origin: strip
# centres, the diffusion's vertical span and the poly contact pads.
proc strip_x {l fingers k} {
    return [expr {($k - $fingers / 2.0) * ($l + 0.29)}]
}

proc diff_span {kind w top} {
    set shift [expr {$kind eq "p" ? 0.18 : 0.155}]
    if {$top} {
        return [list [expr {-$w / 2.0 - $shift}] [expr {$w / 2.0 - $shift}]]
    }
    return [list [expr {-$w / 2.0 + $shift}] [expr {$w / 2.0 + $shift}]]
}

proc pad_span {kind w top} {
    lassign [diff_span $kind $w $top] bottom top_edge
    set gap [expr {$kind eq "p" ? 0.205 : 0.16}]
    if {$top} {
        return [list [expr {$top_edge + $gap}] [expr {$top_edge + $gap + 0.23}]]
    }
    return [list [expr {$bottom - $gap - 0.23}] [expr {$bottom - $gap}]]
}

set cin1_w [grid [expr {$cin1_side / 2.0}]]
set cin2_w [grid [expr {$cin2_side / 2.0}]]
set c1_unit [grid [expr {$c1_side / $c1_split}]]
set c2_unit [grid [expr {$c2_side / $c2_split}]]

mos hazlo_lf_qfg1    sky130_fd_pr__nfet_01v8 $qfg1_finger_w $qfg1_l 2 0
mos hazlo_lf_qfg2    sky130_fd_pr__nfet_01v8 $qfg2_finger_w $qfg2_l 2 0
mos hazlo_lf_reset   sky130_fd_pr__nfet_01v8 $reset_w $reset_l 1 1
mos hazlo_lf_mirror1 sky130_fd_pr__pfet_01v8 $mirror1_w $mirror1_l 2 1
mos hazlo_lf_mirror2 sky130_fd_pr__pfet_01v8 $mirror2_w $mirror2_l 2 1
mos hazlo_lf_holdn   sky130_fd_pr__nfet_01v8 $hold_w $hold_l 1 1
mos hazlo_lf_holdp   sky130_fd_pr__pfet_01v8 $hold_w $hold_l 1 1
mos hazlo_lf_tie0n   sky130_fd_pr__nfet_01v8 $tie0_w $tie_l 1 1
mos hazlo_lf_tie0p   sky130_fd_pr__pfet_01v8 $tie0_w $tie_l 1 1
mos hazlo_lf_tien    sky130_fd_pr__nfet_01v8 $tie_w $tie_l 1 1
mos hazlo_lf_tiep    sky130_fd_pr__pfet_01v8 $tie_w $tie_l 1 1
mim hazlo_lf_cin1 $cin1_w $cin1_side
mim hazlo_lf_cin2 $cin2_w $cin2_side
mim hazlo_lf_c1 $c1_unit $c1_unit
mim hazlo_lf_c2 $c2_unit $c2_unit

load hazlo_loop_filter

# Rings of substrate or well taps, from the kit's guard ring routine. Vias
# give the percentage of each side that is strapped on m1.
proc tap_ring {kind x0 y0 x1 y1 {vias {viagb 100 viagt 100 viagl 70 viagr 70}}} {
    set types [dict get {p {psd psc psub} n {nsd nsc nwell}} $kind]
    lassign $types diffusion contact well
    set rules [dict merge $sky130::ruleset \
        [list plus_diff_type $diffusion plus_contact_type $contact sub_type $well full_metal 1] \
        $vias]
    area [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}] [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]
    sky130::guard_ring [expr {abs($x1 - $x0)}] [expr {abs($y1 - $y0)}] $rules
}

# ------------------------------------------------------------------------------
# Floorplan across the axis
# ------------------------------------------------------------------------------
proc ring_half {count l} {
    return [expr {($count + 0.5) * (2 * $l + 1.3) + $l + 1.435}]
}

# A G10 mirror device starts 1 um from the axis; its well ring is 1.3 um out.
set mirror_u    [expr {$mirror1_l + 1.435}]
set well_ring_u [expr {2 * $mirror1_l + 3.17}]
set stage1_ring [ring_half [llength $stage1_devices] $qfg1_l]
set stage2_ring [ring_half [llength $stage2_devices] $qfg2_l]
set supply_u    [expr {max($stage1_ring, $stage2_ring, $well_ring_u) + 1.0}]
set band_u      [expr {$supply_u + 1.0}]

set exit_u [dict create M10 [expr {$band_u + 0.5}] M2 [expr {$band_u + 1.5}]]
set bus_index 0
foreach stem $bus_nets {
    dict set exit_u $stem [expr {$band_u + 3.5 + $bus_index * $bus_pitch}]
    incr bus_index
}
set bus_end [expr {[dict get $exit_u AVSS] + 0.7}]
set gate_index 0
foreach gate $qfg_gates {
    dict set exit_u $gate [expr {$bus_end + 1.8 + $gate_index * $gate_pitch}]
    incr gate_index
}
set array_u [expr {[dict get $exit_u [lindex $qfg_gates end]] + 2.5}]

# Heights of the input arrays, with a dummy row below and above, fix the rest
set cin1_height [expr {$cin1_side + 0.4}]
set cin2_height [expr {$cin2_side + 0.4}]
set stage1_count [expr {[llength $stage1_rows] + 2}]
set stage2_count [expr {[llength $stage2_rows] + 2}]
set stage2_base 0.0
set stage1_base [expr {$stage2_base + $stage2_count * ($cin2_height + $channel)}]
set stage2_centre [expr {$stage2_base + ($stage2_count * $cin2_height + ($stage2_count - 1) * $channel) / 2.0}]
set stage1_centre [expr {$stage1_base + ($stage1_count * $cin1_height + ($stage1_count - 1) * $channel) / 2.0}]

# Connection heights by net, for the buses drawn last: {y level}
proc connect {stem y level} {
    lappend ::points($stem,$::side) [list $y $level]
}

# ------------------------------------------------------------------------------
# QFG transistor arrays
# ------------------------------------------------------------------------------
# Two rows in common centroid: device k of the P half sits at slot k + 1 of
# the top row and at the mirrored slot of the bottom row, and the N half is
# the mirror image. Gates meet on tracks in the channel between the rows,
# drains on tracks above and below. Tracks run P devices reversed, then N
# devices, so that the two gates of a P and N pair have mirrored neighbours.
# The rows are too tall for the ring alone to hold every point of diffusion
# within 15 um of a tap (LU.2), hence the tap along the channel.

# Gate track t from the channel's centre; the middle gap holds the tap
proc track_offset {count t} {
    set middle [expr {$t < $count ? 0.4 : -0.4}]
    return [expr {($count - 0.5 - $t) * $::track_pitch + $middle}]
}

proc qfg_array {cell w l devices centre} {
    global track_pitch exit_u
    set count [llength $devices]
    set pitch [expr {2 * $l + 1.3}]
    set strip [expr {$l + 0.29}]
    lassign [diff_span n $w 0] diff_low diff_high
    lassign [pad_span n $w 0] pad_low pad_high

    set top_row [expr {$centre + [track_offset $count 0] + 0.7 - $pad_low}]
    set top_edge [expr {$top_row + $diff_high}]
    set ring_top [expr {$top_edge + 0.7 + (2 * $count - 1) * $track_pitch + 1.0}]
    set ring_u [ring_half $count $l]
    tap_ring p [expr {-$ring_u}] [expr {2 * $centre - $ring_top}] $ring_u $ring_top

    # tap on li along the channel's middle, under the gate stubs
    area 0 $centre 0 $centre
    sky130::draw_contact [expr {2 * $ring_u}] 0 0 0.08 0.17 psd psc locali horz

    foreach side {-1 1} {
        set ::side $side
        foreach sign {1 -1} flip {"" v} {
            set row_y [expr {$centre + $sign * ($top_row - $centre)}]
            set edge [expr {$row_y + $sign * $diff_high}]
            set pad_far [expr {$row_y + $sign * $pad_low}]
            set pad_near [expr {$row_y + $sign * $pad_high}]
            set ring [expr {$centre + $sign * ($ring_top - $centre)}]

            # dummy, every terminal on the ring
            set u [expr {($count + 0.5) * $pitch}]
            place $cell $u $row_y $flip
            foreach k {0 1 2} {
                vwire metal1 [expr {$u + [strip_x $l 2 $k]}] $edge $ring 0.23
            }
            srect metal1 [expr {$u - $strip - 0.115}] $pad_far [expr {$u + $strip + 0.115}] [expr {$row_y + $sign * ($diff_low + 0.3)}]

            set k 0
            foreach device $devices {
                lassign $device gate drain
                set track [expr {$side < 0 ? $count - 1 - $k : $count + $k}]
                set gate_y [expr {$centre + [track_offset $count $track]}]
                set drain_y [expr {$centre + $sign * ($top_edge - $centre + 0.7 + $track * $track_pitch)}]
                set u [expr {$sign * ($count - $k - 0.5) * $pitch}]
                place $cell $u $row_y $flip

                # the two rows' stubs at one slot cross the channel side by side
                set stub [expr {$u - $sign * $side}]
                srect metal1 [expr {$u - 0.2}] $pad_far [expr {$u + 0.2}] $pad_near
                vwire metal1 $stub $pad_far $gate_y 0.3
                sstack $stub $gate_y 1 2

                vwire metal1 $u $edge $drain_y 0.23
                sstack $u $drain_y 1 2
                hwire metal2 [expr {$u - 0.23}] [dict get $exit_u $drain] $drain_y 0.3
                connect $drain $drain_y 2

                foreach end {0 2} {
                    vwire metal1 [expr {$u + [strip_x $l 2 $end]}] $edge $ring 0.23
                }
                if {$sign < 0} {
                    hwire metal2 [expr {$stub - 0.23}] [dict get $exit_u $gate] $gate_y 0.3
                    set ::gate_exit($gate,$side) $gate_y
                    lappend ::exit_heights $gate_y
                }
                incr k
            }
        }
    }
    return [list $ring_top [expr {2 * $centre - $ring_top}]]
}

lassign [qfg_array hazlo_lf_qfg1 $qfg1_finger_w $qfg1_l $stage1_devices $stage1_centre] stage1_top stage1_bottom
lassign [qfg_array hazlo_lf_qfg2 $qfg2_finger_w $qfg2_l $stage2_devices $stage2_centre] stage2_top stage2_bottom

# Rings to the ground bus: S1 at its top side, S2 at its bottom side
foreach side {-1 1} {
    set ::side $side
    foreach {y ring} [list $stage1_top $stage1_ring $stage2_bottom $stage2_ring] {
        sstack [expr {$ring - 1.0}] $y 1 2
        hwire metal2 [expr {$ring - 1.0}] [dict get $exit_u AVSS] $y 0.3
        connect AVSS $y 2
    }
}

# ------------------------------------------------------------------------------
# G10 and state-2 mirrors, between the transistor arrays
# ------------------------------------------------------------------------------
# Each G10 mirror side is one two-finger device whose middle diffusion is the
# node between the two series transistors: AVDD, S10, then M10 (diode) or X1.
# Gate vias sit on the top edge of the poly contacts, clear of the middle
# diffusion's metal.
set well_bottom [expr {$stage2_top + 2.6}]
set well_top    [expr {$stage1_bottom - 3.3}]
set output_y    [expr {$well_top - 11.7}]
set diode_y     [expr {$output_y + 5.0}]
set mirror2_y   [expr {$well_bottom + 15.5}]
set mirror2_u   [expr {$well_ring_u - 7.0}]

tap_ring n [expr {-$well_ring_u}] $well_bottom $well_ring_u $well_top
rect nwell [expr {-$well_ring_u - 0.7}] [expr {$well_bottom - 0.7}] [expr {$well_ring_u + 0.7}] [expr {$well_top + 0.7}]

lassign [diff_span p $mirror1_w 1] m1_low m1_high
lassign [pad_span p $mirror1_w 1] m1_pad_low m1_pad_high
lassign [diff_span p $mirror2_w 1] m2_low m2_high
lassign [pad_span p $mirror2_w 1] m2_pad_low m2_pad_high
set m1_strip [expr {$mirror1_l + 0.29}]
set m2_strip [expr {$mirror2_l + 0.29}]

foreach side {-1 1} {
    set ::side $side
    foreach y [list $output_y $diode_y] {
        place hazlo_lf_mirror1 $mirror_u $y
        srect metal1 [expr {$mirror_u - 0.2}] [expr {$y + $m1_pad_low}] [expr {$mirror_u + 0.2}] [expr {$y + $m1_pad_high}]
        sstack $mirror_u [expr {$y + $m1_pad_high + 0.05}] 1 2
        hwire metal1 [expr {$mirror_u + $m1_strip}] $well_ring_u [expr {$y + ($m1_low + $m1_high) / 2}] 0.3
    }
    set inner [expr {$mirror_u - $m1_strip}]
    set gate_y [expr {$diode_y + $m1_pad_high + 0.05}]
    srect metal1 [expr {$inner - 0.115}] [expr {$diode_y + $m1_high - 0.1}] [expr {$inner + 0.4}] [expr {$diode_y + $m1_pad_high}]
    vwire metal2 $mirror_u [expr {$output_y + $m1_pad_high + 0.05}] $gate_y 0.3
    hwire metal2 $mirror_u [dict get $exit_u M10] $gate_y 0.3
    connect M10 $gate_y 2

    # output into state 1
    set y [expr {$output_y + $m1_low - 1.0}]
    vwire metal1 $inner [expr {$output_y + $m1_low + 0.1}] $y 0.23
    sstack $inner $y 1 2
    hwire metal2 $inner [dict get $exit_u X1] $y 0.3
    connect X1 $y 2

    # state-2 mirror: M2 (diode), AVDD, X2
    set y $mirror2_y
    place hazlo_lf_mirror2 $mirror2_u $y
    set outer [expr {$mirror2_u + $m2_strip}]
    set inner [expr {$mirror2_u - $m2_strip}]
    srect metal1 [expr {$mirror2_u - 0.2}] [expr {$y + $m2_pad_low}] [expr {$mirror2_u + 0.2}] [expr {$y + $m2_pad_high}]
    srect metal1 [expr {$outer - 0.4}] [expr {$y + $m2_high - 0.1}] [expr {$outer + 0.115}] [expr {$y + $m2_pad_high}]
    set gate_y [expr {$y + $m2_pad_high + 0.05}]
    sstack $mirror2_u $gate_y 1 2
    hwire metal2 $mirror2_u [dict get $exit_u M2] $gate_y 0.3
    connect M2 $gate_y 2
    vwire metal1 $mirror2_u [expr {$y + $m2_low + 0.1}] [expr {$y + $m2_low - 0.95}] 0.23
    hwire metal1 $mirror2_u $well_ring_u [expr {$y + $m2_low - 0.8}] 0.3
    vwire metal1 $inner [expr {$y + $m2_low + 0.1}] [expr {$y + $m2_low - 1.6}] 0.23
    sstack $inner [expr {$y + $m2_low - 1.6}] 1 2
    hwire metal2 $inner [dict get $exit_u X2] [expr {$y + $m2_low - 1.6}] 0.3
    connect X2 [expr {$y + $m2_low - 1.6}] 2

    # well ring to the supply strap
    hwire metal1 [expr {$well_ring_u - 1.0}] $supply_u $well_top 0.3
}

# ------------------------------------------------------------------------------
# State holds and ties, above the first-stage array
# ------------------------------------------------------------------------------
# Rows of one tie across the axis with a hold on each side. NMOS rows take
# TIE, PMOS rows TIEB; every row's hold pair ties its state to VS.
set hold_u   4.0
set vs_u     [expr {$hold_u + 1.0}]
set join_u   [expr {$hold_u + 2.0}]
set line_u   [expr {$hold_u + 2.3}]
set hold_rows {
    {n hazlo_lf_tie0n tie0_w IN  0}
    {n hazlo_lf_tien  tie_w  X2  1}
    {n hazlo_lf_tien  tie_w  X1  1}
    {p hazlo_lf_tie0p tie0_w IN  0}
    {p hazlo_lf_tiep  tie_w  X2  1}
    {p hazlo_lf_tiep  tie_w  X1  1}
}

set y_next [expr {$stage1_top + 0.8}]
set gate_lines {}
foreach row $hold_rows {
    lassign $row kind cell width stem held
    set w [set $width]
    lassign [diff_span $kind $w 1] low high
    lassign [pad_span $kind $w 1] pad_low pad_high
    set hold_w_low [lindex [diff_span $kind $hold_w 1] 0]
    if {$kind eq "p" && ![info exists well_base]} {
        set well_base [expr {$y_next + 0.6}]
        set y_next [expr {$y_next + 2.2}]
    }
    set lowest [expr {$held ? min($low - 0.85, $hold_w_low - 1.3) : $low - 0.85}]
    set y [expr {$y_next - $lowest}]
    set bar_y [expr {$y + $low - 0.55}]
    set line_y [expr {$y + $pad_high + 0.45}]
    set y_next [expr {$line_y + 0.65}]
    lappend gate_lines $kind $line_y

    set ::side -1
    place $cell 0 $y
    vwire metal1 0 [expr {$y + $pad_low}] [expr {$line_y + 0.15}] 0.25
    rect metal1 [expr {-$line_u}] [expr {$line_y - 0.15}] $line_u [expr {$line_y + 0.15}]
    foreach side {-1 1} {
        set ::side $side
        set tie_strip [expr {-[strip_x $tie_l 1 0]}]
        set hold_strip [expr {-[strip_x $hold_l 1 0]}]
        vwire metal1 $tie_strip [expr {$y + $low + 0.1}] [expr {$bar_y - 0.15}] 0.23
        sstack $join_u $line_y 1 2
        if {$held} {
            set hold_y [expr {$y + $low - $hold_w_low}]
            if {$kind eq "n"} {
                place hazlo_lf_holdn $hold_u $hold_y
            } else {
                place hazlo_lf_holdp $hold_u $hold_y
            }
            lassign [pad_span $kind $hold_w 1] hold_pad_low
            vwire metal1 $hold_u [expr {$hold_y + $hold_pad_low}] [expr {$line_y + 0.15}] 0.25
            set inner [expr {$hold_u - $hold_strip}]
            set outer [expr {$hold_u + $hold_strip}]
            vwire metal1 $inner [expr {$hold_y + $hold_w_low + 0.1}] [expr {$bar_y - 0.15}] 0.23
            hwire metal1 [expr {$tie_strip - 0.115}] [expr {$inner + 0.115}] $bar_y 0.3
            set vs_y [expr {$hold_y + $hold_w_low - 1.1}]
            vwire metal1 $outer [expr {$hold_y + $hold_w_low + 0.1}] $vs_y 0.23
            sstack $outer $vs_y 1 2
            hwire metal2 $outer $vs_u $vs_y 0.3
            lappend ::vs_heights $vs_y
            set tap_u [expr {$hold_u / 2.0}]
        } else {
            hwire metal1 [expr {$tie_strip - 0.115}] 1.6 $bar_y 0.3
            set tap_u 1.4
        }
        sstack $tap_u $bar_y 1 3
        hwire metal3 $tap_u [dict get $exit_u $stem] $bar_y 0.4
        connect $stem $bar_y 3
    }
}

# Well, tap ring and the joins of VS, TIE and TIEB
set well_top_y [expr {$y_next + 0.8}]
set top_ring_u [expr {$line_u + 1.0}]
tap_ring n [expr {-$top_ring_u}] $well_base $top_ring_u $well_top_y
rect nwell [expr {-$top_ring_u - 0.7}] [expr {$well_base - 0.7}] [expr {$top_ring_u + 0.7}] [expr {$well_top_y + 0.7}]
set vs_join [expr {$well_top_y + 1.2}]
set n_lines {}
set p_lines {}
foreach {kind y} $gate_lines {
    lappend ${kind}_lines $y
}
foreach side {-1 1} {
    set ::side $side
    vwire metal2 $vs_u [tcl::mathfunc::min {*}$vs_heights] $vs_join 0.3
    sstack $vs_u $vs_join 2 3
    vwire metal2 $join_u [lindex $n_lines 0] [lindex $n_lines end] 0.3
    vwire metal2 $join_u [lindex $p_lines 0] [lindex $p_lines end] 0.3
    hwire metal1 [expr {$top_ring_u - 1.0}] $supply_u $well_base 0.3
    vwire metal1 $supply_u [expr {$well_top - 0.15}] [expr {$well_base + 0.15}] 0.3
}
rect metal3 [expr {-$vs_u}] [expr {$vs_join - 0.25}] $vs_u [expr {$vs_join + 0.25}]

# ------------------------------------------------------------------------------
# QFG input arrays and reset switches
# ------------------------------------------------------------------------------
# Each cluster row holds one gate's two inputs as A B B A units on the gate's
# own bottom plate, between dummy columns; dummy rows close the array. The
# inputs leave on m4 lines in the channels (A above the row, B below) and go up
# to m5 at the inner edge. The gate line runs on m2 from its vertical in band
# G, under the row, to the reset switch outside, whose CLR stub turns away.
# Units are drawn as generated: the bottom-plate contact on the inner side,
# the capacitor's centre 0.73 um further out than the cell's.
# Each switch's body is its B net, so the switches of a column share one deep
# n-well, split by n-well walls into one p-well for each B net. The well's tap
# ring is strapped on m1 on its outer side only, where AVDD comes in, because
# the sources of the switches cross its other sides.
proc free_height {wanted low high} {
    foreach offset {0 2 -2 4 -4 6 -6 8 -8} {
        set y [expr {$wanted + $offset}]
        if {$y < $low || $y > $high} {
            continue
        }
        set clear 1
        foreach taken $::exit_heights {
            if {abs($taken - $y) < 1.0} {
                set clear 0
            }
        }
        if {$clear} {
            return $y
        }
    }
    error "no free height for a gate line near $wanted"
}

proc input_array {cell w l rows base} {
    global cluster_gap channel exit_u array_u
    set width [expr {$w + 1.86}]
    set height [expr {$l + 0.4}]
    set count [llength $rows]
    set inner {}
    foreach column {0 1 2 3 4 5} {
        set gaps [expr {$column == 0 ? 0 : ($column == 5 ? 2 : 1)}]
        lappend inner [expr {$array_u + $column * $width + $gaps * $cluster_gap}]
    }
    set outer_edge [expr {[lindex $inner 5] + $width}]
    set switch_u [expr {$outer_edge + 2.5}]
    set clear [expr {$l / 2.0 - 0.6}]
    set wells {}

    for {set r 0} {$r <= $count + 1} {incr r} {
        set bottom [expr {$base + $r * ($height + $channel)}]
        set top [expr {$bottom + $height}]
        set centre [expr {$bottom + $height / 2.0}]
        set cluster [expr {$r >= 1 && $r <= $count}]
        foreach column {0 1 2 3 4 5} {
            set u [expr {[lindex $inner $column] + $width / 2.0}]
            place $cell $u $centre
            if {!$cluster || $column in {0 5}} {
                # dummy: top plate onto its own bottom-plate contact
                srect metal4 [expr {$u - $w / 2.0 - 0.9}] [expr {$centre - $l / 2.0 + 0.5}] [expr {$u - $w / 2.0 + 1.1}] [expr {$centre + $l / 2.0 - 0.5}]
            }
        }
        if {!$cluster} {
            srect metal3 $array_u $bottom $outer_edge $top
        } else {
            srect metal3 [lindex $inner 1] $bottom [expr {[lindex $inner 4] + $width}] $top
        }
        if {$r <= $count} {
            foreach column {0 5} {
                set u0 [lindex $inner $column]
                srect metal3 [expr {$u0 + 0.5}] $top [expr {$u0 + $width - 0.5}] [expr {$top + $channel}]
            }
        }
        if {!$cluster} {
            continue
        }

        lassign [lindex $rows [expr {$r - 1}]] gate a_net b_net
        set a_y [expr {$top + 0.65}]
        set b_y [expr {$bottom - 0.65}]
        foreach column {1 2 3 4} {
            set plate [expr {[lindex $inner $column] + $width / 2.0 + 0.73}]
            if {$column in {1 4}} {
                vwire metal4 $plate [expr {$centre + $l / 2.0 - 0.5}] [expr {$a_y + 0.25}] 1.2
            } else {
                vwire metal4 $plate [expr {$centre - $l / 2.0 + 0.5}] [expr {$b_y - 0.25}] 1.2
            }
        }
        set jog [expr {$array_u - 1.2}]
        set last_a [expr {[lindex $inner 4] + $width / 2.0 + 1.33}]
        hwire metal4 [expr {$jog - 0.25}] $last_a $a_y 0.5
        hwire metal4 [expr {$jog - 0.25}] [expr {$switch_u + 0.645}] $b_y 0.5
        foreach net [list $a_net $b_net] line_y [list $a_y $b_y] sign {-1 1} {
            set y [expr {$line_y + $sign * 1.4}]
            vwire metal4 $jog $line_y $y 0.5
            sstack $jog $y 4 5
            hwire metal5 [dict get $exit_u $net] $jog $y 1.6
            connect $net $y 4
        }

        # gate: band G vertical, m2 line under the row, via in the first unit's contact zone
        set gate_y [free_height $centre [expr {$centre - $clear}] [expr {$centre + $clear}]]
        set band [dict get $exit_u $gate]
        set exit_y $::gate_exit($gate,$::side)
        vwire metal3 $band $exit_y $gate_y 0.4
        sstack $band $exit_y 2 3
        sstack $band $gate_y 2 3
        set drain_u [expr {$switch_u - [strip_x $::reset_l 1 1]}]
        hwire metal2 [expr {$band - 0.23}] [expr {$drain_u + 0.19}] $gate_y 0.3
        sstack [expr {[lindex $inner 1] + 1.0}] $gate_y 2 3

        # reset switch: drain to the gate line, source to the B line, gate to CLR
        set switch_y [expr {$gate_y + 1.0}]
        place hazlo_lf_reset $switch_u $switch_y
        lassign [diff_span n $::reset_w 1] low high
        lassign [pad_span n $::reset_w 1] pad_low pad_high
        set source_u [expr {$switch_u + [strip_x $::reset_l 1 1]}]
        vwire metal1 $drain_u [expr {$switch_y + $low + 0.1}] [expr {$gate_y - 0.19}] 0.23
        sstack $drain_u $gate_y 1 2
        vwire metal1 $source_u [expr {$switch_y + $low + 0.1}] [expr {$b_y - 0.19}] 0.23
        sstack $source_u $b_y 1 4
        vwire metal1 $switch_u [expr {$switch_y + $pad_low}] [expr {$switch_y + 1.0}] 0.3
        sstack $switch_u [expr {$switch_y + 1.0}] 1 2
        hwire metal2 $switch_u $::clr_u [expr {$switch_y + 1.0}] 0.3
        lappend ::clr_heights [expr {$switch_y + 1.0}]

        lappend wells $b_net $switch_y [expr {$switch_y + ($low + $high) / 2.0}]
    }

    # p-well of each B net: from its first switch to its last
    set holes {}
    set previous {}
    foreach {net y tap_y} $wells {
        if {$net eq $previous} {
            lset holes end 1 [expr {$y + 1.5}]
        } else {
            lappend holes [list [expr {$y - 1.2}] [expr {$y + 1.5}]]
        }
        set previous $net
    }
    set hole_in [expr {$switch_u - 1.2}]
    set hole_out [expr {$switch_u + 1.7}]
    set deep_in [expr {$hole_in - 1.03}]
    set deep_out [expr {$hole_out + 1.03}]
    set deep_low [expr {[lindex $holes 0 0] - 1.03}]
    set deep_high [expr {[lindex $holes end 1] + 1.03}]
    srect dnwell $deep_in $deep_low $deep_out $deep_high

    # n-well 0.4 um outside and 1.03 um inside the deep n-well, holes cut last
    # because the guard ring routine fills its whole area with n-well
    srect nwell [expr {$deep_in - 0.4}] [expr {$deep_low - 0.4}] [expr {$deep_out + 0.4}] [expr {$deep_high + 0.4}]
    set ring_in [expr {$deep_in + 0.315}]
    set ring_out [expr {$deep_out - 0.315}]
    set left [x_of $ring_in]
    set right [x_of $ring_out]
    set vias [expr {$::side < 0 ? {viagl 70} : {viagr 70}}]
    tap_ring n [expr {min($left, $right)}] [expr {$deep_low + 0.315}] \
        [expr {max($left, $right)}] [expr {$deep_high - 0.315}] $vias
    foreach hole $holes {
        area [x_of $hole_in] [lindex $hole 0] [x_of $hole_out] [lindex $hole 1]
        erase nwell
    }

    # body taps beside the sources, joined to them on li
    set tap_u [expr {$switch_u + 1.0}]
    set source_u [expr {$switch_u + [strip_x $::reset_l 1 1]}]
    foreach {net y tap_y} $wells {
        area [x_of $tap_u] $tap_y [x_of $tap_u] $tap_y
        sky130::draw_contact 0 0.6 0.12 0.08 0.17 psd psc locali vert
        srect locali $source_u [expr {$tap_y - 0.1}] $tap_u [expr {$tap_y + 0.1}]
    }
    return [list $outer_edge $ring_out [expr {($deep_low + $deep_high) / 2.0}]]
}

set clr_u [expr {$array_u + 6 * ($cin1_w + 1.86) + 2 * $cluster_gap + 5.0}]
foreach side {-1 1} {
    set ::side $side
    lassign [input_array hazlo_lf_cin2 $cin2_w $cin2_side $stage2_rows $stage2_base] stage2_outer stage2_ring stage2_middle
    lassign [input_array hazlo_lf_cin1 $cin1_w $cin1_side $stage1_rows $stage1_base] stage1_outer stage1_ring
    # join the two arrays' dummy rows
    set y [expr {$stage1_base - $channel}]
    srect metal3 [expr {$array_u + 0.5}] $y [expr {$stage2_outer - 0.5}] $stage1_base

    # AVDD from the top of the hold well, under the top dummy row, to both switch wells
    hwire metal1 [expr {$top_ring_u - 1.0}] $stage1_ring $well_top_y 0.3
    vwire metal1 $stage1_ring $stage2_middle $well_top_y 0.3
    hwire metal1 $stage2_ring $stage1_ring $stage2_middle 0.3
}

# ------------------------------------------------------------------------------
# State capacitors, below the input arrays
# ------------------------------------------------------------------------------
# Units on one ground plate, their top plates joined down each column and
# along a bar above the array. Returns the bar's first top-plate position.
proc state_cap {cell unit split u0 top} {
    set width [expr {$unit + 1.86}]
    set height [expr {$unit + 0.4}]
    set pitch_u [expr {$width + 1.0}]
    set pitch_y [expr {$height + 1.0}]
    set outer [expr {$u0 + $split * $pitch_u - 1.0}]
    set bottom [expr {$top - $split * $pitch_y + 1.0}]
    srect metal3 $u0 $bottom $outer $top
    for {set column 0} {$column < $split} {incr column} {
        set u [expr {$u0 + $column * $pitch_u + $width / 2.0}]
        for {set row 0} {$row < $split} {incr row} {
            place $cell $u [expr {$top - $row * $pitch_y - $height / 2.0}]
        }
        vwire metal4 [expr {$u + 0.73}] [expr {$bottom + $height / 2.0}] [expr {$top + 2.0}] 1.2
    }
    set first [expr {$u0 + $width / 2.0 + 0.73}]
    hwire metal4 [expr {$first - 0.6}] [expr {$outer - $width / 2.0 + 1.33}] [expr {$top + 1.25}] 1.5
    return [list $first $outer $bottom]
}

set cap_top -3.5
set cap1_u [expr {$bus_end + 2.0}]
foreach side {-1 1} {
    set ::side $side
    lassign [state_cap hazlo_lf_c1 $c1_unit $c1_split $cap1_u $cap_top] c1_plate c1_outer c1_bottom
    lassign [state_cap hazlo_lf_c2 $c2_unit $c2_split [expr {$c1_outer + 2.0}] $cap_top] c2_plate c2_outer c2_bottom
    srect metal3 $c1_outer [expr {$cap_top - 5.0}] [expr {$c1_outer + 2.0}] $cap_top

    # X1 on the bar of C1; X2 one m5 pitch higher, on a tab of C2's bar
    set y [expr {$cap_top + 1.25}]
    sstack $c1_plate $y 4 5
    hwire metal5 [dict get $exit_u X1] $c1_plate $y 1.6
    connect X1 $y 4
    set y [expr {$cap_top + 1.25 + 3.6}]
    vwire metal4 $c2_plate [expr {$cap_top + 0.6}] [expr {$y + 0.65}] 1.3
    sstack $c2_plate $y 4 5
    hwire metal5 [dict get $exit_u X2] $c2_plate $y 1.6
    connect X2 $y 4

    # ground plate to the ground bus and to the dummy rows above
    set avss [dict get $exit_u AVSS]
    srect metal3 [expr {$avss - 0.25}] [expr {$cap_top - 3.0}] $cap1_u [expr {$cap_top - 2.0}]
    connect AVSS [expr {$cap_top - 2.5}] 3
    srect metal3 [expr {$array_u + 0.5}] $cap_top [expr {$array_u + 8.0}] $stage2_base
}
set cap_bottom [expr {min($c1_bottom, $c2_bottom)}]

# ------------------------------------------------------------------------------
# Buses and CLR
# ------------------------------------------------------------------------------
foreach side {-1 1} {
    set ::side $side
    foreach stem [concat $bus_nets M10 M2] {
        set heights {}
        foreach point $points($stem,$side) {
            lassign $point y level
            lappend heights $y
            if {$stem in {M10 M2}} {
                sstack [dict get $exit_u $stem] $y $level 3
            } elseif {$level < 4} {
                sstack [dict get $exit_u $stem] $y $level 4
            } else {
                sstack [dict get $exit_u $stem] $y 4 5
            }
        }
        set low [tcl::mathfunc::min {*}$heights]
        set high [tcl::mathfunc::max {*}$heights]
        if {$stem in {M10 M2}} {
            vwire metal3 [dict get $exit_u $stem] $low $high 0.4
        } else {
            vwire metal4 [dict get $exit_u $stem] [expr {$low - 0.65}] [expr {$high + 0.65}] 1.4
        }
        set span($stem,$side) [list $low $high]
    }
    vwire metal2 $clr_u [expr {$cap_bottom - 2.3}] [tcl::mathfunc::max {*}$clr_heights] 0.3
}
set clr_y [expr {$cap_bottom - 2.0}]
rect metal2 [expr {-$clr_u - 0.15}] [expr {$clr_y - 0.3}] [expr {$clr_u + 0.15}] [expr {$clr_y + 0.3}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
foreach side {-1 1} {
    set ::side $side
    foreach stem {IN IT10 IT20 IT21 X1 X2} {
        lassign $span($stem,$side) low high
        label_at [net $stem] metal4 [dict get $exit_u $stem] [expr {($low + $high) / 2.0}]
    }
}
set ::side 1
label_at AVSS metal1 0 $stage1_top
label_at AVDD metal1 0 $well_base
label_at CLR  metal2 0 $clr_y
label_at TIE  metal1 0 [lindex $n_lines 0]
label_at TIEB metal1 0 [lindex $p_lines 0]
label_at VS   metal3 0 $vs_join

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
load hazlo_loop_filter
select top cell
cd $root/build/layout
gds write hazlo_loop_filter.gds
puts "hazlo_loop_filter: [box width] x [box height] internal units"
quit -noprompt
