# SIZES AND PITCHES (um)
# Every device size is read from the schematic netlists, so a resized device is redrawn
# by running this script again.
set netlist_files [concat [lsort [glob build/netlist/*.spice]] spice/pump_core.spice]
set top pump_core

set grid 0.005
set slot_pitch 1.2          ;# stub pitch along a row; the paired row sits half a pitch over
set contact_gap 0.40        ;# source or drain stripe between gates
set dogbone_gap 0.46        ;# stripe where the finger is under 0.3 um
set device_gap 0.6          ;# between device outlines in a row
set track_width 0.3
set track_wide 1.0
set channel_min 3.0
set row_gap 4.0             ;# keeps wells and nBuLay of adjacent rows apart
set mim_area_max 5600.0     ;# MIM.g allows 5625 um2 a device
set mim_gap 1.2             ;# between units of one capacitor
set block_gap 2.0
set shelf_width_max 280.0
set spine_gap 1.0
set spine_narrow 0.6
set spine_wide 3.0
set wide_nets {vdd vss n1 n2 n3 vout plate1 plate2 plate3 mid3}

# NETLIST
proc read_cards {files} {
    set cards {}
    foreach file $files {
        set handle [open $file]
        set text [read $handle]
        close $handle
        foreach line [split $text "\n"] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} continue
            if {[string index $line 0] eq "+"} {
                set last [expr {[llength $cards] - 1}]
                lset cards $last "[lindex $cards $last] [string range $line 1 end]"
            } else {
                lappend cards $line
            }
        }
    }
    return $cards
}

proc read_subcircuits {files} {
    global subcircuits ports
    set name ""
    foreach card [read_cards $files] {
        set words [string tolower [regsub -all {\s+} $card " "]]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set name [lindex $words 1]
            set ports($name) [lrange $words 2 end]
            set subcircuits($name) {}
        } elseif {$first eq ".ends"} {
            set name ""
        } elseif {$name ne "" && [string index $first 0] eq "x"} {
            lappend subcircuits($name) $words
        }
    }
}

proc spice_number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {[regexp {^([-+0-9.eE]+)([a-z]*)$} $text -> value unit]} {
        set unit [string index $unit 0]
        if {[dict exists $scale $unit]} { return [expr {$value * [dict get $scale $unit]}] }
        return $value
    }
    error "cannot read the number $text"
}

# Flattened devices: {kind model nets params}, nets named as the extraction names them (x1/n).
proc flatten {cell prefix netmap} {
    global subcircuits ports devices
    foreach words $subcircuits($cell) {
        set nodes {}
        set params {}
        foreach word [lrange $words 1 end] {
            if {[string first "=" $word] > 0} {
                lassign [split $word "="] key value
                dict set params $key $value
            } else {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        set nets {}
        foreach node $nodes {
            if {[dict exists $netmap $node]} {
                lappend nets [dict get $netmap $node]
            } else {
                lappend nets "$prefix$node"
            }
        }
        set name "$prefix[lindex $words 0]"
        if {[info exists subcircuits($model)]} {
            set inner {}
            foreach port $ports($model) net $nets { dict set inner $port $net }
            flatten $model "$name/" $inner
        } elseif {$model ne "cparasitic"} {
            lappend devices [list $name $model $nets $params]
        }
    }
}

# GEOMETRY
proc snap {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

proc rect {layer x1 y1 x2 y2} {
    set x1 [snap $x1]; set y1 [snap $y1]; set x2 [snap $x2]; set y2 [snap $y2]
    if {$x2 <= $x1 || $y2 <= $y1} return
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A square via stack from layer from_metal up to to_metal (1 to 4), centred on x y.
proc via_stack {x y from_metal to_metal {half 0.13}} {
    for {set metal $from_metal} {$metal < $to_metal} {incr metal} {
        rect via$metal [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# ROW KINDS
# Each row holds transistors of one kind on one body net, with its tap strip and well.
proc row_kind {model body isolated} {
    set hv [string match "*hv*" $model]
    set p [string match "*pmos*" $model]
    set prefix [expr {$hv ? "hv" : ""}]
    return [dict create hv $hv p $p \
        diff [expr {$p ? "${prefix}pdiff" : "${prefix}ndiff"}] \
        fet [expr {$p ? "${prefix}pfet" : "${prefix}nfet"}] \
        contact [expr {$p ? "${prefix}pdc" : "${prefix}ndc"}] \
        tap [expr {$p ? "${prefix}nsd" : "${prefix}psd"}] \
        tap_contact [expr {$p ? "${prefix}nsc" : "${prefix}psc"}] \
        well_margin [expr {$hv ? 1.0 : 0.6}] isolated $isolated]
}

# DEVICE
# One transistor: gate bar at the bottom, drain bar above it, fingers, source bar on top,
# in the row's own coordinates. Stubs sit on a 1.2 um grid at the row's phase, so the
# stubs of the two rows that share a channel never meet. Returns {x_end stubs}.
proc draw_mos {kind x0 device yd hsd_row phase} {
    global contact_gap dogbone_gap slot_pitch
    lassign $device name model nets params
    lassign $nets drain gate source body
    lassign [device_size $device] nf w l finger gap natural outline
    set dogbone [expr {$finger < 0.3}]
    set hsd [expr {$dogbone ? 0.3 : $finger}]
    set left [expr {$x0 + ($outline - $natural) / 2.0}]
    set right [expr {$left + $natural}]
    set diff [dict get $kind diff]
    set contact [dict get $kind contact]

    # diffusion and gates
    rect $diff $left $yd $right [expr {$yd + $finger}]
    set s_top [expr {$yd + $hsd_row + 0.25}]
    for {set i 0} {$i <= $nf} {incr i} {
        set cx [expr {$left + $i * ($gap + $l)}]
        if {$dogbone} {
            rect $diff [expr {$cx + 0.07}] $yd [expr {$cx + $gap - 0.07}] [expr {$yd + 0.3}]
        }
        set mid [expr {$cx + $gap / 2.0}]
        rect $contact [expr {$mid - 0.08}] [expr {$yd + 0.07}] [expr {$mid + 0.08}] [expr {$yd + $hsd - 0.07}]
        if {$i % 2 == 0} {
            rect m1 [expr {$mid - 0.13}] [expr {$yd + 0.07}] [expr {$mid + 0.13}] [expr {$s_top + 0.1}]
        } else {
            rect m1 [expr {$mid - 0.13}] 1.63 [expr {$mid + 0.13}] [expr {$yd + $hsd - 0.07}]
        }
        if {$i < $nf} {
            set gx [expr {$cx + $gap}]
            rect [dict get $kind fet] $gx $yd [expr {$gx + $l}] [expr {$yd + $finger}]
            rect poly $gx [expr {$yd + $finger}] [expr {$gx + $l}] [expr {$yd + $finger + 0.18}]
            rect poly $gx 1.1 [expr {$gx + $l}] $yd
        }
    }

    # gate, drain and source bars
    set first_gate [expr {$left + $gap}]
    set last_gate [expr {$right - $gap}]
    rect poly $first_gate 1.1 $last_gate 1.46
    if {$last_gate - $first_gate >= 0.3} {
        rect pc [expr {$first_gate + 0.07}] 1.2 [expr {$last_gate - 0.07}] 1.36
    } else {
        set centre [expr {($first_gate + $last_gate) / 2.0}]
        rect poly [expr {$centre - 0.15}] 1.1 [expr {$centre + 0.15}] 1.46
        rect pc [expr {$centre - 0.08}] 1.2 [expr {$centre + 0.08}] 1.36
    }
    rect m1 $x0 1.13 [expr {$x0 + $outline}] 1.43
    rect m1 $x0 1.63 [expr {$x0 + $outline}] 1.93
    rect m1 $x0 $s_top [expr {$x0 + $outline}] [expr {$s_top + 0.3}]

    # Wide devices get a source, drain and gate stub every three slots.
    set stubs {}
    for {set x [expr {$x0 + $phase}]} {$x + 2 * $slot_pitch + 0.3 < $x0 + $outline + 1e-6} {set x [expr {$x + 3 * $slot_pitch}]} {
        lappend stubs [list $x [expr {$s_top + 0.15}] $source]
        lappend stubs [list [expr {$x + $slot_pitch}] 1.78 $drain]
        lappend stubs [list [expr {$x + 2 * $slot_pitch}] 1.28 $gate]
    }
    return [list [expr {$x0 + $outline}] $stubs]
}

proc device_size {device} {
    global contact_gap dogbone_gap slot_pitch
    lassign $device name model nets params
    set nf [expr {[dict exists $params ng] ? int([dict get $params ng]) : 1}]
    set w [expr {[spice_number [dict get $params w]] * 1e6}]
    set l [expr {[spice_number [dict get $params l]] * 1e6}]
    set finger [snap [expr {$w / $nf}]]
    set gap [expr {$finger < 0.3 ? $dogbone_gap : $contact_gap}]
    set natural [expr {$nf * $l + ($nf + 1) * $gap}]
    set outline [expr {max($natural, 3 * $slot_pitch)}]
    return [list $nf $w $l $finger $gap $natural $outline]
}

# ROW PLACEMENT
# Device left edges on the slot grid, relative to the row's left edge, and the row width.
proc row_places {members isolated} {
    global slot_pitch device_gap
    set inset [expr {$isolated ? 4.8 : 0.0}]
    set x [expr {$inset + 1.2}]
    set places {}
    foreach device $members {
        set x [expr {ceil($x / $slot_pitch - 1e-6) * $slot_pitch}]
        lappend places $x
        set x [expr {$x + [lindex [device_size $device] 6] + $device_gap}]
    }
    return [list $places [expr {$x + 0.6 + $inset}]]
}

# Every rectangle of a row goes through here: moved to the row's height, and turned upside
# down for the upper row of a pair.
proc row_rect {layer x1 y1 x2 y2} {
    global row_offset row_mirror
    if {$row_mirror} {
        rect_plain $layer $x1 [expr {$row_offset - $y2}] $x2 [expr {$row_offset - $y1}]
    } else {
        rect_plain $layer $x1 [expr {$row_offset + $y1}] $x2 [expr {$row_offset + $y2}]
    }
}
proc row_y {y} {
    global row_offset row_mirror
    return [expr {$row_mirror ? $row_offset - $y : $row_offset + $y}]
}

# ROW
# Draws a row with its left edge at x0. Its own y runs from the tap strip (0) towards the
# channel; y0 is where that 0 lands, and mirror turns the row upside down. Returns
# {width far_edge near_edge stubs}: edges in the row's own y, stubs in absolute y.
proc draw_row {kind devices x0 y0 body ring_net mirror} {
    global row_offset row_mirror slot_pitch
    set row_offset $y0
    set row_mirror $mirror
    set phase [expr {$mirror ? 0.9 : 0.3}]
    set hsd_row 0.3
    foreach device $devices {
        set hsd_row [expr {max($hsd_row, [lindex [device_size $device] 3])}]
    }
    set yd 2.2
    set isolated [dict get $kind isolated]
    set inset [expr {$isolated ? 4.8 : 0.0}]
    lassign [row_places $devices $isolated] places width

    rename rect rect_plain
    rename row_rect rect
    set stubs {}
    foreach device $devices place $places {
        lassign [draw_mos $kind [expr {$x0 + $place}] $device $yd $hsd_row $phase] x_end found
        foreach stub $found {
            lassign $stub sx sy net
            lappend stubs [list $sx [row_y $sy] $net]
        }
    }
    set x_right [expr {$x0 + $width - $inset}]
    set s_top [expr {$yd + $hsd_row + 0.25 + 0.3}]

    # tap strip along the far side, its stub at the left end
    set tap_left [expr {$x0 + $inset + 0.1}]
    rect [dict get $kind tap] $tap_left 0 $x_right 0.5
    rect [dict get $kind tap_contact] [expr {$tap_left + 1.1}] 0.09 [expr {$x_right - 0.1}] 0.41
    rect m1 [expr {$tap_left + 0.05}] 0.07 [expr {$x_right - 0.05}] 0.43
    lappend stubs [list [expr {$x0 + $inset + $phase}] [row_y 0.25] $body]

    set margin [dict get $kind well_margin]
    if {[dict get $kind p]} {
        rect nwell [expr {$tap_left - $margin}] [expr {-$margin}] [expr {$x_right + $margin}] [expr {$s_top + $margin}]
    }
    set near $s_top
    set far [expr {-[dict get $kind well_margin]}]
    if {$isolated} {
        # nBuLay with an NWell ring; the ring's tap runs along its channel side.
        set outer_left $x0
        set outer_right [expr {$x_right + $inset}]
        set outer_bottom -4.0
        set outer_top [expr {$s_top + 4.0}]
        rect dnwell [expr {$outer_left + 1.0}] [expr {$outer_bottom + 1.0}] [expr {$outer_right - 1.0}] [expr {$outer_top - 1.0}]
        rect nwell $outer_left $outer_bottom $outer_right [expr {$outer_bottom + 2.8}]
        rect nwell $outer_left [expr {$outer_top - 2.8}] $outer_right $outer_top
        rect nwell $outer_left $outer_bottom [expr {$outer_left + 2.8}] $outer_top
        rect nwell [expr {$outer_right - 2.8}] $outer_bottom $outer_right $outer_top
        set ring_y [expr {$outer_top - 1.6}]
        rect hvnsd [expr {$outer_left + 1.3}] [expr {$ring_y - 0.3}] [expr {$outer_right - 1.3}] [expr {$ring_y + 0.3}]
        rect hvnsc [expr {$outer_left + 2.3}] [expr {$ring_y - 0.16}] [expr {$outer_right - 1.4}] [expr {$ring_y + 0.16}]
        rect m1 [expr {$outer_left + 1.35}] [expr {$ring_y - 0.2}] [expr {$outer_right - 1.35}] [expr {$ring_y + 0.2}]
        lappend stubs [list [expr {$outer_left + 1.2 + $phase}] [row_y $ring_y] $ring_net]

        # substrate tie beyond the ring, so that no N+ of the row is far from one
        rect hvpsd [expr {$outer_left + 0.1}] -5.6 [expr {$outer_right - 0.1}] -5.0
        rect hvpsc [expr {$outer_left + 1.0}] -5.46 [expr {$outer_right - 0.2}] -5.14
        rect m1 [expr {$outer_left + 0.15}] -5.5 [expr {$outer_right - 0.15}] -5.1
        lappend stubs [list [expr {$outer_left + $phase}] [row_y -5.3] vss]
        set near $outer_top
        set far -5.6
    }
    rename rect row_rect
    rename rect_plain rect
    return [list $width $far $near $stubs]
}

# READ AND GROUP
read_subcircuits $netlist_files
set devices {}
set outer {}
foreach port $ports($top) { dict set outer $port $port }
flatten $top "" $outer

set isolation {}
set transistors {}
set capacitors {}
foreach device $devices {
    lassign $device name model nets params
    switch -glob -- $model {
        isolbox { dict set isolation [lindex $nets 0] [lindex $nets 1] }
        cap_cmim { lappend capacitors $device }
        sg13_* { lappend transistors $device }
        default { error "no drawing for $model ($name)" }
    }
}

# Each buffer is a pair of rows. Each transfer switch shares its rows with the shifters and
# gate control that drive it: PMOS above the channel, NMOS below. The stage-2 standing latch
# stands on the substrate, so its NMOS have a row of their own.
set bundle_of {
    xbuffer1 buffer1 xbuffer2 buffer2 xbuffer3 buffer3
    xchain/xm1 stage1 xgate1 stage1
    xchain/xm2 stage2 xhung2 stage2 xstand2 stand2 xgate2 stage2
    xchain/xm3 stage3 xhung3 stage3 xstand3 stage3 xgate3 stage3
    xchain/xm4 stage4 xhung4 stage4
}
set pairs {}
foreach device $transistors {
    lassign $device name model nets params
    set bundle ""
    dict for {prefix candidate} $bundle_of {
        if {$name eq $prefix || [string match "$prefix/*" $name]} { set bundle $candidate }
    }
    if {$bundle eq ""} { error "$name belongs to no row pair" }
    set body [lindex $nets 3]
    set isolated [expr {[string match "*nmos*" $model] && [dict exists $isolation $body]}]
    set side [expr {[string match "*pmos*" $model] ? "upper" : "lower"}]
    if {[dict exists $pairs $bundle $side]} {
        lassign [dict get $pairs $bundle $side] key members
        if {$key ne [list $model $body $isolated]} { error "$name differs in kind or body from its row" }
        dict set pairs $bundle $side [list $key [concat $members [list $device]]]
    } else {
        dict set pairs $bundle $side [list [list $model $body $isolated] [list $device]]
    }
}

set row_region 0.0
dict for {bundle sides} $pairs {
    dict for {side row} $sides {
        lassign $row key members
        set row_region [expr {max($row_region, [lindex [row_places $members [lindex $key 2]] 1])}]
    }
}
set row_region [expr {ceil($row_region / (2 * $slot_pitch)) * 2 * $slot_pitch}]

# DRAW
drc off
load $top -silent
select top cell
erase

# TRANSISTOR ROWS AND CHANNELS
set y 0.0
set row_right $row_region
set tracks {}          ;# {net y width x_min x_max}
dict for {bundle sides} $pairs {
    set stubs {}

    # lower row, its tap strip at the bottom
    set channel_y [expr {$y + 1.0}]
    if {[dict exists $sides lower]} {
        lassign [dict get $sides lower] key members
        lassign $key model body isolated
        set kind [row_kind $model $body $isolated]
        set ring_net [expr {$isolated ? [dict get $isolation $body] : ""}]
        set width [lindex [row_places $members $isolated] 1]
        set row_left [expr {floor(($row_region - $width) / (2 * $slot_pitch)) * 2 * $slot_pitch}]
        set base [snap [expr {$y + ($isolated ? 5.6 : [dict get $kind well_margin])}]]
        lassign [draw_row $kind $members $row_left $base $body $ring_net 0] width far near found
        set stubs [concat $stubs $found]
        set channel_y [expr {$base + $near + 1.0}]
    }

    # one track for each net of the pair
    set nets {}
    set upper_stubs {}
    if {[dict exists $sides upper]} {
        lassign [dict get $sides upper] key members
        # net list only; the row is drawn once the channel height is known
        foreach device $members {
            lassign $device name model device_nets params
            foreach net [list [lindex $device_nets 0] [lindex $device_nets 1] [lindex $device_nets 2]] { lappend upper_stubs $net }
        }
        lappend upper_stubs [lindex $key 1]
    }
    foreach net [concat [lmap stub $stubs {lindex $stub 2}] $upper_stubs] {
        if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
    }
    set track_y $channel_y
    set positions {}
    foreach net $nets {
        set width_of [expr {[lsearch -exact $wide_nets $net] >= 0 ? $track_wide : $track_width}]
        set centre [expr {$track_y + $width_of / 2.0}]
        dict set positions $net [list $centre $width_of]
        set track_y [expr {$centre + $width_of / 2.0 + 0.35}]
    }
    set channel_top [expr {max($track_y + 0.65, $channel_y + $channel_min)}]

    # upper row, upside down, its source bars facing the channel
    set y_next $channel_top
    if {[dict exists $sides upper]} {
        lassign [dict get $sides upper] key members
        lassign $key model body isolated
        set kind [row_kind $model $body $isolated]
        set width [lindex [row_places $members $isolated] 1]
        set row_left [expr {floor(($row_region - $width) / (2 * $slot_pitch)) * 2 * $slot_pitch}]
        set hsd_row 0.3
        foreach device $members { set hsd_row [expr {max($hsd_row, [lindex [device_size $device] 3])}] }
        set near [expr {2.2 + $hsd_row + 0.25 + 0.3}]
        set base [snap [expr {$channel_top + $near}]]
        lassign [draw_row $kind $members $row_left $base $body "" 1] width far near found
        set stubs [concat $stubs $found]
        set y_next [expr {$base - $far}]
    }

    foreach stub $stubs {
        lassign $stub sx sy net
        lassign [dict get $positions $net] ty tw
        via_stack $sx $sy 1 3
        rect m2 [expr {$sx - 0.15}] [expr {$sy - 0.25}] [expr {$sx + 0.15}] [expr {$sy + 0.25}]
        rect m3 [expr {$sx - 0.15}] [expr {min($sy, $ty) - 0.2}] [expr {$sx + 0.15}] [expr {max($sy, $ty) + 0.2}]
        rect via2 [expr {$sx - 0.13}] [expr {$ty - 0.13}] [expr {$sx + 0.13}] [expr {$ty + 0.13}]
        dict lappend track_points $net [list $sx $ty $tw]
    }
    foreach net $nets {
        lassign [dict get $positions $net] ty tw
        set xs {}
        foreach point [dict get $track_points $net] {
            if {abs([lindex $point 1] - $ty) < 1e-6} { lappend xs [lindex $point 0] }
        }
        lappend tracks [list $net $ty $tw [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set y [expr {$y_next + $row_gap}]
}
set rows_top $y

# Nets that leave their pair: ports, nets of several pairs, and capacitor plates
set net_rows {}
foreach track $tracks { dict incr net_rows [lindex $track 0] }
set spine_nets $ports($top)
dict for {net count} $net_rows {
    if {$count > 1 && [lsearch -exact $spine_nets $net] < 0} { lappend spine_nets $net }
}

# A stack midpoint (the bottom of one capacitor and the top of one other, and nothing else)
# is joined on Metal5 beside its two capacitors and gets no spine.
set transistor_nets {}
foreach device $transistors {
    foreach net [lindex $device 2] { dict set transistor_nets $net 1 }
}
set plate_uses {}
foreach device $capacitors {
    lassign [lindex $device 2] top_net bottom_net
    dict lappend plate_uses $top_net top
    dict lappend plate_uses $bottom_net bottom
}
set private {}
dict for {net uses} $plate_uses {
    if {[lsort $uses] eq {bottom top} && ![dict exists $transistor_nets $net] && [lsearch -exact $ports($top) $net] < 0} {
        lappend private $net
    }
}
foreach device $capacitors {
    foreach net [lrange [lindex $device 2] 0 1] {
        if {[lsearch -exact $spine_nets $net] < 0 && [lsearch -exact $private $net] < 0} { lappend spine_nets $net }
    }
}

# SPINES
# A Metal3 spine for each net that leaves its row. Tracks (Metal2) come in from the rows
# on the left and straps (Metal4) from the capacitors on the right, so a wire crosses
# other spines with no landing pad in its way.
set spine_x [expr {$row_right + 3.0}]
set spine_at {}
foreach net $spine_nets {
    set width_of [expr {[lsearch -exact $wide_nets $net] >= 0 ? $spine_wide : $spine_narrow}]
    set centre [expr {$spine_x + $width_of / 2.0}]
    dict set spine_at $net [list $centre $width_of]
    set spine_x [expr {$centre + $width_of / 2.0 + $spine_gap}]
}
set spine_right $spine_x
set spine_points {}
foreach track $tracks {
    lassign $track net ty tw x_min x_max
    if {[dict exists $spine_at $net]} {
        lassign [dict get $spine_at $net] sx sw
        set x_max [expr {$sx + $sw / 2.0 - 0.3}]
        rect via2 [expr {$sx - $sw / 2.0 + 0.1}] [expr {$ty - $tw / 2.0 + 0.02}] [expr {$sx + $sw / 2.0 - 0.1}] [expr {$ty + $tw / 2.0 - 0.02}]
        dict lappend spine_points $net $ty
    }
    rect m2 [expr {$x_min - 0.3}] [expr {$ty - $tw / 2.0}] [expr {$x_max + 0.3}] [expr {$ty + $tw / 2.0}]
}

# CAPACITORS
# Flying capacitors above MIM.g are split into equal units of the smallest one's unit.
set unit_area 0
foreach device $capacitors {
    lassign $device name model nets params
    set area [expr {[spice_number [dict get $params w]] * [spice_number [dict get $params l]] * 1e12}]
    if {$area > $mim_area_max} {
        set count [expr {int(ceil($area / $mim_area_max))}]
        set candidate [expr {$area / $count}]
        if {$unit_area == 0 || $candidate < $unit_area} { set unit_area $candidate }
    }
}
set blocks {}
foreach device $capacitors {
    lassign $device name model nets params
    set w [expr {[spice_number [dict get $params w]] * 1e6}]
    set l [expr {[spice_number [dict get $params l]] * 1e6}]
    if {$w * $l > $mim_area_max} {
        set count [expr {max(1, round($w * $l / $unit_area))}]
        set side [snap [expr {sqrt($unit_area)}]]
        set columns [expr {int(ceil(sqrt($count)))}]
        set lines [expr {int(ceil(double($count) / $columns))}]
        lappend blocks [list $name $nets $side $side $columns $lines $count]
    } else {
        lappend blocks [list $name $nets [snap $w] [snap $l] 1 1 1]
    }
}
proc block_size {block} {
    global mim_gap
    lassign $block name nets w l columns lines count
    return [list [expr {$columns * $w + ($columns - 1) * $mim_gap + 1.2}] [expr {$lines * $l + ($lines - 1) * $mim_gap + 1.2}]]
}
# Flying capacitors first, tallest first, then the kick capacitors in netlist order, so that
# each shifter's stacks stay side by side.
set flying {}
set kicks {}
foreach block $blocks {
    if {[lindex $block 6] > 1} { lappend flying $block } else { lappend kicks $block }
}
proc by_height {a b} {
    set ha [lindex [block_size $a] 1]
    set hb [lindex [block_size $b] 1]
    expr {$ha < $hb ? -1 : $ha > $hb ? 1 : 0}
}
set blocks [concat [lsort -decreasing -command by_height $flying] $kicks]

# The two capacitors of a stack are placed as one unit, the lower one right of the upper.
set units {}
foreach block $blocks {
    set top_net [lindex $block 1 0]
    if {[llength $units] && [lsearch -exact $private $top_net] >= 0 && [lindex [lindex $units end end] 1 1] eq $top_net} {
        lset units end [concat [lindex $units end] [list $block]]
    } else {
        lappend units [list $block]
    }
}

# Shelves right of the spines. Each block of a shelf has its own pair of strap heights, so a
# strap may pass on Metal4 under the blocks to its left.
set straps {}           ;# {net y width x_end}
set shelf_left [expr {$spine_right + 3.0}]

# First fit: a block joins the first shelf with room in width and for one more strap pair.
proc strap_width {block} {
    global wide_nets
    lassign [lindex $block 1] top_net bottom_net
    return [expr {[lsearch -exact $wide_nets $top_net] >= 0 || [lsearch -exact $wide_nets $bottom_net] >= 0 ? 2.0 : 0.5}]
}
set shelves {}          ;# {width_used bands_used height {block bottom_strap_y top_strap_y}...}
proc place_unit {unit used bands} {
    set placed {}
    foreach block $unit {
        set strap [strap_width $block]
        set yb [expr {$bands + 1.0 + $strap / 2.0}]
        set yt [expr {$yb + $strap + 1.0}]
        set bands [expr {$yt + $strap / 2.0}]
        set used [expr {$used + [lindex [block_size $block] 0] + 9.0}]
        lappend placed [list $block $yb $yt]
    }
    return [list $used $bands $placed]
}
foreach unit $units {
    set unit_h [lindex [block_size [lindex $unit 0]] 1]
    set done 0
    for {set k 0} {$k < [llength $shelves]} {incr k} {
        lassign [lindex $shelves $k] used bands height members
        lassign [place_unit $unit $used $bands] used_after bands_after placed
        if {$used_after <= $shelf_width_max && $bands_after + 1.0 <= $height && $unit_h <= $height} {
            lset shelves $k [list $used_after $bands_after $height [concat $members $placed]]
            set done 1
            break
        }
    }
    if {!$done} {
        lassign [place_unit $unit 0.0 0.0] used_after bands_after placed
        lappend shelves [list $used_after $bands_after $unit_h $placed]
    }
}

set shelf_y 0.0
set mim_right 0.0
foreach shelf $shelves {
  lassign $shelf used bands shelf_height members
  set shelf_x $shelf_left
  foreach member $members {
    lassign $member block yb yt
    lassign $block name nets w l columns lines count
    lassign [block_size $block] block_w block_h
    lassign $nets top_net bottom_net
    set strap [strap_width $block]
    set yb [expr {$shelf_y + $yb}]
    set yt [expr {$shelf_y + $yt}]
    set x0 [expr {$shelf_x + 7.0}]
    set y0 $shelf_y

    # plates; TopMetal1 goes down before the MIM so that Vmim stays a contact
    rect m5 $x0 $y0 [expr {$x0 + $block_w}] [expr {$y0 + $block_h}]
    set units_left [expr {$x0 + 0.6}]
    rect m6 $units_left [expr {$y0 + 0.6}] [expr {$x0 + $block_w - 0.6}] [expr {$y0 + $block_h - 0.6}]
    set placed 0
    for {set j 0} {$j < $lines} {incr j} {
        for {set i 0} {$i < $columns && $placed < $count} {incr i} {
            set ux [expr {$units_left + $i * ($w + $mim_gap)}]
            set uy [expr {$y0 + 0.6 + $j * ($l + $mim_gap)}]
            rect mimcap $ux $uy [expr {$ux + $w}] [expr {$uy + $l}]
            rect mimcc [expr {$ux + 0.4}] [expr {$uy + 0.4}] [expr {$ux + $w - 0.4}] [expr {$uy + $l - 0.4}]
            incr placed
        }
    }

    # Bottom plate tab, its via4 clear of the MIM (MIM.i). It climbs the left side to the
    # block's strap height, which may lie above a short block.
    set half [expr {max($strap / 2.0 + 0.2, 0.65)}]
    set via_half [expr {max($strap / 2.0 - 0.05, 0.45)}]
    if {[lsearch -exact $private $bottom_net] < 0} {
        rect m5 [expr {$units_left - 3.0}] $y0 [expr {$units_left - 0.6}] [expr {max($y0 + 1.0, $yb + $half)}]
        set vx [expr {$units_left - 2.1}]
        rect via4 [expr {$vx - 0.5}] [expr {$yb - $strap / 2.0}] [expr {$vx + 0.5}] [expr {$yb + $strap / 2.0}]
        rect m4 [expr {$vx - 0.7}] [expr {$yb - $half}] [expr {$vx + 0.7}] [expr {$yb + $half}]
        lappend straps [list $bottom_net $yb $strap [expr {$vx + 0.7}]]
    }

    # Top plate tab along the bottom of the plate, then up the far left to a Metal5 island.
    # A stack's lower capacitor drops its top plate at once and joins the upper one's plate.
    rect m6 [expr {$units_left - 7.0}] [expr {$y0 + 0.6}] [expr {$units_left + 1.0}] [expr {$y0 + 2.6}]
    set ix [expr {$units_left - 5.5}]
    if {[lsearch -exact $private $top_net] >= 0} {
        rect m5 [expr {$shelf_x - $block_gap - 0.6}] [expr {$y0 + 0.6}] [expr {$ix + 1.0}] [expr {$y0 + 2.6}]
        rect via5 [expr {$ix - 0.6}] [expr {$y0 + 1.15}] [expr {$ix + 0.6}] [expr {$y0 + 2.05}]
    } else {
        rect m6 [expr {$units_left - 7.0}] [expr {$y0 + 0.6}] [expr {$units_left - 4.0}] [expr {$yt + $half + 0.2}]
        rect m5 [expr {$ix - 1.0}] [expr {$yt - $half}] [expr {$ix + 1.0}] [expr {$yt + $half}]
        rect via5 [expr {$ix - 0.6}] [expr {$yt - $via_half}] [expr {$ix + 0.6}] [expr {$yt + $via_half}]
        rect via4 [expr {$ix - 0.5}] [expr {$yt - $strap / 2.0}] [expr {$ix + 0.5}] [expr {$yt + $strap / 2.0}]
        rect m4 [expr {$ix - 0.7}] [expr {$yt - $half}] [expr {$ix + 0.7}] [expr {$yt + $half}]
        lappend straps [list $top_net $yt $strap [expr {$ix + 0.7}]]
    }

    set shelf_x [expr {$x0 + $block_w + $block_gap}]
    set mim_right [expr {max($mim_right, $shelf_x)}]
  }
  set shelf_y [expr {$shelf_y + $shelf_height + 3.0}]
}

# SPINE ENDS
foreach strap $straps {
    lassign $strap net sy width_of x_end
    lassign [dict get $spine_at $net] sx sw
    rect m4 [expr {$sx - $sw / 2.0}] [expr {$sy - $width_of / 2.0}] $x_end [expr {$sy + $width_of / 2.0}]
    rect via3 [expr {$sx - $sw / 2.0 + 0.1}] [expr {$sy - $width_of / 2.0 + 0.1}] [expr {$sx + $sw / 2.0 - 0.1}] [expr {$sy + $width_of / 2.0 - 0.1}]
    dict lappend spine_points $net $sy
}
foreach net $spine_nets {
    lassign [dict get $spine_at $net] sx sw
    set ys [dict get $spine_points $net]
    set low [expr {[tcl::mathfunc::min {*}$ys] - 1.2}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 1.2}]
    rect m3 [expr {$sx - $sw / 2.0}] $low [expr {$sx + $sw / 2.0}] $high
    if {[lsearch -exact $ports($top) $net] >= 0} {
        box values [snap [expr {$sx - 0.1}]]um [snap [expr {$low + 0.3}]]um [snap [expr {$sx + 0.1}]]um [snap [expr {$low + 0.5}]]um
        label $net c m3
    }
}

# OUTPUT
select top cell
puts "BOUNDS [box values]"
file mkdir build/layout
cd build/layout
save $top
gds write $top.gds
cd ../..
if {[info exists env(LAYOUT_DRC)]} {
    drc style drc(full)
    drc on
    select top cell
    drc check
    drc catchup
    puts "DRC COUNT [drc list count total]"
    foreach {why boxes} [drc listall why] {
        puts "DRC [llength $boxes] $why [lrange $boxes 0 2]"
    }
}
quit -noprompt
