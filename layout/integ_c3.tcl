# sizes, in um and fingers
set fingers 6
set tri_w 0.4
set tri_l 2.0
set low_w 2.0
set low_l 1.0
set boost_w 1.0
set boost_l 1.0
set up_w 0.8
set up_l 1.0
set pcas_w 6.4
set pcas_l 2.0
set psrc_w 3.2
set psrc_l 2.0
set load_w 0.5
set load_l 4.0
set switch_w 0.5
set switch_l 1.0
set cap_side 58.5
set res_w 2.0
set res_l 4.0

# floorplan rules
set tap_every 4
set column_space 0.5
set stub_w 0.3
set bus_w 0.3
set bus_pitch 1.2
set riser_w 0.3
set channel_margin 0.5
set via 0.2
set plate_edge 0.6
set cap_gap 2.0

if {$fingers % 2} {
    error "fingers must be even for a mirrored row"
}
set unit [expr {$cap_side / 2.0}]
if {$unit > 30.0} {
    error "capacitor quarter of $unit um is over the generator's 30 um"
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

# vias are centred on the grid, so that their cut fits
proc square {layer x y side} {
    set x [snap $x]
    set y [snap $y]
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# a stub that lands next to another on the same bus joins it in metal1, as two vias would be too close
set landings [dict create]

proc stub {x y0 y1} {
    global stub_w via landings
    set x [snap $x]
    set half [expr {$stub_w / 2.0}]
    set end [expr {$via / 2.0 + 0.05}]
    if {$y1 < $y0} {
        rect metal1 [expr {$x - $half}] [expr {$y1 - $end}] [expr {$x + $half}] $y0
    } else {
        rect metal1 [expr {$x - $half}] $y0 [expr {$x + $half}] [expr {$y1 + $end}]
    }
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

# one single-finger cell a row, with its bounding box and terminal centres
proc make_device {device w l gate_side} {
    if {$gate_side eq "up"} {
        set contacts {topc 1 botc 0}
    } else {
        set contacts {topc 0 botc 1}
    }
    set name [magic::gencell_makecell sg13g2::$device w $w l $l nf 1 guard 0 \
        {*}$contacts viasrc 0 viadrn 0 viagate 0]
    load $name
    select top cell
    set info [dict create name $name bbox [box values]]
    foreach terminal {D G S} {
        findlabel $terminal
        set b [box values]
        dict set info $terminal [list [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}] \
            [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]]
    }
    return $info
}

# rows from the bottom: name, device, size, gate contact side, rail
set rows {
    {triode sg13_lv_nmos tri    down vss}
    {boost  sg13_lv_nmos boost  up   vss}
    {lower  sg13_lv_nmos low    down vss}
    {upper  sg13_lv_nmos up     up   vss}
    {pcas   sg13_lv_pmos pcas   down vdd}
    {psrc   sg13_lv_pmos psrc   up   vdd}
    {load   sg13_lv_pmos load   down vdd}
    {switch sg13_lv_pmos switch up   vdd}
}

# every column is one finger of a whole branch, triode device to pmos source
proc column_nets {branch gate} {
    set out [dict get {dp ap dn an 1p o1p 1n o1n 2p o2p 2n o2n} $branch]
    set nets [dict create \
        triode [list s$branch $gate vss] \
        boost  [list g$branch t$branch s$branch] \
        lower  [list t$branch vcas s$branch] \
        upper  [list $out g$branch t$branch] \
        pcas   [list $out vbpc h$branch] \
        psrc   [list h$branch vbp vdd] \
        load   [list g$branch vbb vdd]]
    if {$branch in {1p 1n}} {
        dict set nets lower [list t$branch vcas_n s$branch]
        dict set nets psrc [list h$branch vbp_n vdd]
        dict set nets load [list g$branch vbb k$branch]
        dict set nets switch [list k$branch vbp_n vdd]
    }
    return $nets
}

# drain, gate and source of a row's finger; a tap has no gate, and a column may have no finger in a row
proc finger_nets {row rail column} {
    switch -- $column {
        tap {return [list $rail {} $rail]}
        dummy {return [list $rail $rail $rail]}
        default {
            set nets [column_nets {*}$column]
            if {[dict exists $nets $row]} {
                return [dict get $nets $row]
            }
            return {}
        }
    }
}

# channel k lies under row k
proc channels {index gate_side} {
    if {$gate_side eq "down"} {
        return [list $index [expr {$index + 1}]]
    }
    return [list [expr {$index + 1}] $index]
}

# column order: the triode devices of both halves in common centroid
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

# generated cells
set cells [dict create]
set pitch 0
foreach row $rows {
    lassign $row name device size gate_side rail
    set info [make_device $device [set ${size}_w] [set ${size}_l] $gate_side]
    dict set cells $name $info
    set bbox [dict get $info bbox]
    set pitch [expr {max($pitch, [lindex $bbox 2] - [lindex $bbox 0] + $column_space)}]
}
set pitch [snap $pitch]
set cap_cell [magic::gencell_makecell sg13g2::cap_cmim w $unit l $unit]
set drawn [magic::gencell_makecell sg13g2::rppd w $res_w l $res_l guard 0 bar 0]
load $drawn
gds write $drawn
exec python3 ../../layout/extblock.py $drawn.gds rppd_block.gds rppd_block
gds readonly true
gds read rppd_block.gds
set res_cell rppd_block
load $res_cell
select top cell
set res_bbox [box values]
foreach terminal {R1 R2} {
    findlabel $terminal
    set res_$terminal [expr {([lindex [box values] 1] + [lindex [box values] 3]) / 2.0}]
}

load integ_c3

# stubs: channel, side of the channel they come from, x, net, row and height in the row's cell
set stubs {}
set index 0
foreach row $rows {
    lassign $row name device size gate_side rail
    lassign [channels $index $gate_side] gate_channel pin_channel
    set side [expr {$gate_side eq "down" ? "above" : "below"}]
    set pin_side [expr {$side eq "above" ? "below" : "above"}]
    set info [dict get $cells $name]
    set column_index 0
    foreach column $columns {
        set xc [snap [expr {($column_index + 0.5) * $pitch}]]
        incr column_index
        if {$column eq "tap"} {
            lappend stubs [list $pin_channel $pin_side $xc $rail $name 0.0]
            continue
        }
        set nets [finger_nets $name $rail $column]
        if {$nets eq ""} {
            continue
        }
        foreach terminal {D G S} net $nets {
            lassign [dict get $info $terminal] x y
            if {$terminal eq "G"} {
                lappend stubs [list $gate_channel $side [expr {$xc + $x}] $net $name $y]
            } else {
                lappend stubs [list $pin_channel $pin_side [expr {$xc + $x}] $net $name $y]
            }
        }
    }
    incr index
}

proc complement {net} {
    if {[regexp {^(.*)p$} $net -> stem]} {
        return ${stem}n
    }
    if {[regexp {^(.*)n$} $net -> stem]} {
        return ${stem}p
    }
    return ""
}

# the integrating nodes go side by side between a net and its complement, or around a net with none,
# so that each couples to the mirror image of what the other couples to; these are the candidate orders
proc balance {order} {
    if {"ap" ni $order || "an" ni $order} {
        return {}
    }
    set rest [lsearch -all -inline -not -regexp $order {^a[pn]$}]
    set candidates {}
    for {set i 0} {$i + 1 < [llength $rest]} {incr i} {
        if {[complement [lindex $rest $i]] eq [lindex $rest [expr {$i + 1}]]} {
            lappend candidates [linsert $rest [expr {$i + 1}] ap an] [linsert $rest [expr {$i + 1}] an ap]
        }
    }
    foreach net $rest {
        if {[complement $net] ni $rest} {
            set i [lsearch $rest $net]
            set left [lindex $rest [expr {$i - 1}]]
            set right [lindex $rest [expr {$i + 1}]]
            if {$i == 0 || $i == [llength $rest] - 1 || [complement $left] eq $right} {
                lappend candidates [lreplace $rest $i $i ap $net an] [lreplace $rest $i $i an $net ap]
            }
        }
    }
    return $candidates
}

# bus order of a channel: where a stub from below meets one of another net from above,
# the lower stub's bus goes first, so that the two never overlap
proc bus_order {channel stubs clear} {
    set mine [lsearch -all -inline -index 0 $stubs $channel]
    set nets [lsort -unique [lmap stub $mine {lindex $stub 3}]]
    set before [dict create]
    foreach net $nets {
        dict set before $net {}
    }
    foreach lower [lsearch -all -inline -index 1 $mine below] {
        foreach upper [lsearch -all -inline -index 1 $mine above] {
            set net [lindex $lower 3]
            set other [lindex $upper 3]
            if {$net ne $other && abs([lindex $lower 2] - [lindex $upper 2]) < $clear} {
                dict lappend before $other $net
            }
        }
    }
    set order {}
    while {[llength $order] < [llength $nets]} {
        set next ""
        foreach net $nets {
            if {$net in $order} {
                continue
            }
            set ready 1
            foreach earlier [dict get $before $net] {
                if {$earlier ni $order} {
                    set ready 0
                    break
                }
            }
            if {$ready} {
                set next $net
                break
            }
        }
        if {$next eq ""} {
            error "channel $channel: stubs of [join $nets {, }] cross whatever the bus order"
        }
        lappend order $next
    }

    foreach balanced [balance $order] {
        set valid 1
        foreach net $balanced {
            foreach earlier [dict get $before $net] {
                if {[lsearch $balanced $earlier] > [lsearch $balanced $net]} {
                    set valid 0
                }
            }
        }
        if {$valid} {
            return $balanced
        }
    }
    return $order
}

set row_count [llength $rows]
set channel_nets [dict create]
for {set k 0} {$k <= $row_count} {incr k} {
    dict set channel_nets $k [bus_order $k $stubs 0.6]
}

# vertical floorplan: channel, row, channel and so on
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
        set name [lindex $rows $k 0]
        set bbox [dict get $cells $name bbox]
        set center [snap [expr {$y - [lindex $bbox 1]}]]
        dict set row_y $name $center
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

# devices and taps
foreach row $rows {
    lassign $row name device size gate_side rail
    set info [dict get $cells $name]
    set bbox [dict get $info bbox]
    set yc [dict get $row_y $name]
    set column_index 0
    foreach column $columns {
        set xc [snap [expr {($column_index + 0.5) * $pitch}]]
        incr column_index
        if {$column ne "tap"} {
            if {[finger_nets $name $rail $column] eq ""} {
                continue
            }
            box position $xc $yc
            getcell [dict get $info name] child 0 0
            continue
        }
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
    }
}

# stubs
foreach stub $stubs {
    lassign $stub channel side x net name y
    stub $x [expr {[dict get $row_y $name] + $y}] [dict get $bus_y $channel $net]
}

# one well over all pmos rows
set pmos_bottom [expr {[dict get $row_y pcas] + [lindex [dict get $cells pcas bbox] 1] - 0.4}]
set pmos_top [expr {[dict get $row_y switch] + [lindex [dict get $cells switch bbox] 3] + 0.4}]
rect nwell 0 $pmos_bottom $width $pmos_top

# series resistor above the rows, at the an riser
set res_y [snap [expr {$top_y + 1.0 - [lindex $res_bbox 1]}]]

# capacitor: four quarters in a row, top plates on ap, lead, lead, ap
set line_ap [snap [expr {$res_y + [lindex $res_bbox 3] + 1.5}]]
set line_lead [snap [expr {$line_ap + 1.0}]]
set pad_y [snap [expr {$line_lead + 1.5}]]
set cap_y [snap [expr {$pad_y + 2.0 + $plate_edge + $unit / 2.0}]]
set cap_pitch [expr {$unit + 2 * $plate_edge + $cap_gap}]
set cap_x0 [expr {($width - 4 * $cap_pitch + $cap_gap) / 2.0 + $plate_edge + $unit / 2.0}]
set line_left [expr {min(0, $cap_x0 - $unit / 2.0 - $plate_edge)}]
set line_right [expr {max($width, $cap_x0 + 3 * $cap_pitch + $unit / 2.0 + $plate_edge)}]
foreach net {ap lead} {
    set yl [set line_$net]
    rect metal4 $line_left [expr {$yl - 0.25}] $line_right [expr {$yl + 0.25}]
}
foreach top {ap lead lead ap} position {0 1 2 3} {
    set bottom [expr {$top eq "ap" ? "lead" : "ap"}]
    set xc [snap [expr {$cap_x0 + $position * $cap_pitch}]]
    box position $xc $cap_y
    getcell $cap_cell child 0 0

    # bottom plate tab
    set xb [expr {$xc - $unit / 4.0}]
    set yb [set line_$bottom]
    rect metal5 [expr {$xb - 1.0}] [expr {$yb - 0.3}] [expr {$xb + 1.0}] [expr {$cap_y - $unit / 2.0}]
    square via4 $xb $yb $via

    # top plate tab, down through a pad clear of the bottom plate
    set xt [expr {$xc + $unit / 4.0}]
    set yt [set line_$top]
    rect metal6 [expr {$xt - 1.0}] [expr {$pad_y - 1.0}] [expr {$xt + 1.0}] [expr {$cap_y - $unit / 2.0 + 1.0}]
    square via5 $xt $pad_y 0.62
    rect metal5 [expr {$xt - 0.5}] [expr {$yt - 0.3}] [expr {$xt + 0.5}] [expr {$pad_y + 0.31}]
    square via4 $xt $yt $via
}

# risers for nets on more than one channel, and for the capacitor nodes
set count [dict create]
dict for {k nets} $channel_nets {
    foreach net $nets {
        dict incr count $net
    }
}
set riser_nets {ap an}
dict for {net n} $count {
    if {$n > 1 && $net ni $riser_nets} {
        lappend riser_nets $net
    }
}
if {[llength $riser_nets] > [llength $columns]} {
    error "more risers than columns"
}
set step [expr {2 * [llength $riser_nets] > [llength $columns] ? 1 : 2}]
set slot 1
foreach net $riser_nets {
    set x [snap [expr {($slot + 0.5) * $pitch}]]
    incr slot $step
    set ys {}
    dict for {k nets} $bus_y {
        if {[dict exists $nets $net]} {
            lappend ys [dict get $nets $net]
            square via2 $x [dict get $nets $net] $via
        }
    }
    if {$net eq "ap"} {
        lappend ys $line_ap
        square via3 $x $line_ap $via
    }
    if {$net eq "an"} {
        set res_x $x
        lappend ys [expr {$res_y + $res_R2}]
        square via2 $x [expr {$res_y + $res_R2}] $via
    }
    set ys [lsort -real $ys]
    rect metal3 [expr {$x - $riser_w / 2.0}] [expr {[lindex $ys 0] - 0.15}] \
        [expr {$x + $riser_w / 2.0}] [expr {[lindex $ys end] + 0.15}]
}
box position $res_x $res_y
getcell $res_cell child 0 0
set y0 [expr {$res_y + $res_R1}]
square via2 $res_x $y0 $via
square via3 $res_x $line_lead $via
rect metal3 [expr {$res_x - $riser_w / 2.0}] [expr {$y0 - 0.15}] \
    [expr {$res_x + $riser_w / 2.0}] [expr {$line_lead + 0.15}]

# ports, in the schematic's order, at the left end of their lowest bus
set ports {vdd vss ap an o1p o1n o2p o2n vbp vbpc vcas vbb vcas_n vbp_n}
set number 1
foreach port $ports {
    set yb ""
    for {set k 0} {$k <= $row_count} {incr k} {
        if {[dict exists $bus_y $k $port]} {
            set yb [dict get $bus_y $k $port]
            break
        }
    }
    if {$yb eq ""} {
        error "port $port has no bus"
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
