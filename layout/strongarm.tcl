# HELPERS
# Coordinates are in um on the 5 nm grid, the device origin is its centre
proc um {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc patch {layer x y half_width half_height} {
    rect $layer [expr {$x - $half_width}] [expr {$y - $half_height}] [expr {$x + $half_width}] [expr {$y + $half_height}]
}

proc hwire {layer x1 x2 y {width 0.28}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.33}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# m1 and m2 each need 30 nm more overlap of the cut in one direction, given as h or v
proc via1 {x y {m1 v} {m2 h}} {
    patch via1 $x $y 0.13 0.13
    if {$m1 eq "v"} { patch m1 $x $y 0.13 0.16 } else { patch m1 $x $y 0.16 0.13 }
    if {$m2 eq "v"} { patch m2 $x $y 0.13 0.16 } else { patch m2 $x $y 0.16 0.13 }
}

proc via2 {x y {m2 h}} {
    patch via2 $x $y 0.14 0.14
    if {$m2 eq "v"} { patch m2 $x $y 0.14 0.185 } else { patch m2 $x $y 0.185 0.14 }
    patch m3 $x $y 0.165 0.165
}

# DEVICES
# Contact pitch of the generators, measured on their output
proc pitch {l nf} {
    if {$nf > 1 && $l < 0.185} { return 0.48 }
    return [expr {$l + 0.29}]
}

proc device_cell {gen args} {
    global cells
    set key [list $gen {*}$args]
    if {![info exists cells($key)]} {
        units internal
        set cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__$gen {*}$args guard 0]
        units microns
    }
    return $cells($key)
}

proc place {cell name x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
    identify $name
}

# One device of nf fingers, with its source and drain brought to m2 and its gate to m1 over the top contacts.
# The drain takes the inner columns, which are fewer. access(name,d|s|g) is where an m3 drop may land.
proc mosfet {name gen wf l nf x y {flip 0}} {
    global access
    set gate_space [expr {[string match pfet* $gen] ? 0.32 : 0.275}]
    place [device_cell $gen w $wf l $l nf $nf] $name $x $y [expr {$flip ? "h" : "0"}]
    set p [pitch $l $nf]
    set sign [expr {$flip ? -1 : 1}]
    set drains {}
    set sources {}
    for {set k 0} {$k <= $nf} {incr k} {
        set column [expr {$x + $sign * ($k - $nf / 2.0) * $p}]
        if {$nf == 1 ? $k == 0 : $k % 2 == 1} { lappend drains $column } else { lappend sources $column }
    }
    set top [expr {$y + $wf / 2.0 + $gate_space}]
    set bottom [expr {$y - $wf / 2.0 - $gate_space}]
    set interleaved [expr {$nf > 1 && $l < 0.26}]

    # gate
    set upper {}
    set lower {}
    for {set j 0} {$j < $nf} {incr j} {
        set gx [expr {$x + $sign * ($j + 0.5 - $nf / 2.0) * $p}]
        if {$interleaved && $j % 2 == 0} { lappend lower $gx } else { lappend upper $gx }
    }
    if {$interleaved} {
        set join [expr {$x - $sign * ($nf / 2.0 * $p + 0.4)}]
        hwire m1 $join [expr {$sign > 0 ? [tcl::mathfunc::max {*}$upper] : [tcl::mathfunc::min {*}$upper]}] $top 0.23
        hwire m1 $join [expr {$sign > 0 ? [tcl::mathfunc::max {*}$lower] : [tcl::mathfunc::min {*}$lower]}] $bottom 0.23
        vwire m1 $join $bottom $top 0.23
    } else {
        # the lower contacts alone are under the m1 area rule
        hwire m1 [expr {[tcl::mathfunc::min {*}$upper] - 0.2}] [expr {[tcl::mathfunc::max {*}$upper] + 0.2}] $top 0.23
        hwire m1 [expr {[tcl::mathfunc::min {*}$upper] - 0.2}] [expr {[tcl::mathfunc::max {*}$upper] + 0.2}] $bottom 0.23
    }
    via1 $x $top h h
    set access($name,g) [list $x $top]

    # source and drain
    set reach 0.75
    if {$nf == 1} {
        foreach term {d s} column [list [lindex $drains 0] [lindex $sources 0]] other [list [lindex $sources 0] [lindex $drains 0]] {
            via1 $column $y v v
            set out [expr {$column + ($column > $other ? $reach : -$reach)}]
            hwire m2 $column $out $y 0.26
            set access($name,$term) [list $out $y]
        }
    } else {
        set left [expr {$x - $nf / 2.0 * $p - $reach}]
        set right [expr {$x + $nf / 2.0 * $p + $reach}]
        foreach term {d s} columns [list $drains $sources] level [list [expr {$y + 0.25}] [expr {$y - 0.25}]] \
                out [expr {$flip ? [list $right $left] : [list $left $right]}] {
            foreach column $columns { via1 $column $level v h }
            set ends [concat $columns $out]
            hwire m2 [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] $level 0.26
            set access($name,$term) [list $out $level]
        }
    }
}

# A column of m copies that share one gate poly, with source and drain rails on m2. The drain is reached above
# the column, the source below it, and the gate at the bottom contact, carried out on m1 to the drain side.
proc stack {name gen wf l m x top {flip 0}} {
    global access
    set step [expr {$wf + 0.55}]
    set y [expr {$top - ($m - 1) / 2.0 * $step}]
    place [device_cell $gen w $wf l $l nf 1 m $m poverlap 1] $name $x $y [expr {$flip ? "h" : "0"}]
    set p [pitch $l 1]
    set sign [expr {$flip ? -1 : 1}]
    set first [expr {$y - ($m - 1) / 2.0 * $step}]
    set drain [expr {$x - $sign * $p / 2}]
    set source [expr {$x + $sign * $p / 2}]
    foreach column [list $drain $source] {
        for {set i 0} {$i < $m} {incr i} { via1 $column [expr {$first + $i * $step}] v v }
    }
    vwire m2 $drain [expr {$first - 0.03}] [expr {$top + 0.55}] 0.26
    vwire m2 $source [expr {$first - 0.7}] [expr {$top + 0.03}] 0.26
    for {set i 1} {$i <= $m} {incr i} {
        hwire m1 [expr {$x - 0.2}] [expr {$x + 0.2}] [expr {$first + ($i - 0.5) * $step}] 0.23
    }
    set bottom [expr {$first - $step / 2.0}]
    set out [expr {$x - $sign * 0.85}]
    hwire m1 $x $out $bottom 0.23
    via1 $out $bottom h h
    set access($name,d) [list $drain [expr {$top + 0.55}]]
    set access($name,s) [list $source [expr {$first - 0.7}]]
    set access($name,g) [list $out $bottom]
}

# the contact heads are 2 um long, so the via may sit anywhere from 0.1 to 1.9 um beyond the body
proc resistor {name gen l x y {head {}}} {
    global access
    place [device_cell $gen l $l] $name $x $y 90
    if {$head eq ""} { set head [expr {$l / 2.0 + 1.0}] }
    foreach term {a b} side {-1 1} {
        set hx [expr {$x + $side * $head}]
        via1 $hx $y h h
        set access($name,$term) [list $hx $y]
    }
}

# TAPS
proc tap {kind x1 x2 y} {
    if {$kind eq "n"} { set diffusion nsd; set contact nsc } else { set diffusion psd; set contact psc }
    rect $diffusion $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.25}] [expr {$y - 0.085}] [expr {$x2 - 0.25}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.19}] [expr {$y - 0.3}] [expr {$x2 - 0.19}] [expr {$y + 0.3}]
    rect via1 [expr {$x1 + 0.3}] [expr {$y - 0.13}] [expr {$x2 - 0.3}] [expr {$y + 0.13}]
    rect m2 [expr {$x1 + 0.19}] [expr {$y - 0.3}] [expr {$x2 - 0.19}] [expr {$y + 0.3}]
}

proc pin {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# ROUTING
# A terminal drops on m3 to a level, usually its net's track in the channel under its row
proc drop {name term level} {
    global access
    lassign $access($name,$term) x y
    via2 $x $y h
    vwire m3 $x $y $level
    via2 $x $level h
    return $x
}

proc track {level x1 x2} { hwire m2 [expr {min($x1, $x2) - 0.2}] [expr {max($x1, $x2) + 0.2}] $level }

# CORE
# The p half of every pair is the mirror image of the n half about x = 0
load strongarm
units microns
snap internal
box values 0 0 0 0

proc slot {l nf} { return [expr {$nf * [pitch $l $nf] / 2.0 + ($nf == 1 ? [pitch $l 1] / 2.0 : 0) + 1.1}] }

# Nets of the p half
proc mirrored {net} {
    foreach {one other} {_n _p _p _n outn outp outp outn} {
        if {[string match *$one $net]} { return [string range $net 0 end-[string length $one]]$other }
    }
    return $net
}

# name generator finger_width l nf flip {d g s of the n half} x; the first device of a row sits on the axis unless
# the row starts with a pair, and a device without x follows the one before it. The input pair is split into a and
# b halves of one device each side of the tail, and the pull-downs start the latch row, so the cross-coupled gates
# meet at the axis. The latch equaliser takes the axis of the p row, so the output equaliser is drawn as two halves
# of 0.5 um. The p row is placed by hand, so that each of its drops lands on the latch row's rise of the same net or
# stays 0.7 um clear of the latch row's rises. The release pull-down's gate stands over that of the release pull-up.
set rows {
    PL centre {
        {Xequal_latch pfet_01v8 0.5 0.15 1 0 {latch_p ckl latch_n}}
        {Xequal_out pfet_01v8 0.5 0.15 1 0 {outp ckl outn} 3.4}
        {Xpull_up pfet_01v8_lvt 0.5 0.35 1 0 {outn outp vdd} 6.1}
        {Xreset_latch pfet_01v8 0.5 0.15 1 0 {latch_n ckl vdd} 9.46}
        {Xreset pfet_01v8 1 0.15 1 0 {outn ckl vdd} 12.36}
    }
    NL pair {
        {Xpull_down nfet_01v8_lvt 1 0.15 4 1 {outn outp latch_n}}
        {Xcouple nfet_01v8_lvt 1 0.15 4 1 {latch_n release_n latch_tail}}
        {Xrelease_down nfet_01v8 0.42 0.15 1 0 {release_n first_n vss} 10.36}
        {Xlatch_tail nfet_01v8 1.5 0.15 2 0 {latch_tail ckl vss}}
    }
    PF centre {
        {Xinductor_switch pfet_01v8 2 0.15 4 0 {inductor_source ai_off vdd}}
        {Xinductor pfet_01v8_lvt 1 0.35 2 1 {first_n inductor_gate_n inductor_source}}
        {Xprecharge pfet_01v8 0.84 0.15 1 0 {first_n cks vdd}}
        {Xrelease_up pfet_01v8_lvt 2 0.35 2 0 {release_n first_n vdd}}
    }
    NF centre {
        {Xinput_tail nfet_01v8 1 0.15 2 0 {input_tail cks vss}}
        {Xinn nfet_01v8 1 0.25 2 0 {first_p inn input_tail}}
        {Xinp nfet_01v8 1 0.25 2 0 {first_n inp input_tail}}
    }
}

# Channel of each net that does not use the channel under its own row. The latch row rises into the p row's
# channel, the release pull-up rises into the latch row's channel, and the release pull-down's gate drops through
# the first-stage p row to its channel.
array set home_channel {
    NL,outp PL NL,outn PL NL,latch_p PL NL,latch_n PL NL,ckl PL
    PF,release_p NL PF,release_n NL
    NL,first_p PF NL,first_n PF
}
proc home {row net} {
    global home_channel
    if {[info exists home_channel($row,$net)]} { return $home_channel($row,$net) }
    return $row
}

# Channel tracks nearest the row first
set priority {outp latch_p ckl latch_n outn latch_tail release_p release_n inductor_gate_p inductor_gate_n
              inductor_source input_tail cks inp inn ai_off}

proc place_row {row start devices y} {
    global members
    set height 0
    foreach device $devices { set height [expr {max($height, [lindex $device 2])}] }
    set y [expr {$y - $height / 2.0 - 1.2}]
    set cursor [expr {$start eq "pair" ? 0.6 : 0}]
    set members($row) {}
    foreach device $devices {
        lassign $device name gen wf l nf flip nets at
        if {$start eq "centre" && $cursor == 0} {
            mosfet $name $gen $wf $l $nf 0 $y
            lappend members($row) [list $name $nets]
            set cursor [slot $l $nf]
            continue
        }
        set half [slot $l $nf]
        set x [expr {$at eq "" ? $cursor + $half : $at}]
        if {$name in {Xinn Xinp}} {
            set pname ${name}_a
            set nname ${name}_b
            set pnets $nets
        } else {
            set pname ${name}_p
            set nname ${name}_n
            set pnets [lmap net $nets { mirrored $net }]
        }
        mosfet $nname $gen $wf $l $nf $x $y $flip
        mosfet $pname $gen $wf $l $nf [expr {-$x}] $y [expr {!$flip}]
        lappend members($row) [list $nname $nets] [list $pname $pnets]
        set cursor [expr {$x + $half}]
    }
    return [list $y [expr {$y - $height / 2.0 - 1.0}]]
}

# One track per net of the row, vdd and vss excepted, in the channel under it
proc channel {row y {skip {vdd vss}}} {
    global members level
    set priority $::priority
    # the switches rise into the input stage's channel from below, so there the first stage takes the last tracks
    if {$row eq "NF"} { set priority [concat {inn inp} $priority {first_n first_p}] } else { set priority [concat {first_p first_n} $priority] }
    set nets {}
    foreach {other start devices} [concat $::rows [expr {[info exists ::strips] ? $::strips : {}}]] {
        foreach device $devices {
            set spec [lindex $device end]
            foreach net [concat $spec [lmap net $spec { mirrored $net }]] {
                if {[home $other $net] eq $row && $net ni $nets && $net ni $skip} { lappend nets $net }
            }
        }
    }
    set nets [lsort -command [list apply {{order a b} {
        set i [lsearch $order $a]; set j [lsearch $order $b]
        if {$i < 0} { set i 99 }
        if {$j < 0} { set j 99 }
        return [expr {$i - $j}]
    }} $priority] $nets]
    foreach net $nets {
        set level($row,$net) $y
        set y [expr {$y - 0.5}]
        # The release pull-ups rise 0.22 um beside the latch tail's drops, so a spare track keeps their via2 pads
        # apart. The spare under release_n gives both release nodes the same clearance to the tap.
        if {$row eq "NL" && $net in {latch_tail release_n}} { set y [expr {$y - 0.5}] }
        # a spare track between the first-stage tracks, and another over the tap, keeps both nodes alike
        if {$row eq "NF" && $net in {first_n first_p}} { set y [expr {$y - 0.5}] }
    }
    return [expr {$y + 0.2}]
}

# ROWS AND RAILS
set y 0.0
set rail(top) $y
foreach {row start devices} $rows {
    if {$row eq "PL"} {
        set y [expr {$y - 1.6}]
        set rail(well_top) $y
    }
    if {$row eq "PF"} {
        set y [expr {$y - 1.6}]
        set rail(PF_top) $y
    }
    if {$row eq "NF"} {
        # the resistors stand between the well and the input stage, each on its own side of the axis
        set y [expr {$y - 1.6}]
        set rail(PF_below) $y
        set y [expr {$y - 1.3}]
        set resistor_y $y
        set y [expr {$y - 0.5}]
    }
    set y [lindex [place_row $row $start $devices $y] 1]
    set y [channel $row $y]
    set y [expr {$y - 0.4}]
    set rail($row) $y
    set y [expr {$y - 0.3}]
}
# each head lands under the drop of its own net in the channel above
resistor Xinductor_r_n res_high_po_0p35 4 7.08 $resistor_y 3.28
resistor Xinductor_r_p res_high_po_0p35 4 -7.08 $resistor_y 3.28

# STEERING SWITCHES
# Each bit's two switches stand side by side under the input stage with their steering node between them; the
# columns hang from one top line so the first-stage drains rise equally far.
set switch_top [expr {$rail(NF) - 1.3}]
# bit l m x_p x_n: bit 5 sits on the axis, the pairs on the right are mirrored, and every drain rises either
# under a drain of its own net in the input stage or clear of it
set pairs {
    5 0.15 8 -0.51 0.51
    3 0.15 2 -3.92 -2.9
    1 0.3 1 -7.42 -6.25
    4 0.15 4 3.92 2.9
    2 0.15 1 7.27 6.25
    0 0.6 1 11.595 10.125
}
foreach {bit l m xp xn} $pairs {
    set flip [expr {$xp > $xn}]
    stack Xsteer_p$bit nfet_01v8 0.42 $l $m $xp $switch_top $flip
    stack Xsteer_n$bit nfet_01v8 0.42 $l $m $xn $switch_top [expr {!$flip}]
    lassign $access(Xsteer_p$bit,s) x1 ys
    lassign $access(Xsteer_n$bit,s) x2
    hwire m2 $x1 $x2 $ys 0.26
    set steer_at($bit) [list [expr {($x1 + $x2) / 2.0}] $ys]
}

# CASCODES
# Each bit's cascodes hang straight under its own switch pair, so the steering node is only the pair's sources and
# the cascode drains. The unit node takes the long way down to the array instead, on a lane of its own.
# bit x flip copies unit_lane, with bit 5 split in two columns whose gates meet on the axis
set cascodes {
    5 -0.85 1 16 -0.68
    5 0.85 0 16 -0.68
    3 -3.015 0 8 -2.925
    1 -6.44 0 2 -6.6
    4 3.015 1 16 3.065
    2 6.365 1 4 6.275
    0 10.465 1 1 10.07
}
set cascode_floor $switch_top
set index 0
foreach {bit x flip count lane} $cascodes {
    lassign $steer_at($bit) mid ys
    set name Xcascode${bit}_[incr index]
    stack $name nfet_01v8 0.42 0.5 $count $x [expr {$ys - 1.0}] $flip
    lassign $access($name,d) drain
    vwire m2 $drain [expr {$ys - 0.45}] $ys 0.26
    hwire m2 $mid $drain $ys 0.26
    lassign $access($name,s) source bottom
    set bar [expr {$bottom - 0.6}]
    vwire m2 $source $bottom $bar 0.26
    hwire m2 $source $lane $bar ;# as tall as the via2 pad, which leaves a notch on a narrower bar
    if {![info exists unit_top($bit)]} {
        via2 $lane $bar h
        set unit_top($bit) [list $lane $bar]
        lappend cascode_gates $name
    }
    set cascode_floor [expr {min($cascode_floor, $bar)}]
}

# The cascode gates land on the top track. The track under it takes trimb1, whose rise is the only one that stays
# 0.72 um clear of every gate drop.
set switch_nets {cascode_bias trimb1 trim5 trimb4 trimb2 trimb0 trimb3}
set y [expr {$cascode_floor - 0.7}]
foreach net $switch_nets {
    set level(SW,$net) $y
    set y [expr {$y - 0.5}]
}
set rail(SW) [expr {$y - 0.2}]
foreach name $cascode_gates { lappend stubs(SW,cascode_bias) [drop $name g $level(SW,cascode_bias)] }

# UNIT ARRAY
# Three columns of long units. Bits 5, 3 and 1 are split between the outer columns, bits 4, 2 and 0 fill the
# middle one, and the bias diodes end the outer columns.
set pitch_unit 0.97
set array_top [expr {$rail(SW) - 1.0}]
set xA -10.0
set columns [list \
    A $xA -1 {{unit 5 16} {unit 3 4} {unit 1 1} {diode - 2}} \
    B [expr {$xA + 8.92}] 1 {{unit 4 16} {unit 2 4} {unit 0 1}} \
    C [expr {$xA + 19.18}] 1 {{unit 5 16} {unit 3 4} {unit 1 1} {diode - 2}}]
# Depth of each bit's joint under the top of its segment. The m4 rows through the joints overlap across the array,
# so the joints of different bits must lie at least 0.63 um apart.
array set joint_depth {5 7.76 3 1.94 1 0.97 4 3.88 2 0.97 0 0.15}

foreach {column x side segments} $columns {
    set drain [expr {$x + $side * 4.145}]
    set source [expr {$x - $side * 4.145}]
    set top $array_top
    set column_x($column) $x
    foreach segment $segments {
        lassign $segment kind bit count
        set centre [expr {$top - $count * $pitch_unit / 2.0}]
        set first [expr {$top - ($count - 0.5) * $pitch_unit}]
        set last [expr {$top - 0.5 * $pitch_unit}]
        switch $kind {
            unit { set name Xunit${bit}$column }
            diode { set name Xsource_diode$column }
        }
        place [device_cell nfet_01v8 w 0.42 l 8 nf 1 m $count poverlap 1] $name $x $centre
        for {set i 0} {$i < $count} {incr i} {
            set row [expr {$last - $i * $pitch_unit}]
            if {$kind eq "diode"} {
                # diode units: each drain joins the gate strip above it on m1
                rect m1 [expr {$x + $side * 3.9}] $row [expr {$x + $side * 4.26}] [expr {$row + 0.485}]
            } else {
                via1 $drain $row v v
            }
        }
        if {$kind eq "unit"} {
            vwire m2 $drain [expr {$first - 0.03}] [expr {$last + 0.03}] 0.26
            set joint [expr {$top - $joint_depth($bit)}]
            vwire m2 $drain $joint [expr {$last + 0.03}] 0.26
            via2 $drain $joint v
            lappend unit_joint($bit) [list $drain $joint]
        }
        set top [expr {$top - $count * $pitch_unit}]
    }
    for {set i 0} {$i < 23} {incr i} { via1 $source [expr {$array_top - ($i + 0.5) * $pitch_unit}] v v }
    set column_bottom($column) $top
    set array_bottom $top
    vwire m2 $source [expr {$array_bottom + 0.3}] [expr {$array_top + 0.9}] 0.26
}

# The unit lanes come down over the array on m3 and land on an m4 row through each bit's joints
proc via3_lane {x y} {
    patch via3 $x $y 0.16 0.16
    patch m3 $x $y 0.165 0.25
    patch m4 $x $y 0.165 0.165
}
foreach bit {0 1 2 3 4 5} {
    lassign $unit_top($bit) lane y1
    set joints $unit_joint($bit)
    lassign [lindex $joints 0] x_joint y_joint
    vwire m3 $lane $y1 $y_joint
    # bit 4's lane ends on its own joint
    if {abs($lane - $x_joint) < 0.01 && [llength $joints] == 1} { continue }
    set xs [list $lane]
    foreach joint $joints {
        lassign $joint x y
        patch m3 $x $y 0.25 0.25
        patch via3 $x $y 0.16 0.16
        lappend xs $x
    }
    via3_lane $lane $y_joint
    hwire m4 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y_joint 0.33
}

# BIAS LINES
# source_bias and cascode_bias run under the array
set level(BIAS,source_bias) [expr {$array_bottom - 0.8}]
set level(BIAS,cascode_bias) [expr {$array_bottom - 1.3}]
set rail(array) [expr {$array_bottom - 2.0}]
foreach column {A B C} {
    via1 $column_x($column) $column_bottom($column) h h
    set access(gate$column,g) [list $column_x($column) $column_bottom($column)]
    lappend stubs(BIAS,source_bias) [drop gate$column g $level(BIAS,source_bias)]
}

# TRIM INVERTERS
# Each inverter's pfet stands over its nfet. One trim line of each bit rises straight to its switch gate, so the
# inverter sits under that gate, and the other line takes a track in the switches' channel.
set edge 17.0
# bit x flip straight_net
set inverters {
    0 12.445 0 trim0
    1 -8.27 0 trim1
    2 8.12 0 trim2
    3 -4.77 1 trim3
    4 4.77 0 trim4
    5 0.39 1 trimb5
    ai -11.9 0 {}
}
set rail(CP) [expr {$rail(array) - 1.9}]
set yp [expr {$rail(CP) - 1.3}]
set yn [expr {$yp - 3.0}]
set rail(CN) [expr {$yn - 1.3}]
set y [expr {$rail(CN) - 0.7}]
foreach net {trim0 trim1 trim2 trim3 trim4 trim5 ai_en} {
    set level(PIN,$net) $y
    set y [expr {$y - 0.5}]
}
set pin_bottom $y
foreach {bit x flip straight} $inverters {
    if {$bit eq "ai"} {
        set input ai_en
        set output ai_off
        set p Xai_off_p
        set n Xai_off_n
    } else {
        set input trim$bit
        set output trimb$bit
        set p Xtrim_inv_p$bit
        set n Xtrim_inv_n$bit
    }
    mosfet $p pfet_01v8 0.42 0.15 1 $x $yp $flip
    mosfet $n nfet_01v8 0.42 0.15 1 $x $yn $flip
    drop $p s $rail(CP)
    drop $n s $rail(CN)
    lassign $access($p,g) gx gy
    via2 $gx $gy h
    drop $n g $level(PIN,$input)
    lappend stubs(PIN,$input) $gx [expr {-$edge}]
    lassign $access($p,d) dx dy
    via2 $dx $dy h
    lassign $access($n,d) dx dy
    via2 $dx $dy h
    if {$bit eq "ai"} {
        vwire m3 $dx $dy $yp
        vwire m3 $gx [lindex $access($n,g) 1] $gy
        continue
    }
    foreach net [list $input $output] x_net [list $gx $dx] y_net [list [lindex $access($n,g) 1] $dy] {
        set switch [expr {[string match trimb* $net] ? "Xsteer_n$bit" : "Xsteer_p$bit"}]
        if {$net eq $straight} {
            lassign $access($switch,g) sx sy
            vwire m3 $x_net $y_net $sy
            via2 $sx $sy h
        } else {
            vwire m3 $x_net $y_net $level(SW,$net)
            via2 $x_net $level(SW,$net) h
            lappend stubs(SW,$net) $x_net
            lappend stubs(SW,$net) [drop $switch g $level(SW,$net)]
        }
    }
}

# ai_off runs under the pfets to the fast bias switch and on to its riser
mosfet Xbias_fast_switch pfet_01v8 0.42 0.15 1 -14.75 $yp
set ai_level [expr {($yp + $yn) / 2.0}]
lassign $access(Xai_off_n,d) dx
via2 $dx $ai_level h
lassign $access(Xbias_fast_switch,g) gx gy
via2 $gx $gy h
vwire m3 $gx $gy $ai_level
via2 $gx $ai_level h
set level(AI,ai_off) $ai_level
lappend stubs(AI,ai_off) $dx $gx
lappend stubs(BIAS,cascode_bias) [drop Xbias_fast_switch s $level(BIAS,cascode_bias)]
set bias_fast_switch $access(Xbias_fast_switch,d)

# BIAS
set strips {
    BI n {
        {Xcascode_diode mos nfet_01v8_lvt 2 0.5 4 0 {cascode_bias cascode_bias source_bias}}
        {Xcascode_decap mos nfet_01v8 2 2 1 0 {vss cascode_bias vss}}
        {Xsource_decap mos nfet_01v8 2 2 1 0 {vss source_bias vss}}
    }
    RB n {
        {Xbias_r resistor res_xhigh_po_0p35 0 7.3 1 0 {vdd cascode_bias}}
        {Xbias_fast_r resistor res_xhigh_po_0p35 0 8 1 0 {vdd bias_fast}}
    }
}

set y [expr {$pin_bottom - 0.2}]
set strip_left -12.6
foreach {strip well devices} $strips {
    set height 0
    foreach device $devices {
        lassign $device name kind gen wf l count
        switch $kind {
            mos { set tall [expr {$wf + 0.95}] }
            resistor { set tall 1.3 }
        }
        set height [expr {max($height, $tall)}]
    }
    set rail($strip) $y
    set y [expr {$y - 0.8 - $height / 2.0 - 0.6}]
    set cursor $strip_left
    set members($strip) {}
    foreach device $devices {
        lassign $device name kind gen wf l count flip nets
        switch $kind {
            mos { set half [slot $l $count] }
            resistor { set half [expr {$l / 2.0 + 3.0}] }
        }
        set x [expr {$cursor + $half}]
        switch $kind {
            mos { mosfet $name $gen $wf $l $count $x $y $flip }
            resistor { resistor $name $gen $l $x $y }
        }
        lappend members($strip) [list $name $nets]
        set cursor [expr {$x + $half}]
    }
    set y [expr {$y - $height / 2.0 - 1.0}]
    set y [channel $strip $y vss]
    set y [expr {$y - 0.4}]
}
set rail(bottom) $y
set access(Xbias_fast_switch,d) $bias_fast_switch
lappend stubs(RB,bias_fast) [drop Xbias_fast_switch d $level(RB,bias_fast)]

# WIRING
# Every terminal drops on m3 to its track, and vdd and vss drop to the tap under the channel of a core row or the
# tap over a strip. The first-stage drains of the switches rise to the input stage's channel.
proc supply {row net} {
    global rail strips
    foreach {strip well devices} $strips {
        if {$strip eq $row && ($well eq "n" && $net eq "vss" || $well eq "p" && $net eq "vdd")} { return $rail($row) }
    }
    if {$row eq "PL" && $net eq "vdd"} { return $rail(well_top) }
    if {[string match P* $row] && $net eq "vdd" || [string match N* $row] && $net eq "vss"} { return $rail($row) }
    return {}
}

foreach {strip well devices} $strips { lappend strip_names $strip }
foreach row [concat {PL NL PF NF} $strip_names] {
    foreach member $members($row) {
        lassign $member name nets
        set terms [expr {[llength $nets] == 2 ? {a b} : {d g s}}]
        foreach term $terms net $nets {
            set at [supply $row $net]
            # the tail's source climbs to the tap over the resistors and stays out of the switches' way
            if {$name eq "Xinput_tail" && $net eq "vss"} { set at $rail(PF_below) }
            if {$at ne ""} {
                drop $name $term $at
            } else {
                set channel [home $row $net]
                lappend stubs($channel,$net) [drop $name $term $level($channel,$net)]
            }
        }
    }
}
# the release pull-up lands 0.42 um from the pull-down's drop, so their pads are joined to close the notch
foreach up {Xrelease_up_n Xrelease_up_p} down {Xrelease_down_n Xrelease_down_p} net {release_n release_p} {
    set x1 [lindex $access($up,d) 0]
    set x2 [lindex $access($down,d) 0]
    hwire m3 $x1 $x2 $level(NL,$net) 0.33
}
foreach name {Xinductor_r_n Xinductor_r_p} nets {{inductor_gate_n first_n} {first_p inductor_gate_p}} {
    foreach term {a b} net $nets { lappend stubs(PF,$net) [drop $name $term $level(PF,$net)] }
}
for {set bit 0} {$bit < 6} {incr bit} {
    lappend stubs(NF,first_p) [drop Xsteer_p$bit d $level(NF,first_p)]
    lappend stubs(NF,first_n) [drop Xsteer_n$bit d $level(NF,first_n)]
}

# RISERS
# Nets that leave a channel climb on m4 between the channels listed
proc via3 {x y} {
    patch via3 $x $y 0.16 0.16
    patch m3 $x $y 0.25 0.25
    patch m4 $x $y 0.165 0.165
}

set risers {
    first_p -13.54 {PF NF} first_n 13.54 {PF NF}
    cks -15.7 {PF NF}
    ai_off 15.4 {AI PF}
    source_bias -13.0 {BIAS BI} cascode_bias -13.8 {BIAS BI RB}
    cascode_bias -15.0 {SW BIAS}
}

# TRACKS
set all_channels [concat {PL NL PF NF SW BIAS AI PIN} $strip_names]
foreach key [array names stubs] {
    lassign [split $key ,] row net
    set ends $stubs($key)
    foreach {rnet x chans} $risers { if {$rnet eq $net && $row in $chans} { lappend ends $x } }
    track $level($row,$net) [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]
}
foreach {net x chans} $risers {
    set levels [lmap row $chans { set level($row,$net) }]
    vwire m4 $x [tcl::mathfunc::min {*}$levels] [tcl::mathfunc::max {*}$levels] 0.33
    foreach row $chans {
        set at $level($row,$net)
        set near 0
        foreach stub $stubs($row,$net) { if {abs($stub - $x) < 0.45} { set near 1 } }
        if {!$near} { via2 $x $at h }
        via3 $x $at
    }
}

# TAPS AND WELLS
foreach name {top NL PF_below NF SW array CN BI RB bottom} { tap p [expr {-$edge}] $edge $rail($name) }
foreach name {well_top PL PF_top PF CP} { tap n [expr {-$edge}] $edge $rail($name) }
rect nwell [expr {-$edge - 0.4}] [expr {$rail(well_top) + 0.6}] [expr {$edge + 0.4}] [expr {$rail(PL) - 0.6}]
rect nwell [expr {-$edge - 0.4}] [expr {$rail(PF_top) + 0.6}] [expr {$edge + 0.4}] [expr {$rail(PF) - 0.6}]
rect nwell [expr {-$edge - 0.4}] [expr {$rail(CP) + 0.6}] [expr {$edge + 0.4}] [expr {$yp - 1.0}]

# the supplies join on m3 at the edges, vdd on the left and vss on the right
foreach net {vdd vss} x [list [expr {-$edge + 0.5}] [expr {$edge - 0.5}]] {
    set levels {}
    foreach name [array names rail] {
        if {($name in {well_top PL PF_top PF CP}) == ($net eq "vdd")} { lappend levels $rail($name) }
    }
    foreach row $all_channels {
        if {[info exists level($row,$net)]} { lappend levels $level($row,$net); track $level($row,$net) $x [lindex $stubs($row,$net) 0] }
    }
    vwire m3 $x [tcl::mathfunc::min {*}$levels] [tcl::mathfunc::max {*}$levels]
    foreach at $levels { via2 $x $at h }
}

# PORTS
# Inputs and clocks leave on the left, the trim code and ai_en on the left beside the inverters, and the outputs
# on the p row's channel, outp on the left and outn on the right
foreach {row net} {NF inp NF inn PL ckl PF cks} {
    track $level($row,$net) [expr {-$edge}] [lindex $stubs($row,$net) 0]
    pin $net m2 [expr {-$edge + 0.1}] $level($row,$net)
}
foreach net {trim0 trim1 trim2 trim3 trim4 trim5 ai_en} { pin $net m2 [expr {-$edge + 0.1}] $level(PIN,$net) }
foreach net {outp outn} side {-1 1} {
    track $level(PL,$net) [expr {$side * $edge}] [lindex $stubs(PL,$net) 0]
    pin $net m2 [expr {$side * ($edge - 0.1)}] $level(PL,$net)
}
pin vdd m2 [expr {-$edge + 0.3}] $rail(well_top)
pin vss m2 [expr {-$edge + 0.3}] $rail(top)

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/strongarm.gds
