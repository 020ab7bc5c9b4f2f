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

proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } else {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    }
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

proc hwire {layer x1 x2 y {width 0.28}} { wire $layer $width $x1 $y $x2 $y }
proc vwire {layer x y1 y2 {width 0.33}} { wire $layer $width $x $y1 $x $y2 }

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
# access(name,d|s|g) is where an m3 stub may land.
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
        if {$k % 2 == 0} { lappend drains $column } else { lappend sources $column }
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
        set join [expr {$x - $nf / 2.0 * $p - 0.4}]
        hwire m1 $join [tcl::mathfunc::max {*}$upper] $top 0.23
        hwire m1 $join [tcl::mathfunc::max {*}$lower] $bottom 0.23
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

# A column of m copies that share one gate poly, with source and drain rails on m2
proc stack {name gen wf l m x y {flip 0}} {
    global access
    set gate_space [expr {[string match pfet* $gen] ? 0.32 : 0.275}]
    place [device_cell $gen w $wf l $l nf 1 m $m poverlap 1] $name $x $y [expr {$flip ? "h" : "0"}]
    set p [pitch $l 1]
    set sign [expr {$flip ? -1 : 1}]
    set step [expr {$wf + 2 * $gate_space}]
    set first [expr {$y - ($m - 1) / 2.0 * $step}]
    set last [expr {$y + ($m - 1) / 2.0 * $step}]
    foreach term {d s} column [list [expr {$x - $sign * $p / 2}] [expr {$x + $sign * $p / 2}]] {
        for {set i 0} {$i < $m} {incr i} { via1 $column [expr {$first + $i * $step}] v v }
        vwire m2 $column [expr {$first - 0.03}] [expr {$last + 0.03}] 0.26
        set out [expr {$column + ($term eq "d" ? -$sign : $sign) * 0.75}]
        hwire m2 $column $out $last 0.26
        set access($name,$term) [list $out $last]
    }
    for {set i 0} {$i <= $m} {incr i} {
        hwire m1 [expr {$x - 0.2}] [expr {$x + 0.2}] [expr {$first + ($i - 0.5) * $step}] 0.23
    }
    set access($name,g) [list $x [expr {$last + $wf / 2.0 + $gate_space}]]
    via1 $x [expr {$last + $wf / 2.0 + $gate_space}] h h
}

proc resistor {name gen l x y} {
    global access
    place [device_cell $gen l $l] $name $x $y 90
    set head [expr {$l / 2.0 + 1.0}]
    foreach term {a b} side {-1 1} {
        set hx [expr {$x + $side * $head}]
        via1 $hx $y h h
        set access($name,$term) [list $hx $y]
    }
}

# ROUTING
# A terminal drops on m3 to its net's track; tracks run on m2 to the net's lane at the side
proc drop {name term level} {
    global access
    lassign $access($name,$term) x y
    via2 $x $y h
    vwire m3 $x $y $level
    via2 $x $level h
    return $x
}

proc track {level x1 x2} { hwire m2 [expr {min($x1, $x2) - 0.2}] [expr {max($x1, $x2) + 0.2}] $level }

proc lane {x y1 y2} {
    via2 $x $y1 h
    via2 $x $y2 h
    vwire m3 $x $y1 $y2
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

# CORE
# The p half of every pair is the mirror image of the n half about x = 0
load strongarm
units microns
snap internal
box values 0 0 0 0

proc slot {l nf} { return [expr {$nf * [pitch $l $nf] / 2.0 + ($nf == 1 ? [pitch $l 1] / 2.0 : 0) + 1.1}] }

# name generator finger_width l nf flip_n {d g s of the n half}; a centre device has no pair
set rows {
    PA {
        {Xequal_out pfet_01v8 1 0.15 1 0 {outp ckl outn}}
        {Xpull_up pfet_01v8_lvt 0.5 0.35 1 0 {outn outp vdd}}
        {Xreset pfet_01v8 1 0.15 1 0 {outn ckl vdd}}
    }
    PB {
        {Xequal_latch pfet_01v8 0.5 0.15 1 0 {latch_p ckl latch_n}}
        {Xreset_latch pfet_01v8 0.5 0.15 1 0 {latch_n ckl vdd}}
        {Xrelease_up pfet_01v8_lvt 2 0.35 2 0 {release_n first_n vdd}}
    }
    PC {
        {Xinductor_switch pfet_01v8 2 0.15 4 0 {inductor_source ai_off vdd}}
        {Xinductor pfet_01v8_lvt 1 0.35 2 1 {first_n inductor_gate_n inductor_source}}
        {Xprecharge pfet_01v8 0.84 0.15 1 0 {first_n cks vdd}}
    }
    RR {}
    NB {
        {Xinput_tail nfet_01v8 1 0.15 2 0 {input_tail cks vss}}
        {Xinn nfet_01v8 1 0.25 2 0 {first_p inn input_tail}}
        {Xinp nfet_01v8 1 0.25 2 0 {first_n inp input_tail}}
        {Xrelease_down nfet_01v8 0.42 0.15 1 0 {release_n first_n vss}}
    }
    NA {
        {Xlatch_tail nfet_01v8 1.5 0.15 4 0 {latch_tail ckl vss}}
        {Xcouple nfet_01v8_lvt 1 0.15 4 0 {latch_n release_n latch_tail}}
        {Xpull_down nfet_01v8_lvt 1 0.15 4 0 {outn outp latch_n}}
    }
}

# Nets of the p half; a pair of the input stage is split into a and b halves of one device each side of the tail
proc mirrored {net} {
    foreach {one other} {_n _p _p _n outn outp outp outn} {
        if {[string match *$one $net]} { return [string range $net 0 end-[string length $one]]$other }
    }
    return $net
}

set y 0.0
set level_of {}
foreach {row devices} $rows {
    if {$row eq "RR"} {
        # the well ends under a tap of its own, and a substrate tap stands between it and the resistors
        set vdd_bottom [expr {$y - 0.3}]
        set vss_top [expr {$vdd_bottom - 1.6}]
        set y [expr {$vss_top - 1.5}]
        set row_y(RR) $y
        resistor Xinductor_r_n res_high_po_0p35 4 5.6 $y
        resistor Xinductor_r_p res_high_po_0p35 4 -5.6 $y
        set members(RR) {{Xinductor_r_n {inductor_gate_n first_n}} {Xinductor_r_p {first_p inductor_gate_p}}}
        set y [expr {$y - 1.0}]
        foreach net {inductor_gate_p inductor_gate_n first_p first_n} {
            set level(RR,$net) $y
            set y [expr {$y - 0.5}]
        }
        set channel_nets(RR) {inductor_gate_p inductor_gate_n first_p first_n}
        set y [expr {$y - 0.3}]
        continue
    }
    set height 0
    foreach device $devices { set height [expr {max($height, [lindex $device 2])}] }
    set y [expr {$y - $height / 2.0 - 1.2}]
    set row_y($row) $y
    set cursor 0
    set members($row) {}
    foreach device $devices {
        lassign $device name gen wf l nf flip nets
        if {$cursor == 0} {
            mosfet $name $gen $wf $l $nf 0 $y
            lappend members($row) [list $name $nets]
            set cursor [slot $l $nf]
            continue
        }
        set half [slot $l $nf]
        set x [expr {$cursor + $half}]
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
    set y [expr {$y - $height / 2.0 - 1.0}]

    # one track for each net of the row in the channel below it
    set nets {}
    foreach member $members($row) {
        foreach net [lindex $member 1] { if {$net ni $nets} { lappend nets $net } }
    }
    foreach net $nets {
        set level($row,$net) $y
        set y [expr {$y - 0.5}]
    }
    set y [expr {$y - 0.3}]
    set channel_nets($row) $nets
}
set core_bottom $y

# TRIM DAC AND BIAS
# The DAC stands to the right of the core, behind its own lanes. Each strip is a row of devices with its channel below.
set dac_lanes {first_p first_n ai_off vdd vss ai_en cascode_bias bias_fast source_bias
               trim0 trimb0 trim1 trimb1 trim2 trimb2 trim3 trimb3 trim4 trimb4 trim5 trimb5
               steer0 steer1 steer2 steer3 steer4 steer5}
set dac_left 18.4
set dac_x [expr {$dac_left + 0.7 * [llength $dac_lanes] + 0.6}]

set strips {
    CN n {
        {Xtrim_inv_n0 mos nfet_01v8 0.42 0.15 1 0 {trimb0 trim0 vss}}
        {Xtrim_inv_n1 mos nfet_01v8 0.42 0.15 1 0 {trimb1 trim1 vss}}
        {Xtrim_inv_n2 mos nfet_01v8 0.42 0.15 1 0 {trimb2 trim2 vss}}
        {Xtrim_inv_n3 mos nfet_01v8 0.42 0.15 1 0 {trimb3 trim3 vss}}
        {Xtrim_inv_n4 mos nfet_01v8 0.42 0.15 1 0 {trimb4 trim4 vss}}
        {Xtrim_inv_n5 mos nfet_01v8 0.42 0.15 1 0 {trimb5 trim5 vss}}
        {Xai_off_n mos nfet_01v8 0.42 0.15 1 0 {ai_off ai_en vss}}
    }
    CP p {
        {Xtrim_inv_p0 mos pfet_01v8 0.42 0.15 1 0 {trimb0 trim0 vdd}}
        {Xtrim_inv_p1 mos pfet_01v8 0.42 0.15 1 0 {trimb1 trim1 vdd}}
        {Xtrim_inv_p2 mos pfet_01v8 0.42 0.15 1 0 {trimb2 trim2 vdd}}
        {Xtrim_inv_p3 mos pfet_01v8 0.42 0.15 1 0 {trimb3 trim3 vdd}}
        {Xtrim_inv_p4 mos pfet_01v8 0.42 0.15 1 0 {trimb4 trim4 vdd}}
        {Xtrim_inv_p5 mos pfet_01v8 0.42 0.15 1 0 {trimb5 trim5 vdd}}
        {Xai_off_p mos pfet_01v8 0.42 0.15 1 0 {ai_off ai_en vdd}}
        {Xbias_fast_switch mos pfet_01v8 0.42 0.15 1 0 {bias_fast ai_off cascode_bias}}
    }
    RB n {
        {Xbias_r resistor res_xhigh_po_0p35 0 7.3 1 0 {vdd cascode_bias}}
        {Xbias_fast_r resistor res_xhigh_po_0p35 0 8 1 0 {vdd bias_fast}}
    }
    BI n {
        {Xcascode_diode mos nfet_01v8_lvt 2 0.5 4 0 {cascode_bias cascode_bias source_bias}}
        {Xcascode_decap mos nfet_01v8 2 2 1 0 {vss cascode_bias vss}}
        {Xsource_decap mos nfet_01v8 2 2 1 0 {vss source_bias vss}}
    }
    ST n {
        {Xsteer_p0 stack nfet_01v8 0.42 0.6 1 0 {first_p trim0 steer0}}
        {Xsteer_n0 stack nfet_01v8 0.42 0.6 1 1 {first_n trimb0 steer0}}
        {Xsteer_p1 stack nfet_01v8 0.42 0.3 1 0 {first_p trim1 steer1}}
        {Xsteer_n1 stack nfet_01v8 0.42 0.3 1 1 {first_n trimb1 steer1}}
        {Xsteer_p2 stack nfet_01v8 0.42 0.15 1 0 {first_p trim2 steer2}}
        {Xsteer_n2 stack nfet_01v8 0.42 0.15 1 1 {first_n trimb2 steer2}}
        {Xsteer_p3 stack nfet_01v8 0.42 0.15 2 0 {first_p trim3 steer3}}
        {Xsteer_n3 stack nfet_01v8 0.42 0.15 2 1 {first_n trimb3 steer3}}
        {Xsteer_p4 stack nfet_01v8 0.42 0.15 4 0 {first_p trim4 steer4}}
        {Xsteer_n4 stack nfet_01v8 0.42 0.15 4 1 {first_n trimb4 steer4}}
        {Xsteer_p5 stack nfet_01v8 0.42 0.15 8 0 {first_p trim5 steer5}}
        {Xsteer_n5 stack nfet_01v8 0.42 0.15 8 1 {first_n trimb5 steer5}}
    }
    LG_A n {
        {Xcascode5a stack nfet_01v8 0.42 0.5 16 0 {steer5 cascode_bias unit5}}
        {Xunit5a stack nfet_01v8 0.42 8 16 0 {unit5 source_bias vss}}
        {Xcascode5b stack nfet_01v8 0.42 0.5 16 0 {steer5 cascode_bias unit5}}
        {Xunit5b stack nfet_01v8 0.42 8 16 0 {unit5 source_bias vss}}
        {Xcascode4 stack nfet_01v8 0.42 0.5 16 0 {steer4 cascode_bias unit4}}
        {Xunit4 stack nfet_01v8 0.42 8 16 0 {unit4 source_bias vss}}
    }
    LG_B n {
        {Xcascode3 stack nfet_01v8 0.42 0.5 8 0 {steer3 cascode_bias unit3}}
        {Xunit3 stack nfet_01v8 0.42 8 8 0 {unit3 source_bias vss}}
        {Xcascode2 stack nfet_01v8 0.42 0.5 4 0 {steer2 cascode_bias unit2}}
        {Xunit2 stack nfet_01v8 0.42 8 4 0 {unit2 source_bias vss}}
        {Xcascode1 stack nfet_01v8 0.42 0.5 2 0 {steer1 cascode_bias unit1}}
        {Xunit1 stack nfet_01v8 0.42 8 2 0 {unit1 source_bias vss}}
        {Xcascode0 stack nfet_01v8 0.42 0.5 1 0 {steer0 cascode_bias unit0}}
        {Xunit0 stack nfet_01v8 0.42 8 1 0 {unit0 source_bias vss}}
        {Xsource_diode stack nfet_01v8 0.42 8 4 0 {source_bias source_bias vss}}
    }
}

set y -1.0
set dac_right $dac_x
foreach {strip well devices} $strips {
    set height 0
    foreach device $devices {
        lassign $device name kind gen wf l count
        set gate_space [expr {[string match pfet* $gen] ? 0.32 : 0.275}]
        switch $kind {
            mos { set tall [expr {$wf + 2 * $gate_space + 0.4}] }
            stack { set tall [expr {$count * ($wf + 2 * $gate_space) + 0.4}] }
            resistor { set tall 1.3 }
        }
        set height [expr {max($height, $tall)}]
    }
    set top $y
    set tap_y($strip) [expr {$y - 0.4}]
    set y [expr {$y - 0.8 - $height / 2.0 - 0.9}]
    set cursor $dac_x
    set members($strip) {}
    foreach device $devices {
        lassign $device name kind gen wf l count flip nets
        switch $kind {
            mos { set half [slot $l $count] }
            stack { set half [slot $l 1] }
            resistor { set half [expr {$l / 2.0 + 3.0}] }
        }
        set x [expr {$cursor + $half}]
        switch $kind {
            mos { mosfet $name $gen $wf $l $count $x $y $flip }
            stack {
                # a column stands on the strip's floor
                set tall [expr {$count * ($wf + 0.55)}]
                stack $name $gen $wf $l $count $x [expr {$y - $height / 2.0 + $tall / 2.0 + 0.2}] $flip
            }
            resistor { resistor $name $gen $l $x $y }
        }
        lappend members($strip) [list $name $nets]
        set cursor [expr {$x + $half}]
    }
    set dac_right [expr {max($dac_right, $cursor)}]
    set y [expr {$y - $height / 2.0 - 1.0}]
    set nets {}
    foreach member $members($strip) {
        foreach net [lindex $member 1] { if {$net ni $nets} { lappend nets $net } }
    }
    foreach net $nets {
        set level($strip,$net) $y
        set y [expr {$y - 0.5}]
    }
    set y [expr {$y - 0.3}]
    set channel_nets($strip) $nets
    set strip_span($strip) [list $top $y $well]
}
set dac_bottom $y

# RAILS AND WELL
set half_width 17.0
set vdd_top 0.0
set vss_bottom [expr {$core_bottom - 0.4}]
rect nwell [expr {-$half_width - 0.4}] [expr {$vdd_top + 0.6}] [expr {$half_width + 0.4}] [expr {$vdd_bottom - 0.6}]
tap n -$half_width $half_width $vdd_top
tap n -$half_width $half_width $vdd_bottom
tap p -$half_width $half_width $vss_top
tap p -$half_width $half_width $vss_bottom

# CORE WIRING
# Every terminal drops on m3 to its track in the channel under its row. Nets that leave a channel run on m3 lanes
# beside the core, the p half's on the left and the n half's on the right.
set lanes {first release latch out inductor_gate ckl cks power ai_off}
proc lane_x {net} {
    global lanes
    foreach {stem side} {first_p -1 first_n 1 release_p -1 release_n 1 latch_p -1 latch_n 1 outp -1 outn 1
                         inductor_gate_p -1 inductor_gate_n 1} {
        if {$net eq $stem} { return [list [expr {$side * (11.4 + 0.7 * [lsearch $lanes [regsub {_?[pn]$} $net {}]])}]] }
    }
    switch $net {
        ckl - cks { set index [lsearch $lanes $net] }
        vdd - vss { set index [lsearch $lanes power] }
        ai_off { return [list [expr {11.4 + 0.7 * [lsearch $lanes ai_off]}]] }
        default { return {} }
    }
    return [list [expr {-11.4 - 0.7 * $index}] [expr {11.4 + 0.7 * $index}]]
}

proc dac_lane {net} {
    global dac_lanes dac_left
    set index [lsearch $dac_lanes $net]
    if {$index < 0} { return {} }
    return [list [expr {$dac_left + 0.7 * $index}]]
}

set strip_names {}
foreach {strip well devices} $strips { lappend strip_names $strip }
foreach row [concat [dict keys $rows] $strip_names] {
    set lookup [expr {$row in $strip_names ? "dac_lane" : "lane_x"}]
    foreach member $members($row) {
        lassign $member name nets
        set terms [expr {[llength $nets] == 2 ? {a b} : {d g s}}]
        foreach term $terms net $nets {
            lappend stubs($row,$net) [drop $name $term $level($row,$net)]
        }
    }
    foreach net $channel_nets($row) {
        set ends [concat $stubs($row,$net) [$lookup $net]]
        track $level($row,$net) [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]
        foreach x [$lookup $net] { lappend lane_levels($x,$net) $level($row,$net) }
    }
}
foreach x [lane_x vdd] { lappend lane_levels($x,vdd) $vdd_top $vdd_bottom }
foreach x [lane_x vss] { lappend lane_levels($x,vss) $vss_top $vss_bottom }

# DAC wells and taps
foreach {strip well devices} $strips {
    lassign $strip_span($strip) top bottom
    set kind [expr {$well eq "p" ? "n" : "p"}]
    set power [expr {$well eq "p" ? "vdd" : "vss"}]
    set x1 [expr {[dac_lane $power] - 0.5}]
    set x2 [expr {$dac_right + 0.5}]
    tap $kind $x1 $x2 $tap_y($strip)
    lappend lane_levels([dac_lane $power],$power) $tap_y($strip)
    if {$well eq "p"} { rect nwell [expr {$x1 - 0.4}] [expr {$top + 0.2}] [expr {$x2 + 0.4}] [expr {$bottom + 0.4}] }
}

# BRIDGES
# The core and the DAC meet on m2 above the core for the first stage and ai_off, on the top rail for vdd and on a
# rail under both for vss
set bridge 1.6
foreach net {first_p first_n ai_off} {
    set ends [concat [lane_x $net] [dac_lane $net]]
    track $bridge [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]
    foreach x $ends { lappend lane_levels($x,$net) $bridge }
    set bridge [expr {$bridge + 0.5}]
}
hwire m2 $half_width [dac_lane vdd] $vdd_top 0.6
lappend lane_levels([dac_lane vdd],vdd) $vdd_top
set floor [expr {min($vss_bottom, $dac_bottom) - 0.6}]
tap p [expr {-$half_width}] [expr {$dac_right + 0.5}] $floor
foreach x [concat [lane_x vss] [dac_lane vss]] { lappend lane_levels($x,vss) $floor }
foreach key [array names lane_levels] {
    lassign [split $key ,] x net
    set levels $lane_levels($key)
    vwire m3 $x [tcl::mathfunc::min {*}$levels] [tcl::mathfunc::max {*}$levels]
    foreach at $levels { via2 $x $at h }
}

# PORTS
pin inp m2 0 $level(NB,inp)
pin inn m2 0 $level(NB,inn)
pin ckl m2 0 $level(PA,ckl)
pin cks m2 0 $level(PC,cks)
pin ai_en m2 [dac_lane ai_en] $level(CN,ai_en)
for {set bit 0} {$bit < 6} {incr bit} { pin trim$bit m2 [dac_lane trim$bit] $level(CN,trim$bit) }
pin outp m2 [lane_x outp] $level(PA,outp)
pin outn m2 [lane_x outn] $level(PA,outn)
pin vdd m1 0 $vdd_top
pin vss m1 0 $vss_bottom

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/strongarm.gds
