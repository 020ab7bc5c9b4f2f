# DEVICE SIZES
# One line per schematic device, or per matched pair of the p and n halves; the trim inverters share one line, and
# so do the trim buffers. The drawing takes every size from here. A device of nf fingers is drawn w / nf wide per
# finger, a steering switch of m units as m fingers of one unit, and the units, cascodes and bias diodes as columns
# of m copies.
# device            generator           w      l      nf  m
set sizes {
    Xinp              nfet_01v8           6      0.25   6   1
    Xinn              nfet_01v8           6      0.25   6   1
    Xinput_tail       nfet_01v8           4      0.15   4   1
    Xprecharge        pfet_01v8           1.68   0.15   1   1
    Xinductor         pfet_01v8_lvt       4      0.35   4   1
    Xinductor_r       res_high_po_0p35    0.35   2      1   1
    Xinductor_switch  pfet_01v8           16     0.15   8   1
    Xinductor_park    nfet_01v8           0.42   0.15   1   1
    Xai_off_p         pfet_01v8           0.42   0.15   1   1
    Xai_off_n         nfet_01v8           0.42   0.15   1   1
    Xrelease_up       pfet_01v8_lvt       8      0.35   4   1
    Xrelease_down     nfet_01v8           0.42   0.15   1   1
    Xcouple           nfet_01v8_lvt       8      0.15   8   1
    Xlatch_tail       nfet_01v8           12     0.15   8   1
    Xpull_down        nfet_01v8_lvt       8      0.15   8   1
    Xpull_up          pfet_01v8_lvt       0.5    0.35   1   1
    Xreset            pfet_01v8           2      0.15   2   1
    Xreset_latch      pfet_01v8           1      0.15   1   1
    Xequal_out        pfet_01v8           2      0.15   2   1
    Xequal_latch      pfet_01v8           1      0.15   1   1
    Xbias_r           res_xhigh_po_0p35   0.35   33     1   1
    Xbias_fast_r      res_xhigh_po_0p35   0.35   12.5   1   1
    Xbias_fast_switch pfet_01v8           0.42   0.15   1   1
    Xcascode_diode    nfet_01v8_lvt       8      0.5    4   1
    Xsource_diode     nfet_01v8           0.84   4      1   4
    Xcascode_decap    nfet_01v8           2      2      1   1
    Xsource_decap     nfet_01v8           2      2      1   1
    Xtrim_inv_p       pfet_01v8           0.42   0.15   1   1
    Xtrim_inv_n       nfet_01v8           0.42   0.15   1   1
    Xtrim_buf_p       pfet_01v8           0.42   0.15   1   1
    Xtrim_buf_n       nfet_01v8           0.42   0.15   1   1
    Xunit0            nfet_01v8           0.84   4      1   1
    Xunit1            nfet_01v8           0.84   4      1   2
    Xunit2            nfet_01v8           0.84   4      1   4
    Xunit3            nfet_01v8           0.84   4      1   8
    Xunit4            nfet_01v8           0.84   4      1   16
    Xunit5            nfet_01v8           0.84   4      1   32
    Xcascode0         nfet_01v8           0.84   0.5    1   1
    Xcascode1         nfet_01v8           0.84   0.5    1   2
    Xcascode2         nfet_01v8           0.84   0.5    1   4
    Xcascode3         nfet_01v8           0.84   0.5    1   8
    Xcascode4         nfet_01v8           0.84   0.5    1   16
    Xcascode5         nfet_01v8           0.84   0.5    1   32
    Xsteer0           nfet_01v8           0.42   0.6    1   1
    Xsteer1           nfet_01v8           0.42   0.3    1   1
    Xsteer2           nfet_01v8           0.42   0.15   1   1
    Xsteer3           nfet_01v8           0.42   0.15   1   2
    Xsteer4           nfet_01v8           0.42   0.15   1   4
    Xsteer5           nfet_01v8           0.42   0.15   1   8
}
foreach {device gen w l nf m} $sizes { set size($device) [list $gen $w $l $nf $m] }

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

# a via3 that stands alone on a via2 needs the wider m3 pad for the area rule
proc via3 {x y {pad 0.25}} {
    patch via3 $x $y 0.16 0.16
    patch m3 $x $y $pad [expr {max($pad, 0.2)}]
    patch m4 $x $y 0.165 0.165
}

# METAL3 CLEARANCE
# Every metal3 vertical is recorded, and a device is moved outward until its own verticals keep 0.65 um from all
# others, except those of its own net that it lands on, because two via2 of one net closer than that break the via
# spacing rule. A via3 pad is wider than a metal3 line and asks 0.09 um more.
set verticals {}
proc record {net x y1 y2 {extra 0}} {
    lappend ::verticals [list $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}] $extra]
}

proc clear {net x y1 y2} {
    set low [expr {min($y1, $y2) - 0.5}]
    set high [expr {max($y1, $y2) + 0.5}]
    foreach item $::verticals {
        lassign $item other ox oy1 oy2 extra
        if {$oy2 < $low || $oy1 > $high} { continue }
        set distance [expr {abs($ox - $x)}]
        if {$other eq $net && $distance < 0.05} { continue }
        if {$distance < 0.65 + $extra} { return 0 }
    }
    return 1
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
        # Source and drain columns get their m1 only where the vias land, which keeps their coupling to the
        # gates and the other terminal low.
        set extra {}
        if {[string match ?fet* $gen]} { set extra {viasrc 1 viadrn 1} }
        set cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__$gen {*}$args guard 0 {*}$extra]
        units microns
    }
    return $cells($key)
}

proc place {cell name x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
    identify $name
}

proc gate_space {gen} { return [expr {[string match pfet* $gen] ? 0.32 : 0.275}] }

# Terminals of a device drawn by mosfet: source and drain at the ends of their m2 bars, the gate over its top
# contacts, or its bottom ones where the gate's track lies under the row
proc terminals {gen wf l nf x y flip {reach {0.75 0.75}} {down 0}} {
    set p [pitch $l $nf]
    set sign [expr {$flip ? -1 : 1}]
    set top [expr {$y + $wf / 2.0 + [gate_space $gen]}]
    if {$down} { set top [expr {$y - $wf / 2.0 - [gate_space $gen]}] }
    if {$nf == 1} {
        set d [list [expr {$x - $sign * ($p / 2.0 + [lindex $reach 0])}] $y]
        set s [list [expr {$x + $sign * ($p / 2.0 + [lindex $reach 1])}] $y]
    } else {
        set reach 0.75
        set d [list [expr {$x - $sign * ($nf / 2.0 * $p + $reach)}] [expr {$y + 0.25}]]
        set s [list [expr {$x + $sign * ($nf / 2.0 * $p + $reach)}] [expr {$y - 0.25}]]
    }
    return [list d $d s $s g [list $x $top]]
}

# Half the width a device takes in its row
proc slot {l nf {margin 1.1}} { return [expr {$nf * [pitch $l $nf] / 2.0 + ($nf == 1 ? [pitch $l 1] / 2.0 : 0) + $margin}] }

# One device of nf fingers, with its source and drain brought to m2 and its gate to m1 over the top contacts.
# The drain takes the inner columns, which are fewer.
proc mosfet {name gen wf l nf x y {flip 0} {reach {0.75 0.75}} {down 0}} {
    global access
    set points [terminals $gen $wf $l $nf $x $y $flip $reach $down]
    place [device_cell $gen w $wf l $l nf $nf] $name $x $y [expr {$flip ? "h" : "0"}]
    set p [pitch $l $nf]
    set sign [expr {$flip ? -1 : 1}]
    set drains {}
    set sources {}
    for {set k 0} {$k <= $nf} {incr k} {
        set column [expr {$x + $sign * ($k - $nf / 2.0) * $p}]
        if {$nf == 1 ? $k == 0 : $k % 2 == 1} { lappend drains $column } else { lappend sources $column }
    }
    set top [expr {$y + $wf / 2.0 + [gate_space $gen]}]
    set bottom [expr {$y - $wf / 2.0 - [gate_space $gen]}]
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
        set far [expr {$sign > 0 ? [tcl::mathfunc::max {*}$lower] : [tcl::mathfunc::min {*}$lower]}]
        if {$down} { set far [expr {$sign > 0 ? max($far, $x + 0.2) : min($far, $x - 0.2)}] }
        hwire m1 $join $far $bottom 0.23
        vwire m1 $join $bottom $top 0.23
    } else {
        # the lower contacts alone are under the m1 area rule
        hwire m1 [expr {[tcl::mathfunc::min {*}$upper] - 0.2}] [expr {[tcl::mathfunc::max {*}$upper] + 0.2}] $top 0.23
        hwire m1 [expr {[tcl::mathfunc::min {*}$upper] - 0.2}] [expr {[tcl::mathfunc::max {*}$upper] + 0.2}] $bottom 0.23
    }
    via1 $x [expr {$down ? $bottom : $top}] h h

    # source and drain
    if {$nf == 1} {
        # as tall as the via pads at its ends, which would leave a notch beside a short stub
        foreach column [list [lindex $drains 0] [lindex $sources 0]] term {d s} {
            via1 $column $y v v
            rect m2 $column [expr {$y - 0.16}] [lindex [dict get $points $term] 0] [expr {$y + 0.16}]
        }
    } else {
        foreach columns [list $drains $sources] level [list [expr {$y + 0.25}] [expr {$y - 0.25}]] term {d s} {
            foreach column $columns { via1 $column $level v h }
            lassign [dict get $points $term] out
            set ends [concat $columns $out]
            hwire m2 [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] $level 0.26
        }
    }
    foreach {term point} $points { set access($name,$term) $point }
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

# One steering switch of nf unit fingers. The drains rise on m2 to the first-stage bar over the row, the sources fall
# to the bit's own bar under it, and both gate straps meet on m1 beside the outer column, where the gate is reached.
proc steering_switch {name gen w l nf x y flip bar_up bar_down} {
    global access
    place [device_cell $gen w $w l $l nf $nf] $name $x $y [expr {$flip ? "h" : "0"}]
    set p [pitch $l $nf]
    set sign [expr {$flip ? -1 : 1}]
    set top [expr {$y + $w / 2.0 + [gate_space $gen]}]
    set bottom [expr {$y - $w / 2.0 - [gate_space $gen]}]
    set interleaved [expr {$nf > 1 && $l < 0.26}]
    set drains {}
    set sources {}
    for {set k 0} {$k <= $nf} {incr k} {
        set column [expr {$x + $sign * ($k - $nf / 2.0) * $p}]
        if {$nf == 1 ? $k == 0 : $k % 2 == 1} { lappend drains $column } else { lappend sources $column }
    }
    set upper {}
    set lower {}
    for {set j 0} {$j < $nf} {incr j} {
        set gx [expr {$x + $sign * ($j + 0.5 - $nf / 2.0) * $p}]
        if {$interleaved && $j % 2 == 0} { lappend lower $gx } else { lappend upper $gx }
    }
    if {!$interleaved} { set lower $upper }
    set join [expr {$x - $sign * ($nf / 2.0 * $p + 0.5)}]
    foreach gates [list $upper $lower] level [list $top $bottom] {
        set far [expr {$sign > 0 ? [tcl::mathfunc::max {*}$gates] + 0.1 : [tcl::mathfunc::min {*}$gates] - 0.1}]
        hwire m1 $join $far $level 0.23
    }
    vwire m1 $join $bottom $top 0.23
    via1 $join $y v v
    foreach column $drains {
        via1 $column $y v v
        vwire m2 $column $y $bar_up 0.26
    }
    foreach column $sources {
        via1 $column $y v v
        vwire m2 $column $y $bar_down 0.26
    }
    hwire m2 [tcl::mathfunc::min {*}$sources] [tcl::mathfunc::max {*}$sources] $bar_down 0.26
    set access($name,g) [list $join $y]
    set access($name,drains) $drains
    set access($name,sources) $sources
    set access($name,join) $join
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

# a tap down a column gap, joined to the taps at its ends in diffusion and m1 and contacted clear of theirs
proc vtap {x y1 y2} {
    rect psd [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    rect psc [expr {$x - 0.085}] [expr {$y1 + 0.6}] [expr {$x + 0.085}] [expr {$y2 - 0.6}]
    rect li [expr {$x - 0.085}] [expr {$y1 + 0.5}] [expr {$x + 0.085}] [expr {$y2 - 0.5}]
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.65}] [expr {$x + 0.085}] [expr {$y2 - 0.65}]
    rect m1 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
}

proc pin {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# ROUTING
# A terminal drops or rises on m3 to a level, usually its net's track in a channel
proc link {net x y level} {
    via2 $x $y h
    vwire m3 $x $y $level
    via2 $x $level h
    record $net $x $y $level
}

proc drop {name term net level} {
    global access
    lassign $access($name,$term) x y
    link $net $x $y $level
    return $x
}

# The outputs swap tracks at the axis, outp over the latch track on the left and under it on the right, and outn
# the other way round, so that each output sees the same neighbours.
proc track_level {channel net x} {
    global level
    if {$channel eq "PL" && $net in {outp outn}} {
        set upper [expr {($net eq "outp") == ($x < 0)}]
        return [expr {$upper ? $level(PL,outp) : $level(PL,outn)}]
    }
    return [level $channel $net]
}

proc track {level x1 x2} { hwire m2 [expr {min($x1, $x2) - 0.2}] [expr {max($x1, $x2) + 0.2}] $level }

load strongarm
units microns
snap internal
box values 0 0 0 0

# CORE
# The p half of every pair is the mirror image of the n half about x = 0
proc mirrored {net} {
    foreach {one other} {_n _p _p _n outn outp outp outn} {
        if {[string match *$one $net]} { return [string range $net 0 end-[string length $one]]$other }
    }
    return $net
}

# name kind flip {d g s of the n half} spacing. An axis device sits on x = 0; a mirror pair puts its _n device
# right and its _p device left; a half pair splits one device in two mirrored halves; a common pair splits one
# device in two halves on the same nets. The spacing is tight or abut where a device may stand closer. The input
# pair stands ABBA, Xinn outside, with the drains of the two devices facing each other. The pull-downs start the
# latch row, so the cross-coupled gates stay near the axis, and each coupling device's drain lands on the source of
# its pull-down. Each release pull-down stands in line with its release pull-up, over the pull-up's gate.
set rows {
    PL {
        {Xequal_latch axis 0 {latch_p ckl latch_n}}
        {Xpull_up mirror 0 {outn outp vdd} tight}
        {Xequal_out half 0 {outp ckl outn} tight}
        {Xreset mirror 0 {outn ckl vdd} tight}
        {Xreset_latch mirror 0 {latch_n ckl vdd} tight}
    }
    NL {
        {Xpull_down mirror 0 {outn outp latch_n}}
        {Xcouple mirror 0 {latch_n release_n latch_tail} abut}
        {Xrelease_down mirror 0 {release_n first_n vss}}
        {Xlatch_tail half 0 {latch_tail ckl vss}}
    }
    PF {
        {Xinductor_switch axis 0 {inductor_source ai_off vdd}}
        {Xinductor mirror 1 {first_n inductor_gate_n inductor_source}}
        {Xprecharge mirror 0 {first_n cks vdd}}
        {Xrelease_up mirror 0 {release_n first_n vdd}}
    }
    NF {
        {Xinput_tail axis 0 {input_tail cks vss}}
        {Xinp common 1 {first_n inp input_tail}}
        {Xinn common 0 {first_p inn input_tail}}
    }
}

# Channel of each net that does not use the channel under its own row. The latch row rises into the p row's
# channel, the release pull-ups rise into the latch row's channel, and the release pull-downs' gates fall to the
# pull-ups' gates. The input tail's gate climbs on the axis to the clock track of the
# first-stage p row, so that cks stays mirrored, and its source to the tap over the resistors.
array set home_channel {
    PL,ckl PLT NL,ckl PLT
    NL,outp PL NL,outn PL NL,latch_p PL NL,latch_n PL
    PF,release_p NL PF,release_n NL
    NL,first_p PF NL,first_n PF
    NF,cks PF
}
proc home {row net} {
    global home_channel
    if {[info exists home_channel($row,$net)]} { return $home_channel($row,$net) }
    return $row
}

# Tracks of each channel from the top; a dash is a spare track. A net of the p half and its mirror that never
# cross the axis share one track, the p net left of the axis and the n net right of it. The latch clock runs over
# the latch p row, which takes it from the top of its gates, so it crosses none of the latch nodes.
array set order {
    PLT {ckl}
    PL {outp - latch - outn}
    NL {latch_tail - release -}
    PF {first - inductor_gate inductor_source ai_off - cks}
    NF {first_n - first_p - inn - input_tail - inp}
}
proc level {row net} {
    global level
    if {[info exists level($row,$net)]} { return $level($row,$net) }
    foreach shared {first inductor_gate latch release} {
        if {[string match ${shared}_* $net] && [info exists level($row,$shared)]} { return $level($row,$shared) }
    }
    error "no track for $net in $row"
}

proc dims {name} {
    lassign $::size($name) gen w l nf m
    return [list $gen [expr {double($w) / $nf}] $l $nf]
}

proc row_height {row} {
    set height 0
    foreach device [dict get $::rows $row] {
        lassign [dims [lindex $device 0]] gen wf
        set height [expr {max($height, $wf)}]
    }
    return $height
}

# ROWS AND RAILS
# The p rows take vdd from the tap over them, and the latch row takes vss from the tap under its channel
set y 0.0
set rail(PL_top) $y
set level(PLT,ckl) [expr {$y - 1.0}]
set y [expr {$y - 0.8}]
foreach row {PL NL PF NF} {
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
    set height [row_height $row]
    set row_y($row) [expr {$y - $height / 2.0 - 1.2}]
    set y [expr {$row_y($row) - $height / 2.0 - 1.0}]
    foreach net $order($row) {
        if {$net ne "-"} { set level($row,$net) $y }
        set channel_bottom($row) $y
        set y [expr {$y - 0.5}]
    }
    set y [expr {$y + 0.2 - 0.4}]
    set rail($row) $y
    set y [expr {$y - 0.3}]
}

proc supply {row net} {
    global rail
    if {$row in {PL PF} && $net eq "vdd"} { return $rail(${row}_top) }
    if {$row eq "NL" && $net eq "vss"} { return $rail($row) }
    if {$row eq "NF" && $net eq "vss"} { return $rail(PF_below) }
    return {}
}

# Planned verticals of a device, for the clearance check. The input device on the side of its first-stage node
# carries that node's spine up to the first-stage p row's channel.
proc planned {row name gen wf l nf x y flip nets {reach {0.75 0.75}}} {
    set plan {}
    foreach {term point} [terminals $gen $wf $l $nf $x $y $flip $reach [gate_down $row $nets $y]] {
        set net [lindex $nets [lsearch {d g s} $term]]
        set target [supply $row $net]
        if {$target eq ""} { set target [level [home $row $net] $net] }
        if {[home $row $net] eq "PL" && $net in {outp outn}} {
            set target [expr {$row eq "PL" ? $::level(PL,outn) : $::level(PL,outp)}]
        }
        lappend plan [list $net [lindex $point 0] [lindex $point 1] $target]
        if {$row eq "NF" && $term eq "d" && ($net eq "first_p" && $x < 0 || $net eq "first_n" && $x > 0)} {
            lappend plan [list $net [lindex $point 0] [lindex $point 1] [level PF $net]]
        }
    }
    return $plan
}

proc gate_down {row nets y} {
    set net [lindex $nets 1]
    set target [supply $row $net]
    if {$target eq ""} { set target [level [home $row $net] $net] }
    return [expr {$target < $y}]
}

proc fits {plans} {
    foreach plan $plans {
        foreach item $plan {
            lassign $item net x y target
            if {![clear $net $x $y $target]} { return 0 }
        }
    }
    return 1
}

# Places one device, or its pair, at the first x from start outward that keeps the metal3 clear. A tight device of
# one finger brings its contacts only 0.65 um out from the gate's metal3, and keeps 0.65 um from its neighbour's
# contacts. An abutting device lands its drain on the facing source of the device before it.
proc put {row device start {fixed {}}} {
    global members row_y
    lassign $device name kind flip nets spacing
    lassign [dims $name] gen wf l nf
    if {$kind in {half common}} {
        if {$nf % 2 == 0} { set nf [expr {$nf / 2}] } else { set wf [expr {$wf / 2.0}] }
    }
    set y $row_y($row)
    set reach {0.75 0.75}
    set left [slot $l $nf [expr {$spacing eq "abut" ? 0.4 : 1.1}]]
    set right $left
    if {$spacing eq "tight" && $nf == 1} {
        set p [pitch $l 1]
        set reach [lrepeat 2 [expr {max(0.1, 0.65 - $p / 2.0)}]]
        set xs [lmap {term point} [terminals $gen $wf $l $nf 0 $y $flip $reach] { lindex $point 0 }]
        set left [expr {0.325 - [tcl::mathfunc::min {*}$xs]}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.325}]
    }
    if {$kind eq "axis"} {
        set x 0
        set parts [list [list $name $nets 0 $flip]]
    } else {
        set x [expr {$fixed ne "" ? $fixed : $start + $left}]
        while 1 {
            switch $kind {
                mirror { set parts [list [list ${name}_n $nets $x $flip] [list ${name}_p [lmap net $nets { mirrored $net }] [expr {-$x}] [expr {!$flip}]]] }
                half { set parts [list [list ${name}_b $nets $x $flip] [list ${name}_a [lmap net $nets { mirrored $net }] [expr {-$x}] [expr {!$flip}]]] }
                common { set parts [list [list ${name}_b $nets $x $flip] [list ${name}_a $nets [expr {-$x}] [expr {!$flip}]]] }
            }
            set plans [lmap part $parts { lassign $part n ns px pf; planned $row $n $gen $wf $l $nf $px $y $pf $ns $reach }]
            if {$fixed ne "" || [fits $plans]} { break }
            set x [expr {$x + 0.05}]
        }
    }
    foreach part $parts {
        lassign $part pname pnets px pflip
        mosfet $pname $gen $wf $l $nf $px $y $pflip $reach [gate_down $row $pnets $y]
        lappend members($row) [list $pname $pnets]
        foreach item [planned $row $pname $gen $wf $l $nf $px $y $pflip $pnets $reach] { record {*}$item }
    }
    return [expr {$x + $right}]
}

# Every terminal drops on m3 to its track or its tap
proc wire_row {row} {
    global members stubs row_y
    foreach member $members($row) {
        lassign $member name nets
        foreach term {d g s} net $nets {
            set at [supply $row $net]
            if {$term eq "g" && [string match Xrelease_down_* $name]} {
                # the pull-down's gate lands on the pull-up's top gate contacts, which reach the
                # first-stage track through the poly, so no drop crosses the pull-up
                lassign [dims Xrelease_up] gen wf
                set top [expr {$row_y(PF) + $wf / 2.0 + [gate_space $gen]}]
                set x [drop $name $term $net $top]
                via1 $x $top h h
            } elseif {$at ne ""} {
                drop $name $term $net $at
            } else {
                set channel [home $row $net]
                lassign $::access($name,$term) x
                lappend stubs($channel,$net) [drop $name $term $net [track_level $channel $net $x]]
            }
        }
    }
}

# FIRST-STAGE P ROW
set members(PF) {}
set cursor 0
foreach device [lrange [dict get $rows PF] 0 end-1] { set cursor [put PF $device $cursor] }
set release_up [lindex [dict get $rows PF] end]
set release_down [lindex [dict get $rows NL] 2]

# LATCH ROW
# The release pull-down takes the x of its pull-up, whichever row reaches further out
set members(NL) {}
# the pull-downs' drains keep clear of the latch equaliser's drops on the axis
set latch_cursor 1.3
foreach device [lrange [dict get $rows NL] 0 1] { set latch_cursor [put NL $device $latch_cursor] }
lassign [dims Xrelease_up] gen wf l nf
set up_x [expr {$cursor + [slot $l $nf]}]
lassign [dims Xrelease_down] gen wf l nf
set down_x [expr {$latch_cursor + [slot $l $nf]}]
set release_x [expr {max($up_x, $down_x)}]
while 1 {
    set plans {}
    foreach row {PF NL} device [list $release_up $release_down] {
        lassign $device name kind flip nets
        lassign [dims $name] gen wf l nf
        lappend plans [planned $row ${name}_n $gen $wf $l $nf $release_x $row_y($row) $flip $nets]
    }
    if {[fits $plans]} { break }
    set release_x [expr {$release_x + 0.05}]
}
set core_edge [put PF $release_up 0 $release_x]
set latch_cursor [put NL $release_down 0 $release_x]
set latch_cursor [put NL [lindex [dict get $rows NL] 3] $latch_cursor]
set core_edge [expr {max($core_edge, $latch_cursor)}]
wire_row PF
wire_row NL

# where the release pull-up and pull-down land close together on their own track, their pads are joined
foreach side {n p} {
    set x1 [lindex $access(Xrelease_up_$side,d) 0]
    set x2 [lindex $access(Xrelease_down_$side,d) 0]
    if {abs($x1 - $x2) < 0.65} { hwire m3 $x1 $x2 [level NL release_$side] 0.33 }
}

# LATCH P ROW
# placed after the latch row, so that its drops keep clear of the latch row's rises
set members(PL) {}
set cursor 0
foreach device [dict get $rows PL] { set cursor [put PL $device $cursor] }
set core_edge [expr {max($core_edge, $cursor)}]
wire_row PL

# INPUT STAGE
set members(NF) {}
set cursor 0
foreach device [dict get $rows NF] { set cursor [put NF $device $cursor] }

wire_row NF

# FIRST-STAGE SPINES
# Each first-stage node runs on m3 from its track in the first-stage p row's channel, past the input stage's drain
# that faces the gap of the ABBA pair, down to its switches' drain bar. Xinn_a's drain carries first_p on the left
# and Xinp_b's drain first_n on the right, 0.7 um nearer the axis. Above the input row the first_n spine stands at
# the mirror image of the first_p spine and steps over on m2, so both keep the same distance from the resistors
# and the inductor gates.
set sw_bar [expr {$channel_bottom(NF) - 0.8}]
set spine(first_p) [lindex $access(Xinn_a,d) 0]
set spine(first_n) [lindex $access(Xinp_b,d) 0]
lassign [dims Xinp] gen wf
set step [expr {$row_y(NF) + $wf / 2.0 + 0.75}]
foreach net {first_p first_n} {
    set x $spine($net)
    set upper [expr {$net eq "first_n" ? -$spine(first_p) : $x}]
    via2 $upper [level PF $net] h
    vwire m3 $upper [level PF $net] $step
    record $net $upper [level PF $net] $step
    if {$upper != $x} {
        via2 $upper $step h
        hwire m2 $upper $x $step
        via2 $x $step h
    }
    vwire m3 $x $step $sw_bar
    via2 $x $sw_bar h
    record $net $x $step $sw_bar
    lappend stubs(PF,$net) $upper
    lappend stubs(NF,$net) $x
}

# ACTIVE-INDUCTOR RESISTORS
# Each resistor lies between the drop of its inductor's gate and a drop of its first-stage node, and its heads land
# under those drops in the channel above. Where no first-stage drop lies one resistor away, the outer head rises
# on its own, as far out as the head allows and clear of the first-stage p row's drops.
lassign $size(Xinductor_r) gen w l
set gate_x [lindex $access(Xinductor_n,g) 0]
set best {}
foreach x $stubs(PF,first_n) {
    set span [expr {$x - $gate_x}]
    if {$span >= $l + 0.2 && $span <= $l + 3.8} { set best $x }
}
if {$best eq ""} {
    for {set x [expr {$gate_x + $l + 3.8}]} {$x >= $gate_x + $l + 0.2} {set x [expr {$x - 0.05}]} {
        if {[clear first_n $x $resistor_y [level PF first_n]]} { set best $x; break }
    }
}
if {$best eq ""} { error "no room for the first_n head of the inductor resistor" }
set centre [expr {($gate_x + $best) / 2.0}]
set head [expr {abs($best - $gate_x) / 2.0}]
resistor Xinductor_r_n $gen $l $centre $resistor_y $head
resistor Xinductor_r_p $gen $l [expr {-$centre}] $resistor_y $head
foreach name {Xinductor_r_n Xinductor_r_p} nets {{inductor_gate_n first_n} {first_p inductor_gate_p}} {
    foreach term {a b} net $nets {
        lappend stubs(PF,$net) [drop $name $term $net [level PF $net]]
    }
}

# INDUCTOR PARK
# An nfet cannot share the switch's well, so the park device stands in the resistor row under it. Its source lands
# on the tail's riser to the tap and its drain on the line of the n inductor's source, which it continues down.
lassign [dims Xinductor_park] gen wf l nf
set half_pitch [expr {[pitch $l $nf] / 2.0}]
set x [expr {[lindex $access(Xinput_tail,s) 0] + 0.7}]
set reach [list [expr {[lindex $access(Xinductor_n,s) 0] - $x - $half_pitch}] [expr {0.7 - $half_pitch}]]
set park_nets {inductor_source ai_off vss}
set park_targets [list [level PF inductor_source] [level PF ai_off] $rail(PF_below)]
set plan {}
foreach {term point} [terminals $gen $wf $l $nf $x $resistor_y 1 $reach] {
    set index [lsearch {d g s} $term]
    lappend plan [list [lindex $park_nets $index] {*}$point [lindex $park_targets $index]]
}
if {![fits [list $plan]]} { error "no room for the inductor park device" }
mosfet Xinductor_park $gen $wf $l $nf $x $resistor_y 1 $reach
foreach term {d g s} net $park_nets target $park_targets {
    set at [drop Xinductor_park $term $net $target]
    if {$net ne "vss"} { lappend stubs(PF,$net) $at }
}

# STEERING SWITCHES
# One row under the input stage, the p switches left and the n switches right, bit 5 next to the axis. The drains
# share one bar per side over the row, so each first-stage node carries only its own switches; the steering nodes
# cross the axis in the channel under the row.
set sw_y [expr {$sw_bar - 1.0}]
set sw_source [expr {$sw_y - 1.0}]
set cursor 0.9
foreach bit {5 4 3 2 1 0} {
    lassign $size(Xsteer$bit) gen w l nf m
    set p [pitch $l $m]
    set x [expr {$cursor + $m * $p / 2.0}]
    steering_switch Xsteer_n$bit $gen $w $l $m $x $sw_y 1 $sw_bar $sw_source
    steering_switch Xsteer_p$bit $gen $w $l $m [expr {-$x}] $sw_y 0 $sw_bar $sw_source
    # the next switch's steering drop keeps 0.7 um from this one's gate drop
    set cursor [expr {$access(Xsteer_n$bit,join) + 0.7}]
}
set sw_edge $cursor
set ai_riser [expr {$access(Xsteer_n0,join) + 0.7}]
set edge [expr {max(17.0, $sw_edge + 1.0, $core_edge + 1.0, $ai_riser + 1.3)}]
foreach side {n p} net {first_n first_p} {
    set columns $spine($net)
    foreach bit {5 4 3 2 1 0} { lappend columns {*}$access(Xsteer_${side}$bit,drains) }
    # as wide as the spine's via2 pad, which would leave a notch beside a drain on a narrower bar
    hwire m2 [tcl::mathfunc::min {*}$columns] [tcl::mathfunc::max {*}$columns] $sw_bar 0.28
}

# Channel under the switches: the steering nodes, then the trim lines of each bit
set y [expr {$sw_source - 0.7}]
foreach net {steer5 steer4 steer3 steer2 steer1 steer0 - trimt5 trimb5 trimt4 trimb4 trimt3 trimb3 trimt2 trimb2 trimt1 trimb1 trimt0 trimb0} {
    if {$net ne "-"} { set level(SW,$net) $y }
    set y [expr {$y - 0.5}]
}
set rail(SW) [expr {$y - 0.2}]

# The source nearest the axis drops to the steering track, the gate to its trim track
foreach bit {5 4 3 2 1 0} {
    foreach side {n p} gate_net [list trimb$bit trimt$bit] {
        set name Xsteer_${side}$bit
        set sources $access($name,sources)
        set inner [lindex [lsort -real -command {apply {{a b} { expr {abs($a) < abs($b) ? -1 : 1} }}} $sources] 0]
        set steer_at($side,$bit) $inner
        link steer$bit $inner $sw_source $level(SW,steer$bit)
        lappend stubs(SW,steer$bit) $inner
        lassign $access($name,g) gx gy
        link $gate_net $gx $gy $level(SW,$gate_net)
        lappend stubs(SW,$gate_net) $gx
    }
}

# TRIM INVERTERS
# Each inverter's pfet stands over its nfet. Each bit has an inverter from its port and a buffer from the inverter,
# whose outputs rise into the switches' channel, and the inverters are placed left to right wherever their rises keep
# clear of the switches' gate drops.
set rail(CP) [expr {$rail(SW) - 1.0}]
set yp [expr {$rail(CP) - 1.3}]
set yn [expr {$yp - 3.0}]
set ai_level [expr {($yp + $yn) / 2.0}]
set rail(CN) [expr {$yn - 1.3}]
set y [expr {$rail(CN) - 0.7}]
foreach net {trim0 trim1 trim2 trim3 trim4 trim5 ai_en} {
    set level(PIN,$net) $y
    set y [expr {$y - 0.5}]
}
set pin_bottom $y

# ai_off lands on its track at the axis, where it climbs to the inductor switch, and beyond the last unit lane, where
# it falls to the fast bias switch
record ai_off 0 [expr {$ai_level - 0.3}] [expr {$ai_level + 0.3}] 0.09
record ai_off $ai_riser [expr {$ai_level - 0.3}] [expr {$ai_level + 0.3}] 0.09


# the pfet and nfet of an inverter have one contact pitch, so their drains stand one over the other
proc inverter_plan {x input output} {
    global yp yn level rail
    lassign [dims Xtrim_inv_p] gen wf l nf
    lassign [dict get [terminals $gen $wf $l $nf $x $yp 0] g] gx top_p
    lassign [dims Xtrim_inv_n] gen wf l nf
    set points [terminals $gen $wf $l $nf $x $yn 0]
    lassign [dict get $points g] gx top_n
    lassign [dict get $points d] d
    lassign [dict get $points s] s
    set plan [list [list $input $x $top_n $top_p] [list $output $d $yn $yp] [list vdd $s $yp $rail(CP)] [list vss $s $yn $rail(CN)]]
    if {[info exists level(PIN,$input)]} { lappend plan [list $input $x $level(PIN,$input) $top_p] }
    if {[info exists level(SW,$input)]} { lappend plan [list $input $x $top_p $level(SW,$input)] }
    if {[info exists level(SW,$output)]} { lappend plan [list $output $d $yp $level(SW,$output)] }
    return $plan
}
set x [expr {-$edge + 2.2}]
set inverters {}
foreach bit {0 1 2 3 4 5} {
    lappend inverters [list trim$bit trimb$bit Xtrim_inv_p$bit Xtrim_inv_n$bit Xtrim_inv_p Xtrim_inv_n]
    lappend inverters [list trimb$bit trimt$bit Xtrim_buf_p$bit Xtrim_buf_n$bit Xtrim_buf_p Xtrim_buf_n]
}
lappend inverters {ai_en ai_off Xai_off_p Xai_off_n Xai_off_p Xai_off_n}
foreach inverter $inverters {
    lassign $inverter input output p n p_size n_size
    while {![fits [list [inverter_plan $x $input $output]]]} { set x [expr {$x + 0.05}] }
    mosfet $p {*}[dims $p_size] $x $yp
    mosfet $n {*}[dims $n_size] $x $yn
    drop $p s vdd $rail(CP)
    drop $n s vss $rail(CN)
    lassign $access($p,g) gx top_p
    lassign $access($n,g) gx top_n
    lassign $access($n,d) dx
    via2 $gx $top_p h
    via2 $gx $top_n h
    vwire m3 $gx $top_n $top_p
    record $input $gx $top_n $top_p
    via2 $dx $yp h
    via2 $dx $yn h
    vwire m3 $dx $yn $yp
    record $output $dx $yn $yp
    if {[info exists level(PIN,$input)]} {
        link $input $gx $top_n $level(PIN,$input)
        lappend stubs(PIN,$input) $gx [expr {-$edge}]
    }
    if {[info exists level(SW,$input)]} {
        link $input $gx $top_p $level(SW,$input)
        lappend stubs(SW,$input) $gx
    }
    if {$output eq "ai_off"} {
        via2 $dx $ai_level h
        lappend stubs(AI,ai_off) $dx 0 $ai_riser
        set level(AI,ai_off) $ai_level
    } else {
        link $output $dx $yp $level(SW,$output)
        lappend stubs(SW,$output) $dx
    }
    set x [expr {$x + 2.7}]
}
# the cell widens where the inverters reach beyond the switch row
set edge [expr {max($edge, $x - 2.7 + 2.3)}]
foreach net {trim0 trim1 trim2 trim3 trim4 trim5 ai_en} { lappend stubs(PIN,$net) [expr {-$edge}] }

# CASCODES
# One m4 line per steering node falls from its track to the top of its cascode column, which stands under the
# switch that it leaves from. Bits 5, 3 and 1 go down on the left and bits 4, 2 and 0 on the right, and bit 5 in
# two halves on both sides, so the columns alternate. Each unit node takes the long way down to the array on a lane
# of its own.
set cascode_top [expr {$pin_bottom - 1.4}]
set cascode_floor $cascode_top
proc copies {name} { return [lindex $::size($name) 4] }
set cascodes [list \
    5 p [expr {[copies Xcascode5] / 2}] 5 n [expr {[copies Xcascode5] / 2}] 4 n [copies Xcascode4] \
    3 p [copies Xcascode3] 2 n [copies Xcascode2] 1 p [copies Xcascode1] 0 n [copies Xcascode0]]
set xA -10.0
lassign $size(Xunit0) gen unit_w unit_l
set unit_reach [expr {$unit_l / 2.0 + 0.145}]
set joint_columns [list [expr {$xA - $unit_reach}] [expr {$xA + 8.92 + $unit_reach}] [expr {$xA + 19.18 + $unit_reach}]]
foreach {bit side count} $cascodes {
    set x $steer_at($side,$bit)
    set sign [expr {$side eq "n" ? 1 : -1}]
    set name Xcascode${bit}$side
    lassign $size(Xcascode$bit) gen w l
    set p [pitch $l 1]
    # the drain sits under the switch's source, and the unit lane leaves outward unless it would pass the
    # joints of an array column
    foreach joint $joint_columns {
        if {abs($x + $sign * $p - $joint) < 0.7} { set sign [expr {-$sign}] }
    }
    stack $name $gen $w $l $count [expr {$x + $sign * $p / 2.0}] $cascode_top [expr {$sign < 0}]
    lassign $access($name,d) drain dtop
    via2 $drain $dtop v
    via3 $drain $dtop
    vwire m4 $drain $dtop $level(SW,steer$bit)
    via3 $drain $level(SW,steer$bit) 0.165
    lassign $access($name,s) source bottom
    set bar [expr {$bottom - 0.6}]
    vwire m2 $source $bottom $bar 0.26
    if {![info exists unit_top($bit)]} {
        hwire m2 $source $source $bar
        via2 $source $bar h
        set unit_top($bit) [list $source $bar]
    } else {
        lassign $unit_top($bit) lane
        hwire m2 $source $lane $bar
    }
    lappend cascode_gates $name
    set cascode_floor [expr {min($cascode_floor, $bar)}]
}

set level(CB,cascode_bias) [expr {$cascode_floor - 0.7}]
set rail(CB) [expr {$level(CB,cascode_bias) - 0.7}]
foreach name $cascode_gates { lappend stubs(CB,cascode_bias) [drop $name g cascode_bias $level(CB,cascode_bias)] }

# UNIT ARRAY
# Three columns of long units. Bits 5, 3 and 1 are split between the outer columns, bits 4, 2 and 0 fill the
# middle one, and the bias diodes end the outer columns.
set pitch_unit [expr {$unit_w + 0.55}]
set array_top [expr {$rail(CB) - 1.0}]
set diodes [copies Xsource_diode]
set columns [list \
    A $xA -1 [list [list unit 5 [expr {[copies Xunit5] / 2}]] [list unit 3 [expr {[copies Xunit3] / 2}]] [list unit 1 [expr {[copies Xunit1] / 2}]] [list diode - [expr {$diodes / 2}]]] \
    B [expr {$xA + 8.92}] 1 [list [list unit 4 [copies Xunit4]] [list unit 2 [copies Xunit2]] [list unit 0 [copies Xunit0]]] \
    C [expr {$xA + 19.18}] 1 [list [list unit 5 [expr {[copies Xunit5] / 2}]] [list unit 3 [expr {[copies Xunit3] / 2}]] [list unit 1 [expr {[copies Xunit1] / 2}]] [list diode - [expr {$diodes / 2}]]]]
# Depth of each bit's joint under the top of its segment, in unit rows. The m4 rows through the joints overlap across
# the array, so the joints of different bits must lie at least 0.63 um apart.
array set joint_depth {5 8 3 2 1 1 4 4 2 1 0 0.155}
foreach {column x side segments} $columns {
    set drain [expr {$x + $side * $unit_reach}]
    set source [expr {$x - $side * $unit_reach}]
    set top $array_top
    set column_x($column) $x
    set count_all 0
    foreach segment $segments {
        lassign $segment kind bit count
        set centre [expr {$top - $count * $pitch_unit / 2.0}]
        set first [expr {$top - ($count - 0.5) * $pitch_unit}]
        set last [expr {$top - 0.5 * $pitch_unit}]
        switch $kind {
            unit { set name Xunit${bit}$column }
            diode { set name Xsource_diode$column }
        }
        place [device_cell $gen w $unit_w l $unit_l nf 1 m $count poverlap 1] $name $x $centre
        for {set i 0} {$i < $count} {incr i} {
            set row [expr {$last - $i * $pitch_unit}]
            if {$kind eq "diode"} {
                # diode units: each drain joins the gate strip above it on m1
                rect m1 [expr {$x + $side * ($unit_reach - 0.245)}] $row [expr {$x + $side * ($unit_reach + 0.115)}] [expr {$row + $pitch_unit / 2.0}]
            } else {
                via1 $drain $row v v
            }
        }
        if {$kind eq "unit"} {
            vwire m2 $drain [expr {$first - 0.03}] [expr {$last + 0.03}] 0.26
            set joint [expr {$top - max(0.15, $joint_depth($bit) * $pitch_unit)}]
            vwire m2 $drain $joint [expr {$last + 0.03}] 0.26
            via2 $drain $joint v
            lappend unit_joint($bit) [list $drain $joint]
        }
        set top [expr {$top - $count * $pitch_unit}]
        incr count_all $count
    }
    for {set i 0} {$i < $count_all} {incr i} { via1 $source [expr {$array_top - ($i + 0.5) * $pitch_unit}] v v }
    set column_bottom($column) $top
    set array_bottom [expr {min([info exists array_bottom] ? $array_bottom : $top, $top)}]
    vwire m2 $source [expr {$top + 0.3}] [expr {$array_top + 0.9}] 0.26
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
    lappend stubs(BIAS,source_bias) [drop gate$column g source_bias $level(BIAS,source_bias)]
}

# FAST BIAS SWITCH
# It stands in a well of its own under the array, and takes ai_off from the riser at the right edge
set rail(FP) [expr {$rail(array) - 1.6}]
set yf [expr {$rail(FP) - 1.3}]
set rail(FN) [expr {$yf - 1.9}]
set fast_x [expr {$ai_riser - 2.0}]
mosfet Xbias_fast_switch {*}[dims Xbias_fast_switch] $fast_x $yf
lassign $access(Xbias_fast_switch,g) gx gy
set level(FP,ai_off) [expr {$yf - 1.0}]
link ai_off $gx $gy $level(FP,ai_off)
lappend stubs(FP,ai_off) $gx $ai_riser
lappend stubs(BIAS,cascode_bias) [drop Xbias_fast_switch s cascode_bias $level(BIAS,cascode_bias)]
set bias_fast_switch $access(Xbias_fast_switch,d)

# BIAS
set strips {
    BI n {
        {Xcascode_diode mos {cascode_bias cascode_bias source_bias}}
        {Xcascode_decap mos {vss cascode_bias vss}}
        {Xsource_decap mos {vss source_bias vss}}
    }
    RB n {
        {Xbias_r resistor {vdd cascode_bias}}
    }
    RF n {
        {Xbias_fast_r resistor {vdd bias_fast}}
    }
}
array set strip_order {
    BI {cascode_bias source_bias}
    RB {vdd cascode_bias}
    RF {vdd bias_fast}
}

set y $rail(FN)
set strip_left -12.6
foreach {strip well devices} $strips {
    set height 0
    foreach device $devices {
        lassign $device name kind
        lassign $size($name) gen w l nf
        switch $kind {
            mos { set tall [expr {double($w) / $nf + 0.95}] }
            resistor { set tall 1.3 }
        }
        set height [expr {max($height, $tall)}]
    }
    set rail($strip) $y
    set y [expr {$y - 0.8 - $height / 2.0 - 0.6}]
    # the resistor strips are centred, because the reference resistor is nearly as long as the cell is wide
    set cursor $strip_left
    if {$strip ne "BI"} {
        set cursor 0
        foreach device $devices { set cursor [expr {$cursor - [lindex $size([lindex $device 0]) 2] / 2.0 - 3.0}] }
    }
    set members($strip) {}
    foreach device $devices {
        lassign $device name kind nets
        lassign $size($name) gen w l nf
        switch $kind {
            mos { set half [slot $l $nf] }
            resistor { set half [expr {$l / 2.0 + 3.0}] }
        }
        set x [expr {$cursor + $half}]
        switch $kind {
            mos { mosfet $name $gen [expr {double($w) / $nf}] $l $nf $x $y }
            resistor { resistor $name $gen $l $x $y }
        }
        lappend members($strip) [list $name $nets]
        set cursor [expr {$x + $half}]
    }
    set y [expr {$y - $height / 2.0 - 1.0}]
    foreach net $strip_order($strip) {
        set level($strip,$net) $y
        set y [expr {$y - 0.5}]
    }
    set y [expr {$y + 0.2 - 0.4}]
}
set rail(bottom) $y
set access(Xbias_fast_switch,d) $bias_fast_switch
lappend stubs(RF,bias_fast) [drop Xbias_fast_switch d bias_fast $level(RF,bias_fast)]

foreach strip {BI RB RF} {
    foreach member $members($strip) {
        lassign $member name nets
        set terms [expr {[llength $nets] == 2 ? {a b} : {d g s}}]
        foreach term $terms net $nets {
            if {$net eq "vss"} {
                drop $name $term vss $rail($strip)
            } else {
                lappend stubs($strip,$net) [drop $name $term $net $level($strip,$net)]
            }
        }
    }
}

# RISERS
# Nets that leave a channel climb on m4 between the levels listed
set risers [list \
    ai_off 0 [list $level(PF,ai_off) $level(AI,ai_off)] \
    ai_off $ai_riser [list $level(AI,ai_off) $level(FP,ai_off)] \
    source_bias -13.0 [list $level(BIAS,source_bias) $level(BI,source_bias)] \
    cascode_bias -13.8 [list $level(BIAS,cascode_bias) $level(BI,cascode_bias) $level(RB,cascode_bias)] \
    cascode_bias -15.0 [list $level(CB,cascode_bias) $level(BIAS,cascode_bias)]]
array set riser_channels [list \
    ai_off,0 {PF AI} ai_off,$ai_riser {AI FP} source_bias,-13.0 {BIAS BI} cascode_bias,-13.8 {BIAS BI RB} cascode_bias,-15.0 {CB BIAS}]
foreach {net x levels} $risers {
    vwire m4 $x [tcl::mathfunc::min {*}$levels] [tcl::mathfunc::max {*}$levels] 0.33
    foreach at $levels channel $riser_channels($net,$x) {
        set near 0
        foreach stub $stubs($channel,$net) { if {abs($stub - $x) < 0.45 && abs($stub - $x) > 0.001} { set near 1 } }
        if {!$near} { via2 $x $at h }
        via3 $x $at
        lappend stubs($channel,$net) $x
    }
}

# TRACKS
# The first-stage tracks of both sides span the same length, so that the two nodes stay alike
foreach channel {PF NF} {
    set low {}
    foreach net {first_p first_n} sign {-1 1} {
        foreach x $stubs($channel,$net) { lappend low [expr {$sign * $x}] }
    }
    set inner [tcl::mathfunc::min {*}$low]
    set outer [tcl::mathfunc::max {*}$low]
    if {$channel eq "NF"} { set inner [expr {-$outer}] }
    set stubs($channel,first_n) [list $inner $outer]
    set stubs($channel,first_p) [list [expr {-$inner}] [expr {-$outer}]]
}
# The input tracks span the same length, so that the tail couples alike into both
set outer 0
foreach net {inp inn} { foreach x $stubs(NF,$net) { set outer [expr {max($outer, abs($x))}] } }
foreach net {inp inn} { lappend stubs(NF,$net) [expr {-$outer}] $outer }

# OUTPUT CROSSING
# outn changes tracks on m3 at the axis, and outp passes over it on m4 between its innermost landings
set upper $level(PL,outp)
set lower $level(PL,outn)
if {![clear outn 0 $lower $upper]} { error "no room for the outn crossing on the axis" }
link outn 0 $lower $upper
set left [tcl::mathfunc::max {*}[lmap x $stubs(PL,outp) { expr {$x < 0 ? $x : -1e9} }]]
set right [tcl::mathfunc::min {*}[lmap x $stubs(PL,outp) { expr {$x > 0 ? $x : 1e9} }]]
via3 $left $upper 0.165
hwire m4 $left $right $upper 0.33
vwire m4 $right $upper $lower 0.33
via3 $right $lower 0.165
foreach net {outp outn} {
    set xs [concat $stubs(PL,$net) 0]
    set inner [expr {$net eq "outp" ? $left : 0}]
    set outer [expr {$net eq "outp" ? $right : 0}]
    track [track_level PL $net -1] [tcl::mathfunc::min {*}$xs] $inner
    track [track_level PL $net 1] $outer [tcl::mathfunc::max {*}$xs]
}
foreach net {outp outn} { set port_stubs($net) $stubs(PL,$net) }
unset stubs(PL,outp) stubs(PL,outn)

foreach key [array names stubs] {
    lassign [split $key ,] channel net
    if {$net in {vdd vss}} { continue }
    set at [level $channel $net]
    track $at [tcl::mathfunc::min {*}$stubs($key)] [tcl::mathfunc::max {*}$stubs($key)]
}

# TAPS AND WELLS
# The first-stage and latch channels have no tap under them, which would load the tracks next to it. Each well
# is tapped at its top.
set ptaps {NL PF_below SW CN CB array BI RB RF bottom}
set ntaps {PL_top PF_top CP FP}
foreach name $ptaps { tap p [expr {-$edge}] $edge $rail($name) }
foreach name $ntaps { tap n [expr {-$edge}] $edge $rail($name) }

# the unit array is taller than the latch-up distance, so p taps also run down the gaps between its columns
foreach {left right} {A B B C} {
    vtap [expr {($column_x($left) + $column_x($right)) / 2.0}] $rail(array) $rail(CB)
}
foreach row {PL PF} {
    set well_bottom [expr {$row_y($row) - [row_height $row] / 2.0 - 0.9}]
    rect nwell [expr {-$edge - 0.4}] [expr {$rail(${row}_top) + 0.6}] [expr {$edge + 0.4}] $well_bottom
}
rect nwell [expr {-$edge - 0.4}] [expr {$rail(CP) + 0.6}] [expr {$edge + 0.4}] [expr {$yp - 1.0}]
rect nwell [expr {-$edge - 0.4}] [expr {$rail(FP) + 0.6}] [expr {$edge + 0.4}] [expr {$yf - 1.0}]

# the supplies join on m3 at the edges, vdd on the left and vss on the right
foreach net {vdd vss} x [list [expr {-$edge + 0.5}] [expr {$edge - 0.5}]] taps [list $ntaps $ptaps] {
    set levels [lmap name $taps { set rail($name) }]
    if {$net eq "vdd"} {
        foreach strip {RB RF} {
            lappend levels $level($strip,vdd)
            track $level($strip,vdd) $x [tcl::mathfunc::max {*}$stubs($strip,vdd)]
        }
    }
    vwire m3 $x [tcl::mathfunc::min {*}$levels] [tcl::mathfunc::max {*}$levels]
    foreach at $levels { via2 $x $at h }
}

# PORTS
# Each port is labelled on its own track next to the devices it serves
set stubs(PL,outp) $port_stubs(outp)
set stubs(PL,outn) $port_stubs(outn)
foreach {channel net} {NF inp NF inn PLT ckl PF cks PL outp PL outn} {
    set xs $stubs($channel,$net)
    set x [expr {$net eq "outn" ? [tcl::mathfunc::max {*}$xs] + 0.1 : [tcl::mathfunc::min {*}$xs] - 0.1}]
    pin $net m2 $x [track_level $channel $net $x]
}
foreach net {trim0 trim1 trim2 trim3 trim4 trim5 ai_en} { pin $net m2 [expr {-$edge + 0.1}] $level(PIN,$net) }
pin vdd m2 [expr {-$edge + 0.3}] $rail(PL_top)
pin vss m2 [expr {-$edge + 0.3}] $rail(NL)

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/strongarm.gds
