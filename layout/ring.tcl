# ----------------------------------------------------------------------------
# ring.tcl  Nine-cell starved ring drawn from the kit's generators
# ----------------------------------------------------------------------------

drc off
units microns

# ============================================================================
# Floorplan
# ============================================================================
# A slice of width PITCH holds one stage. Slices alternate between the drawn
# and the mirrored orientation, and the stages sit in folded order, so every
# ring node runs over two slices.
set PITCH      14.4
set ORDER      {0 8 1 7 2 6 3 5 4}

# Ring node rows. Nodes one stage apart sit on neighbouring rows only where
# their ends meet.
set NODE_ROW   {p0 0 p1 2 p2 1 p3 2 p4 0 p5 3 p6 0 p7 1 p8 3}

# NMOS row, left to right: instance, centre x, left strip, gate, right strip.
# The switches sit under their own plates.
set NMOS {
    xsw3    0.605   vss    c3     bank3
    xsw1    1.735   bank1  c1     vss
    xsw0    2.865   bank0  c0     vss
    xsw4    3.995   vss    c4     bank4
    xsw2    6.255   bank2  c2     vss
    xtapn   7.385   tap    out    vss
    xpd     8.515   out    in     mid
    xfixed  9.83    mid    nbias  foot
    xfine   11.33   foot   fine   mid
    xen     12.655  vss    enable foot
}

# PMOS row, sharing the gate columns of the NMOS devices it pairs with
set PMOS {
    xtapp   7.385   tap    out    vdd
    xpu     8.515   out    in     top
    xstarve 9.78    top    pbias  vdd
    xhold   12.655  vdd    enable out
}

# The hold device is drawn against its strip row, so its ring node strip stays
# short and its static gate takes the long column instead.
set STRIP_SIDE {xhold}

# The injection device stands alone in the gate band, where a long channel
# fits, with its gate under the injection line. Its rows count in tracks above
# the gate band base and give the top of its channel and its two jogs.
set INJ_X      5.125
set INJ_ROW    {top 5 drain 2.5 vss 1.5}

# The injection gate takes its own Via1 on a tall pad. On a 0.15 um device
# with a short gate, the generator widens the Metal1 under its gate via
# sideways for area, into the corners of the source and drain contacts.
set OWN_GATE_VIA {xinj}

# Capacitors: instance, centre x, bottom of the Metal5 plate (or above the
# previous plate), bottom plate net. The fixed plate reaches down over the
# vss rail.
set CAPS {
    xcb3    1.65    0.5    bank3
    xcb1    1.65    above  bank1
    xcb0    1.65    above  bank0
    xcb4    4.3     0.5    bank4
    xcb2    6.9     0.5    bank2
    xcfixed 11.2    0.0    vss
}
set PLATE_GAP  0.3
set VSS_TIE    10.5

# TopMetal1 over the tall columns and over the short ones: left, step, right
set TOP_PLATE  {0.83 5.3 13.55}

# Vertical lines on Metal4, and the tap dummy's gate column
set LINE       {out 7.385 in 8.515 tap 13.785 injg 5.125 enable 12.655 dummy 13.22}
set DUMMY_X    13.785

# Track rows on Metal3. The gate band rows count in tracks above its base, and
# the ring rows take every other track from 9 to 15.
set TRACK      0.5
set RAIL_VSS   0.3
set N_ROW      {out 1.0 dummy 1.0 mid 1.5 tap 2.0 foot 2.5}
set BANK_ROW   3.2
set N_BOTTOM   3.8
set GATE_ROW   {c0 0 c1 1 c2 2 c3 3 c4 4 nbias 5 fine 6 stack 7 ring 9 pbias 17}
set RING_STEP  1.0
set P_ROW      {out 0 top 1 dummy 1 tap 2}

# vss tracks beside every ring row. Without them the outer rows coupled up to
# 1.7 fF into fine or pbias and the inner ones 0.2 to 0.8 fF, so the bias
# lines were kicked at some ring edges only. The rise and fall delays then
# differed from stage to stage, a ring-rate spur of 25 dBc.
set SHIELD     {8 10 12 14 16}

# ============================================================================
# Sizes from the schematics
# ============================================================================
# Every width and length comes from spice/ring_cell.sp and spice/ring.sp, so a
# size is changed in the schematic alone.
proc read_sizes {path} {
    set sizes [dict create]
    set file [open $path]
    foreach line [split [read $file] \n] {
        if {![string match -nocase x* $line]} continue
        set size [dict create]
        foreach token $line {
            if {[regexp -nocase {^([wl])=([0-9.]+)u$} $token -> key value]} {
                dict set size [string tolower $key] $value
            }
        }
        if {[dict size $size] == 2} {dict set sizes [lindex $line 0] $size}
    }
    close $file
    return $sizes
}

set SIZE [dict merge [read_sizes spice/ring_cell.sp] [read_sizes spice/ring.sp]]

proc width {name}  {return [dict get $::SIZE $name w]}
proc length {name} {return [dict get $::SIZE $name l]}

proc largest {rows extra} {
    set most [width $extra]
    foreach {name x left gate right} $rows {set most [expr {max($most, [width $name])}]}
    return $most
}

# ============================================================================
# Heights
# ============================================================================
set N_TOP      [expr {$N_BOTTOM + [largest $NMOS xdn1]}]
set GATE_BASE  [expr {$N_TOP + 0.8}]
set P_BOTTOM   [expr {$GATE_BASE + [dict get $GATE_ROW pbias] * $TRACK + 0.82}]
set P_TOP      [expr {$P_BOTTOM + [largest $PMOS xdp1]}]
set P_BASE     [expr {$P_TOP + 0.7}]
set RAIL_VDD   [expr {$P_BASE + 2 * $TRACK + 0.75}]
set HEIGHT     [expr {$RAIL_VDD + 0.6}]

proc gate_y {row} {return [expr {$::GATE_BASE + [dict get $::GATE_ROW $row] * $::TRACK}]}
proc ring_y {node} {return [expr {[gate_y ring] + [dict get $::NODE_ROW $node] * $::RING_STEP}]}
proc n_y {net}    {return [dict get $::N_ROW $net]}
proc p_y {net}    {return [expr {$::P_BASE + [dict get $::P_ROW $net] * $::TRACK}]}
proc line_x {net} {return [dict get $::LINE $net]}
proc inj_y {row}  {return [expr {$::GATE_BASE + [dict get $::INJ_ROW $row] * $::TRACK}]}
proc shield_y {track} {return [expr {$::GATE_BASE + $track * $::TRACK}]}

# Metal5 plates: centre x, bottom and top
proc plate_half {name} {return [expr {[length $name] / 2.0 + 0.6}]}
set top 0
foreach {name x bottom net} $CAPS {
    if {$bottom eq "above"} {set bottom [expr {$top + $PLATE_GAP}]}
    set top [expr {$bottom + 2 * [plate_half $name]}]
    dict set PLATE $net [list $x $bottom $top]
}

# ============================================================================
# Drawing primitives
# ============================================================================
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
               [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc vbar {layer x y1 y2 {half 0.1}} {rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2}
proc hbar {layer y x1 x2 {half 0.1}} {rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]}
proc cut {type x y} {rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]}

# Every metal between two cuts gets a pad long enough for its minimum area
proc stack {x y from to {along v}} {
    set layers {m1 m2 m3 m4 m5}
    for {set level $from} {$level < $to} {incr level} {
        cut via$level $x $y
        if {$level > $from} {
            set metal [lindex $layers [expr {$level - 1}]]
            if {$along eq "v"} {
                rect $metal [expr {$x - 0.13}] [expr {$y - 0.3}] [expr {$x + 0.13}] [expr {$y + 0.3}]
            } else {
                rect $metal [expr {$x - 0.3}] [expr {$y - 0.13}] [expr {$x + 0.3}] [expr {$y + 0.13}]
            }
        }
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent $x $y
}

# ============================================================================
# Devices
# ============================================================================
# S/D terminals stay on Metal1 because the generator's Via1 columns crowd the
# gate contact on a 0.3 um device. The gate contact faces the gate band.
proc mos {type name} {
    if {$type eq "nmos"} {set ends {topc 1 botc 0}} else {set ends {topc 0 botc 1}}
    set via [expr {$name in $::OWN_GATE_VIA ? 0 : 100}]
    return [magic::gencell_makecell sg13g2::sg13_lv_$type w [width $name] l [length $name] \
                nf 1 doports 0 viasrc 0 viadrn 0 viagate $via {*}$ends]
}

# The generator puts the active 0.095 um off the origin, away from the gate
# contact. A device outside the two rows is given the bottom of its active.
proc place_mos {type name x {bottom ""}} {
    set w [width $name]
    set strip_side [expr {$name in $::STRIP_SIDE}]
    if {$type eq "nmos"} {
        if {$bottom eq ""} {set bottom [expr {$strip_side ? $::N_BOTTOM : $::N_TOP - $w}]}
        set origin [expr {$bottom + $w / 2.0 + 0.095}]
    } else {
        if {$bottom eq ""} {set bottom [expr {$strip_side ? $::P_TOP - $w : $::P_BOTTOM}]}
        set origin [expr {$bottom + $w / 2.0 - 0.095}]
    }
    place [mos $type $name] $x $origin
    dict set ::ACTIVE $name [list $bottom [expr {$bottom + $w}]]
}

proc strip_x {name x side} {
    set offset [expr {[length $name] / 2.0 + 0.19}]
    return [expr {$side eq "left" ? $x - $offset : $x + $offset}]
}

# An NMOS strip runs down on Metal1 to the rail, the bank row or a track row
proc nmos_strip {name x side net} {
    set sx [strip_x $name $x $side]
    set end [expr {[lindex [dict get $::ACTIVE $name] 0] + 0.1}]
    if {$net eq "vss"} {
        vbar m1 $sx $::RAIL_VSS $end 0.13
    } elseif {[string match bank* $net]} {
        lassign [dict get $::PLATE $net] px bottom top
        if {abs($sx - $px) > 1.0} {error "$name: $net strip at $sx misses its plate"}
        vbar m1 $sx [expr {$::BANK_ROW - 0.15}] $end 0.13
        if {$bottom < $::BANK_ROW - 0.3} {
            stack $sx $::BANK_ROW 1 5
        } else {
            set meet [expr {($bottom + $top) / 2.0}]
            stack $sx $::BANK_ROW 1 4
            vbar m4 $sx [expr {$::BANK_ROW - 0.15}] [expr {$meet + 0.15}]
            cut via4 $sx $meet
        }
    } else {
        set y [n_y $net]
        vbar m1 $sx [expr {$y - 0.15}] $end 0.13
        stack $sx $y 1 3
    }
    return $sx
}

# A PMOS strip runs up to the rail or a track row
proc pmos_strip {name x side net} {
    set sx [strip_x $name $x $side]
    set end [expr {[lindex [dict get $::ACTIVE $name] 1] - 0.1}]
    if {$net eq "vdd"} {
        vbar m1 $sx $end $::RAIL_VDD 0.13
    } else {
        set y [p_y $net]
        vbar m1 $sx $end [expr {$y + 0.15}] 0.13
        stack $sx $y 1 3
    }
    return $sx
}

# Just above and just below a device's active, where its gate column begins
proc above {name} {return [expr {[lindex [dict get $::ACTIVE $name] 1] + 0.1}]}
proc below {name} {return [expr {[lindex [dict get $::ACTIVE $name] 0] - 0.1}]}

# ============================================================================
# Injection device
# ============================================================================
# The NMOS row has no room for a long channel between the strips of its
# neighbours, so the device is drawn in the gate band. Its source reaches the
# vss rail through the column it leaves free in the NMOS row, and its drain
# lands on the tap gate column, which carries out under the out line.
proc draw_injection {} {
    global INJ_X RAIL_VSS
    set top [inj_y top]
    set bottom [expr {$top - [width xinj]}]
    if {$bottom < [inj_y vss] + 0.35} {error "xinj: a [width xinj] um channel reaches its source jog"}
    place_mos nmos xinj $INJ_X $bottom
    set end [expr {$bottom + 0.1}]

    # Source to the vss rail
    set source [strip_x xinj $INJ_X left]
    set y [inj_y vss]
    vbar m1 $INJ_X $RAIL_VSS [expr {$y + 0.13}] 0.13
    hbar m1 $y [expr {$source - 0.13}] [expr {$INJ_X + 0.13}] 0.13
    vbar m1 $source [expr {$y - 0.13}] $end 0.13

    # Drain to the tap gate column
    set drain [strip_x xinj $INJ_X right]
    set column [line_x out]
    set y [inj_y drain]
    vbar m1 $drain [expr {$y - 0.13}] $end 0.13
    hbar m1 $y [expr {$drain - 0.13}] [expr {$column + 0.15}] 0.13
    cut via1 $column $y

    # Gate up to the injection line
    set via [expr {$top + 0.45}]
    set stack_y [gate_y stack]
    vbar m1 $INJ_X [expr {$top + 0.2}] [expr {$via + 0.2}] 0.13
    cut via1 $INJ_X $via
    vbar m2 $INJ_X [expr {$via - 0.15}] [expr {$stack_y + 0.15}]
    stack $INJ_X $stack_y 2 4 h
}

# ============================================================================
# Stage
# ============================================================================
proc draw_stage {} {
    global PITCH NMOS PMOS CAPS HEIGHT RAIL_VSS RAIL_VDD P_BOTTOM
    load ring_cell -silent
    set reach [dict create]

    # Rails, taps and well
    hbar m1 $RAIL_VSS 0 $PITCH 0.25
    rect ptap 0 [expr {$RAIL_VSS - 0.2}] $PITCH [expr {$RAIL_VSS + 0.2}]
    rect ptapc 0.2 [expr {$RAIL_VSS - 0.15}] [expr {$PITCH - 0.2}] [expr {$RAIL_VSS + 0.15}]
    rect nwell 0 [expr {$P_BOTTOM - 0.31}] $PITCH $HEIGHT
    hbar m1 $RAIL_VDD 0 $PITCH 0.25
    rect ntap 0.25 [expr {$RAIL_VDD - 0.2}] [expr {$PITCH - 0.25}] [expr {$RAIL_VDD + 0.2}]
    rect ntapc 0.35 [expr {$RAIL_VDD - 0.15}] [expr {$PITCH - 0.35}] [expr {$RAIL_VDD + 0.15}]

    # Transistors and their strips
    foreach {name x left gate right} $NMOS {
        place_mos nmos $name $x
        foreach side {left right} net [list $left $right] {
            set sx [nmos_strip $name $x $side $net]
            if {[dict exists $::N_ROW $net]} {dict lappend reach n_$net $sx}
        }
        dict set nmos_gate $x [list $name $gate]
    }
    foreach {name x left gate right} $PMOS {
        place_mos pmos $name $x
        foreach side {left right} net [list $left $right] {
            set sx [pmos_strip $name $x $side $net]
            if {[dict exists $::P_ROW $net]} {dict lappend reach p_$net $sx}
        }
        dict set pmos_gate $x [list $name $gate]
    }

    # Injection device in the gate band
    draw_injection

    # Gate columns on Metal2. A pair shares one column from gate to gate and
    # meets its line on the stack row.
    set stack_y [gate_y stack]
    foreach {x device} $nmos_gate {
        lassign $device name gate
        if {[dict exists $pmos_gate $x]} {
            vbar m2 $x [above $name] [below [lindex [dict get $pmos_gate $x] 0]]
            stack $x $stack_y 2 4 h
        } else {
            vbar m2 $x [above $name] [expr {[gate_y $gate] + 0.15}]
            cut via2 $x [gate_y $gate]
        }
    }
    foreach {x device} $pmos_gate {
        lassign $device name gate
        if {![dict exists $nmos_gate $x]} {
            vbar m2 $x [expr {[gate_y $gate] - 0.15}] [below $name]
            cut via2 $x [gate_y $gate]
        }
    }

    # The dummy's gate column lands here in the stages that have one
    vbar m2 $::DUMMY_X [expr {$stack_y - 0.3}] [expr {$stack_y + 0.3}] 0.13
    stack $::DUMMY_X $stack_y 2 4 h
    foreach net {injg enable} {
        vbar m4 [line_x $net] [expr {$stack_y - 0.4}] [expr {$stack_y + 0.4}]
    }

    # Global tracks and shields, joined by the neighbouring slices
    foreach net {c0 c1 c2 c3 c4 nbias fine pbias} {
        hbar m3 [gate_y $net] 0 $PITCH
    }
    foreach track $::SHIELD {
        hbar m3 [shield_y $track] 0 $PITCH
    }

    # Local tracks and the out, tap and in lines
    set out [line_x out]
    set tap [line_x tap]
    foreach key {n_out n_tap p_out p_tap} line [list $out $tap $out $tap] {
        dict lappend reach $key $line
    }
    foreach key {n_out n_mid n_tap n_foot p_out p_top p_tap} {
        set xs [lsort -real [dict get $reach $key]]
        set net [string range $key 2 end]
        set y [expr {[string match n_* $key] ? [n_y $net] : [p_y $net]}]
        hbar m3 $y [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}]
    }
    foreach {net x} [list out $out tap $tap] {
        vbar m4 $x [expr {[n_y $net] - 0.15}] [expr {[p_y $net] + 0.15}]
        cut via3 $x [n_y $net]
        cut via3 $x [p_y $net]
    }
    set highest [expr {[gate_y ring] + 3 * $::RING_STEP}]
    vbar m4 [line_x in] [expr {$stack_y - 0.15}] [expr {$highest + 0.15}]

    # Capacitors. A full contact cover leaves room for the one Vmim that a
    # 1.14 um plate holds, because the generator's 0.2 um inset does not.
    foreach {name x bottom net} $CAPS {
        set cell [magic::gencell_makecell sg13g2::cap_cmim w [width $name] l [length $name] \
                      cap_surround 0 doports 0]
        lassign [dict get $::PLATE $net] px bottom top
        place $cell $x [expr {($bottom + $top) / 2.0}]
    }

    # Top plate on TopMetal1, reached through an island above the plate that
    # lies under the out line
    lassign $::TOP_PLATE left step right
    set island 0
    set tall 0
    set short 0
    dict for {net plate} $::PLATE {
        lassign $plate px bottom top
        if {abs($px - $out) < 1.6} {set island [expr {max($island, $top + 0.61)}]}
        if {$px < $step} {set tall [expr {max($tall, $top)}]} else {set short [expr {max($short, $top)}]}
    }
    rect m5 [expr {$out - 0.31}] [expr {$island - 0.31}] [expr {$out + 0.31}] [expr {$island + 0.31}]
    cut via4 $out $island
    rect via5 [expr {$out - 0.31}] [expr {$island - 0.31}] [expr {$out + 0.31}] [expr {$island + 0.31}]
    rect m6 $left 0.5 $step [expr {$tall - 0.45}]
    rect m6 $step 0.5 $right [expr {max($short - 0.45, $island + 0.7)}]

    # Bottom plate of the fixed capacitor to the vss rail
    stack $::VSS_TIE $RAIL_VSS 1 5 h
}

# ============================================================================
# Tap dummy
# ============================================================================
proc draw_dummy {} {
    global DUMMY_X
    load ring_tap_dummy -silent
    place_mos nmos xdn1 $DUMMY_X
    place_mos pmos xdp1 $DUMMY_X
    vbar m2 $DUMMY_X [above xdn1] [below xdp1]
    nmos_strip xdn1 $DUMMY_X left vss
    set n [nmos_strip xdn1 $DUMMY_X right dummy]
    pmos_strip xdp1 $DUMMY_X left vdd
    set p [pmos_strip xdp1 $DUMMY_X right dummy]

    set line [line_x dummy]
    hbar m3 [n_y dummy] [expr {$line - 0.25}] [expr {$n + 0.25}]
    hbar m3 [p_y dummy] [expr {$line - 0.25}] [expr {$p + 0.25}]
    vbar m4 $line [expr {[n_y dummy] - 0.15}] [expr {[p_y dummy] + 0.15}]
    cut via3 $line [n_y dummy]
    cut via3 $line [p_y dummy]
}

# ============================================================================
# Ring
# ============================================================================
proc slot_x {slot x} {
    if {$slot % 2} {return [expr {($slot + 1) * $::PITCH - $x}]}
    return [expr {$slot * $::PITCH + $x}]
}

proc place_slot {cell slot} {
    if {$slot % 2} {
        place $cell [expr {($slot + 1) * $::PITCH}] 0 h
    } else {
        place $cell [expr {$slot * $::PITCH}] 0
    }
}

proc draw_ring {} {
    global ORDER PITCH RAIL_VSS RAIL_VDD
    load ring -silent

    # Stages, with a tap dummy wherever the tap has no outside load
    foreach stage $ORDER slot {0 1 2 3 4 5 6 7 8} {
        dict set slot_of $stage $slot
        place_slot ring_cell $slot
        if {$stage ni {0 2}} {place_slot ring_tap_dummy $slot}
    }

    # Enable and injection gates: run and inj on the end stages, rails
    # elsewhere. The vss lines also tie the shields.
    set stack_y [gate_y stack]
    foreach stage $ORDER {
        set slot [dict get $slot_of $stage]
        set x [slot_x $slot [line_x enable]]
        if {$stage == 8} {
            vbar m4 $x $stack_y [expr {$RAIL_VDD - 1.0}]
            pin run m4 [expr {$x - 0.1}] [expr {$RAIL_VDD - 1.4}] [expr {$x + 0.1}] [expr {$RAIL_VDD - 1.0}]
        } else {
            vbar m4 $x $stack_y [expr {$RAIL_VDD + 0.15}]
            stack $x $RAIL_VDD 1 4 h
        }
        set x [slot_x $slot [line_x injg]]
        if {$stage == 0} {
            vbar m4 $x [expr {$RAIL_VSS + 1.0}] $stack_y
            pin inj m4 [expr {$x - 0.1}] [expr {$RAIL_VSS + 1.0}] [expr {$x + 0.1}] [expr {$RAIL_VSS + 1.4}]
        } else {
            vbar m4 $x [expr {$RAIL_VSS - 0.15}] [expr {[shield_y [lindex $::SHIELD end]] + 0.15}]
            stack $x $RAIL_VSS 1 4 h
            foreach track $::SHIELD {cut via3 $x [shield_y $track]}
        }
    }

    # Ring nodes on Metal3. The two one-slot links are drawn as long as the
    # two-slot ones, so every node carries the same wire.
    set span [expr {2 * $PITCH + [line_x in] - [line_x out]}]
    foreach stage {0 1 2 3 4 5 6 7 8} {
        set node p$stage
        set from [slot_x [dict get $slot_of $stage] [line_x out]]
        set to [slot_x [dict get $slot_of [expr {($stage + 1) % 9}]] [line_x in]]
        set y [ring_y $node]
        set left [expr {min($from, $to)}]
        set right [expr {max($from, $to)}]
        if {$right - $left < $span} {
            if {$left + $span <= 9 * $PITCH} {
                set right [expr {$left + $span}]
            } else {
                set left [expr {$right - $span}]
            }
        }
        hbar m3 $y [expr {$left - 0.25}] [expr {$right + 0.25}]
        cut via3 $from $y
        cut via3 $to $y
        set middle [expr {($from + $to) / 2.0}]
        pin $node m3 [expr {$middle - 0.2}] [expr {$y - 0.1}] [expr {$middle + 0.2}] [expr {$y + 0.1}]
    }

    # Ports on the rails, the global tracks and the two outside taps
    pin vss m1 0.2 [expr {$RAIL_VSS - 0.25}] 1.0 [expr {$RAIL_VSS + 0.25}]
    pin vdd m1 0.2 [expr {$RAIL_VDD - 0.25}] 1.0 [expr {$RAIL_VDD + 0.25}]
    foreach net {c0 c1 c2 c3 c4 nbias fine pbias} {
        pin $net m3 0.2 [expr {[gate_y $net] - 0.1}] 1.0 [expr {[gate_y $net] + 0.1}]
    }
    foreach stage {0 2} {
        set x [slot_x [dict get $slot_of $stage] [line_x tap]]
        set y [n_y tap]
        pin tap$stage m4 [expr {$x - 0.1}] [expr {$y + 0.5}] [expr {$x + 0.1}] [expr {$y + 0.9}]
    }
}

# ============================================================================
# Write
# ============================================================================
if {[catch {
    draw_stage
    draw_dummy
    draw_ring
    file mkdir build/gds
    gds write build/gds/ring.gds
} message]} {
    puts stderr "ring.tcl: $message"
    exit 1
}
quit -noprompt
