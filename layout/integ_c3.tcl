# sizes, in um and fingers
set fingers 4
set tri_w 0.4
set tri_l 2.0
set low_w 2.0
set low_l 1.0
set up_w 0.8
set up_l 1.0
set pcas_w 1.6
set pcas_l 0.5
set psrc_w 1.6
set psrc_l 2.0
set cap_side 47.8
set tap_every 8

# drawing rules
set column_space 0.5
set stub_w 0.3
set bus_w 0.3
set bus_pitch 0.7
set riser_w 0.3
set channel_margin 0.5
set via 0.2

if {$fingers % 2} {
    error "fingers must be even for a mirrored row"
}

file mkdir build/layout
cd build/layout

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc square {layer x y side} {
    set x [snap $x]
    set y [snap $y]
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# device cells, one per row, with their terminals
proc make_device {device w l gate_side} {
    if {$gate_side eq "up"} {
        set contacts "topc 1 botc 0"
    } else {
        set contacts "topc 0 botc 1"
    }
    set name [magic::gencell_makecell sg13g2::$device w $w l $l nf 1 guard 0 \
        {*}$contacts viasrc 0 viadrn 0 viagate 0 polycov 100]
    load $name
    select top cell
    set bbox [box values]
    set info [dict create name $name bbox $bbox gate_side $gate_side]
    foreach terminal {D G S} {
        findlabel $terminal
        set b [box values]
        dict set info $terminal [list [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}] \
            [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]]
    }
    return $info
}

# rows from the bottom; each finger of a column carries {drain gate source}
set rows {
    triode sg13_lv_nmos tri  down vss
    lower  sg13_lv_nmos low  up   vss
    upper  sg13_lv_nmos up   down vss
    pcas   sg13_lv_pmos pcas up   vdd
    psrc   sg13_lv_pmos psrc down vdd
}

proc column_nets {branch gate} {
    set out [dict get {dp ap dn an 1p o1p 1n o1n 2p o2p 2n o2n} $branch]
    set cas vcas
    set bp vbp
    if {$branch in {1p 1n}} {
        set cas vcas_n
        set bp vbp_n
    }
    return [dict create \
        triode [list s$branch $gate vss] \
        lower  [list t$branch $cas s$branch] \
        upper  [list $out vcas2 t$branch] \
        pcas   [list $out vbpc h$branch] \
        psrc   [list h$branch $bp vdd]]
}

# column order: triode devices in common centroid
set kinds {{dp ap} {dn an} {1p ap} {2n an} {dp an} {dn ap} {1n an} {2p ap}}
set left {}
for {set i 0} {$i < $fingers / 2} {incr i} {
    foreach kind $kinds {
        lappend left $kind
    }
}
set half {}
foreach kind $left {
    if {[llength $half] % ($tap_every + 1) == $tap_every} {
        lappend half tap
    }
    lappend half $kind
}
set columns [concat tap dummy $half tap [lreverse $half] dummy tap]

# device cells
set cells [dict create]
set pitch 0
foreach {row device size gate_side rail} $rows {
    set info [make_device $device [set ${size}_w] [set ${size}_l] $gate_side]
    dict set cells $row $info
    set bbox [dict get $info bbox]
    set pitch [expr {max($pitch, [lindex $bbox 2] - [lindex $bbox 0] + $column_space)}]
}
set pitch [snap $pitch]
set unit [expr {$cap_side / 2.0}]
set cap_cell [magic::gencell_makecell sg13g2::cap_cmim w $unit l $unit]

load integ_c3

# nets of every channel; channel k lies under row k
set channel_nets [dict create]
set index 0
foreach {row device size gate_side rail} $rows {
    foreach column $columns {
        if {$column eq "tap"} {
            set nets [list $rail {} $rail]
        } elseif {$column eq "dummy"} {
            set nets [list $rail $rail $rail]
        } else {
            set nets [dict get [column_nets {*}$column] $row]
        }
        if {$gate_side eq "down"} {
            set gate_channel $index
            set pin_channel [expr {$index + 1}]
        } else {
            set gate_channel [expr {$index + 1}]
            set pin_channel $index
        }
        foreach net [list [lindex $nets 0] [lindex $nets 2]] {
            if {$net ni [dict get [dict merge [dict create $pin_channel {}] $channel_nets] $pin_channel]} {
                dict lappend channel_nets $pin_channel $net
            }
        }
        set gate [lindex $nets 1]
        if {$gate ne "" && $gate ni [dict get [dict merge [dict create $gate_channel {}] $channel_nets] $gate_channel]} {
            dict lappend channel_nets $gate_channel $gate
        }
    }
    incr index
}

# vertical floorplan: channel, row, channel, ...
set row_count [expr {[llength $rows] / 5}]
set y 0.0
set bus_y [dict create]
set row_y [dict create]
for {set k 0} {$k <= $row_count} {incr k} {
    set y [expr {$y + $channel_margin}]
    foreach net [dict get $channel_nets $k] {
        dict set bus_y $k $net [snap [expr {$y + $bus_w / 2.0}]]
        set y [expr {$y + $bus_pitch}]
    }
    set y [expr {$y + $channel_margin - ($bus_pitch - $bus_w)}]
    if {$k < $row_count} {
        set row [lindex $rows [expr {$k * 5}]]
        set bbox [dict get $cells $row bbox]
        set center [snap [expr {$y - [lindex $bbox 1]}]]
        dict set row_y $row $center
        set y [expr {$center + [lindex $bbox 3]}]
    }
}
set top_y $y

set width [expr {[llength $columns] * $pitch}]

# buses
dict for {k nets} $bus_y {
    dict for {net yb} $nets {
        rect metal2 0 [expr {$yb - $bus_w / 2.0}] $width [expr {$yb + $bus_w / 2.0}]
    }
}

# a stub that lands next to another on the same bus joins it in metal1, since two vias would be too close
set landings [dict create]

proc stub {x y0 y1} {
    global stub_w via landings
    set x [snap $x]
    set lo [expr {min($y0, $y1)}]
    set hi [expr {max($y0, $y1)}]
    if {$y1 < $y0} {
        set lo [expr {$y1 - $via / 2.0 - 0.05}]
    } else {
        set hi [expr {$y1 + $via / 2.0 + 0.05}]
    }
    set half [expr {$stub_w / 2.0}]
    rect metal1 [expr {$x - $half}] $lo [expr {$x + $half}] $hi
    if {[dict exists $landings $y1]} {
        foreach other [dict get $landings $y1] {
            if {abs($other - $x) < 0.6} {
                rect metal1 [expr {min($x, $other) - $half}] [expr {$y1 - $half}] \
                    [expr {max($x, $other) + $half}] [expr {$y1 + $half}]
                return
            }
        }
    }
    dict lappend landings $y1 $x
    square via1 $x $y1 $via
}

# devices, taps and their stubs
set index 0
foreach {row device size gate_side rail} $rows {
    set info [dict get $cells $row]
    set yc [dict get $row_y $row]
    set bbox [dict get $info bbox]
    if {$gate_side eq "down"} {
        set gate_channel $index
        set pin_channel [expr {$index + 1}]
    } else {
        set gate_channel [expr {$index + 1}]
        set pin_channel $index
    }
    set column_index 0
    foreach column $columns {
        set xc [snap [expr {($column_index + 0.5) * $pitch}]]
        incr column_index
        if {$column eq "tap"} {
            if {$rail eq "vss"} {
                set diff psd
                set cont psc
            } else {
                set diff nsd
                set cont nsc
            }
            set y0 [expr {$yc + [lindex $bbox 1] + 0.1}]
            set y1 [expr {$yc + [lindex $bbox 3] - 0.1}]
            rect $diff [expr {$xc - 0.5}] $y0 [expr {$xc + 0.5}] $y1
            rect $cont [expr {$xc - 0.08}] [expr {$y0 + 0.07}] [expr {$xc + 0.08}] [expr {$y1 - 0.07}]
            rect metal1 [expr {$xc - $stub_w / 2.0}] [expr {$y0 + 0.02}] [expr {$xc + $stub_w / 2.0}] [expr {$y1 - 0.02}]
            stub $xc $yc [dict get $bus_y $pin_channel $rail]
            continue
        }
        if {$column eq "dummy"} {
            set nets [list $rail $rail $rail]
        } else {
            set nets [dict get [column_nets {*}$column] $row]
        }
        box position $xc $yc
        getcell [dict get $info name] child 0 0
        foreach terminal {D G S} net $nets {
            set point [dict get $info $terminal]
            set x [expr {$xc + [lindex $point 0]}]
            set yt [expr {$yc + [lindex $point 1]}]
            if {$terminal eq "G"} {
                stub $x $yt [dict get $bus_y $gate_channel $net]
            } else {
                stub $x $yt [dict get $bus_y $pin_channel $net]
            }
        }
    }
    incr index
}

# nwell over both pmos rows
set pmos_bottom [expr {[dict get $row_y pcas] + [lindex [dict get $cells pcas bbox] 1]}]
set pmos_top [expr {[dict get $row_y psrc] + [lindex [dict get $cells psrc bbox] 3]}]
rect nwell 0 [expr {$pmos_bottom - 0.4}] $width [expr {$pmos_top + 0.4}]

# risers for nets in more than one channel, and the capacitor nodes
set riser_nets {ap an vss vdd}
foreach branch {dp dn 1p 1n 2p 2n} {
    lappend riser_nets t$branch h$branch
}
set riser_x [dict create]
set slot 1
foreach net $riser_nets {
    dict set riser_x $net [snap [expr {($slot + 0.5) * $pitch}]]
    incr slot 2
}

# capacitor: four units, top plates on ap, an, an, ap
set plate_edge 0.6
set cap_gap 2.0
set line_ap [snap [expr {$top_y + 1.5}]]
set line_an [snap [expr {$line_ap + 1.0}]]
set pad_y [snap [expr {$line_an + 1.5}]]
set cap_y [snap [expr {$pad_y + 2.0 + $plate_edge + $unit / 2.0}]]
set cap_pitch [expr {$unit + 2 * $plate_edge + $cap_gap}]
set cap_x0 [expr {($width - 4 * $cap_pitch + $cap_gap) / 2.0 + $plate_edge + $unit / 2.0}]
set line_left [expr {min(0, $cap_x0 - $unit / 2.0 - $plate_edge)}]
set line_right [expr {max($width, $cap_x0 + 3 * $cap_pitch + $unit / 2.0 + $plate_edge)}]
foreach net {ap an} {
    set yl [set line_$net]
    rect metal4 $line_left [expr {$yl - 0.25}] $line_right [expr {$yl + 0.25}]
}
foreach top {ap an an ap} position {0 1 2 3} {
    set bottom [expr {$top eq "ap" ? "an" : "ap"}]
    set xc [snap [expr {$cap_x0 + $position * $cap_pitch}]]
    box position $xc $cap_y
    getcell $cap_cell child 0 0
    set xb [expr {$xc - $unit / 4.0}]
    set yb [set line_$bottom]
    rect metal5 [expr {$xb - 1.0}] [expr {$yb - 0.3}] [expr {$xb + 1.0}] [expr {$cap_y - $unit / 2.0}]
    square via4 $xb $yb $via
    set xt [expr {$xc + $unit / 4.0}]
    set yt [set line_$top]
    rect metal6 [expr {$xt - 1.0}] [expr {$pad_y - 1.0}] [expr {$xt + 1.0}] [expr {$cap_y - $unit / 2.0 + 1.0}]
    square via5 $xt $pad_y 0.62
    rect metal5 [expr {$xt - 0.5}] [expr {$yt - 0.3}] [expr {$xt + 0.5}] [expr {$pad_y + 0.31}]
    square via4 $xt $yt $via
}

# risers
foreach net $riser_nets {
    set x [dict get $riser_x $net]
    set ys {}
    dict for {k nets} $bus_y {
        if {[dict exists $nets $net]} {
            lappend ys [dict get $nets $net]
        }
    }
    if {$net in {ap an}} {
        lappend ys [set line_$net]
        square via3 $x [set line_$net] $via
    }
    set ys [lsort -real $ys]
    rect metal3 [expr {$x - $riser_w / 2.0}] [expr {[lindex $ys 0] - 0.15}] \
        [expr {$x + $riser_w / 2.0}] [expr {[lindex $ys end] + 0.15}]
    dict for {k nets} $bus_y {
        if {[dict exists $nets $net]} {
            square via2 $x [dict get $nets $net] $via
        }
    }
}

# ports, in the schematic's order, on their buses
set ports {vdd vss ap an o1p o1n o2p o2n vbp vbpc vcas vcas2 vcas_n vbp_n}
set number 1
foreach port $ports {
    foreach k [lsort -integer [dict keys $bus_y]] {
        if {[dict exists $bus_y $k $port]} {
            set yb [dict get $bus_y $k $port]
            break
        }
    }
    box values 0 [snap [expr {$yb - $bus_w / 2.0}]] 0.3 [snap [expr {$yb + $bus_w / 2.0}]]
    label $port c metal2
    port make $number
    incr number
}

select clear
box values 0 0 0 0
writeall force
gds write integ_c3
quit -noprompt
