set gds build/layout/aurvo_ring.gds
set load_pieces 9
set track_pitch 0.75
set margin 1.5
set cell_gap 3.0
set short_gate 0.5

# rows: centre devices, then pairs from the centre outwards (outp side left)
set delay_nmos {xmn_enb xmn_keep* xmn_sw xmn_bleed}
set delay_nmos_pairs {{xmn_inn xmn_inp} {xmn_ep xmn_en} {xmn_preset xmn_balance} {xc_p xc_n} {xr_lp xr_ln}}
set delay_pmos {xmp_enb xmp_offset}
set delay_pmos_pairs {{xmp_ep xmp_en} {xmp_sp xmp_sn} {xmp_dp xmp_dn} {xmp_lp xmp_ln}}

# replica rows, left to right, the half cell in the order of a cell's left half
set replica_nmos {xr_l xmn_ep xmn_in xmn_sw xmn_bleed xmn_keep* xmn_tail xmn_plus xmn_minus xmn_ref xr_sw* xmn_turn xmn_sink xmn_pd_inv xc_vc}
set replica_pmos {xmp_l xmp_d xmp_s xmp_ep xmp_offset xmp_up xmp_down xmp_source xmp_turn xmp_pd_inv xmp_pd_vc}

# channel slots, nmos side from the bottom, then pmos side. The ring nets sit
# next to their rows with two free slots between them, because their wiring
# capacitance sets the ring frequency. en and en_b run away from vc, because
# 14 fF between en and vc kicked vc by 28 mV at enable.
set slots {
    n {vssa 0 outp 2 outn 5 inp 8 inn 11 wrap_p 14 wrap_n 17 vbn 19 tail 20 common 21 en 22 en_b 23 vdda 24 vc 25}
    p {vc 26 gate_p 27 gate_n 28 vbp 29 tail 30 outp 32 outn 35 en 36 en_b 37 vdda 38}
}
set replica_slots {
    n {vssa 0 low 2 up 5 down 8 turn 11 vref 14 amp_common 17 vbn 19 tail_r 20 common 21 pd 22 pd_b 23 vdda 24 vc 25}
    p {vc 26 turn 27 down 28 vbp 29 up 30 gate 31 low 32 tail_r 34 pd 35 pd_b 36 vdda 38}
}
proc track_y {slot} { expr {0.8 + $::track_pitch * $slot} }
set ntap_y [expr {[track_y 38] + 1.0}]

proc read_netlist {path} {
    set devices [dict create]
    set file [open $path]
    foreach line [split [read $file] \n] {
        set line [string trim [regsub {;.*} $line ""]]
        if {$line eq "" || [string index $line 0] in {* . +}} continue
        set plain {}
        set params [dict create]
        foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} { dict set params $key $value } else { lappend plain $word }
        }
        dict set devices [lindex $line 0] [list [lrange $plain 0 end-1] [lindex $plain end] $params]
    }
    close $file
    return $devices
}

# a device of the schematic left out of the rows stops the build
proc check_placed {netlist patterns} {
    set placed [concat {*}[lmap pattern $patterns { dict keys $netlist $pattern }]]
    dict for {name device} $netlist {
        if {[string match sky130_fd_pr__* [lindex $device 1]] && $name ni $placed} { error "$name is not placed" }
    }
}

# rows keep only the devices that the schematic holds
proc present {netlist patterns} {
    lmap pattern $patterns { expr {[dict keys $netlist [lindex $pattern 0]] eq "" ? [continue] : $pattern} }
}

# drawing helpers, on the 5 nm grid
proc grid {value} { format %.3f [expr {round($value / 0.005) * 0.005}] }
proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}
proc pad {layer x y width height} {
    set x [grid $x]
    set y [grid $y]
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}
proc via1 {x y} {
    pad metal1 $x $y 0.26 0.32
    pad via1 $x $y 0.26 0.26
    pad metal2 $x $y 0.26 0.32
}
proc via2 {x y} {
    pad metal2 $x $y 0.28 0.37
    pad via2 $x $y 0.28 0.28
    pad metal3 $x $y 0.4 0.4
}
proc via3 {x y} {
    pad metal3 $x $y 0.4 0.4
    pad via3 $x $y 0.32 0.32
    pad metal4 $x $y 0.34 0.5
}
proc tap {kind x1 x2 y} {
    set y1 [expr {$y - 0.17}]
    set y2 [expr {$y + 0.17}]
    foreach layer [list ${kind}subdiff locali metal1] { rect $layer $x1 $y1 $x2 $y2 }
    foreach layer [list ${kind}subdiffcont viali] { rect $layer [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}] }
}
proc label_port {name layer x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
    port make
}

# generated devices and their contacts, read back from the saved cell in um
proc generate {name model params} {
    if {![file exists $name.mag]} {
        load $name -silent
        sky130::${model}_draw [dict merge [sky130::${model}_defaults] $params]
        save $name
    }
    return $name
}
proc rects {cell layer} {
    set file [open $cell.mag]
    set found {}
    set current ""
    set scale 0.01
    foreach line [split [read $file] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> up down]} { set scale [expr {0.01 * $up / $down}] }
        if {[regexp {^<< (\S+) >>} $line -> current]} continue
        if {$current eq $layer && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend found [lmap value [list $x1 $y1 $x2 $y2] { expr {$value * $scale} }]
        }
    }
    close $file
    return $found
}
proc bounds {cell} {
    set box {1e9 1e9 -1e9 -1e9}
    foreach layer {nwell ndiff pdiff poly locali metal1 metal3 metal4 xpolycontact ppolyres mimcap} {
        foreach r [rects $cell $layer] {
            lassign $box x1 y1 x2 y2
            set box [list [expr {min($x1, [lindex $r 0])}] [expr {min($y1, [lindex $r 1])}] [expr {max($x2, [lindex $r 2])}] [expr {max($y2, [lindex $r 3])}]]
        }
    }
    return $box
}
proc centre {r} { list [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}] }
proc size_name {value} { string map {. p} [expr {$value + 0}] }

# element: generated cells {cell u orientation}, its extent, terminals
# {net u v kind} and extra shapes {layer u1 v1 u2 v2}, in the cell's own um
proc mos_cell {model params row} {
    set w [dict get $params w]
    set l [dict get $params l]
    generate "aurvo_ring_[string range $model 14 end]_w[size_name $w]_l[size_name $l]" $model \
        [list w $w l $l nf 1 m 1 guard 0 topc [expr {$row eq "n"}] botc [expr {$row eq "p"}]]
}
proc contacts {cell} { lsort -real -index 0 [lmap r [rects $cell viali] { concat [centre $r] $r }] }
proc turn {r} { list [lindex $r 1] [expr {-[lindex $r 0]}] [lindex $r 3] [expr {-[lindex $r 4]}] [lindex $r 5] [expr {-[lindex $r 2]}] }

proc element {netlist pattern row} {
    set names [lsort -dictionary [dict keys $netlist $pattern]]
    lassign [dict get $netlist [lindex $names 0]] nodes model params
    set shapes {}
    set spacing 0.6
    set instances {}
    if {[string match *fet* $model] && [llength $names] > 1} {
        # series stack, turned upright side by side: the shared nets are
        # joined below or above by metal1, the ends and gates get stubs
        set cell [mos_cell $model $params $row]
        lassign [contacts $cell] left middle right
        set pitch 1.5
        set terms {}
        set count [llength $names]
        for {set k 0} {$k < $count} {incr k} {
            set u [expr {($k - ($count - 1) / 2.0) * $pitch}]
            lappend instances [list $cell $u 90]
            lassign [lindex [dict get $netlist [lindex $names $k]] 0] drain gate source
            set ends [expr {$k % 2 ? [list [turn $left] $source [turn $right] $drain] : [list [turn $left] $drain [turn $right] $source]}]
            set gate_contact [turn $middle]
            lappend terms [list $gate [expr {$u + [lindex $gate_contact 0]}] [expr {[lindex $gate_contact 5] - 0.2}] contact]
            foreach {contact net} $ends side {top bottom} {
                set previous [expr {$k > 0 && $net eq [lindex [dict get $netlist [lindex $names $k-1]] 0 2]}]
                set next [expr {$k < $count - 1 && $net eq [lindex [dict get $netlist [lindex $names $k+1]] 0 0]}]
                if {!$previous && !$next} {
                    lappend terms [list $net [expr {$u + [lindex $contact 0]}] [lindex $contact 1] contact]
                    continue
                }
                lassign $contact - - x1 y1 x2 y2
                set reach [expr {$side eq "top" ? $y2 + 0.55 : $y1 - 0.55}]
                lappend shapes [list metal1 [expr {$u + $x1 - 0.03}] [expr {$side eq "top" ? $y1 - 0.06 : $y2 + 0.06}] [expr {$u + $x2 + 0.03}] $reach]
                if {$next} {
                    set inner [expr {$side eq "top" ? $reach - 0.23 : $reach + 0.23}]
                    lappend shapes [list metal1 [expr {$u + $x1 - 0.03}] $inner [expr {$u + $pitch + $x2 + 0.03}] $reach]
                }
            }
        }
        set box [bounds $cell]
        set half [expr {($count - 1) * $pitch / 2.0 + max([lindex $box 3], -[lindex $box 1])}]
        set reach [expr {max([lindex $box 2], -[lindex $box 0]) + 0.6}]
        set box [list -$half -$reach $half $reach]
    } elseif {[string match *fet* $model]} {
        lassign $nodes drain gate source
        set cell [mos_cell $model $params $row]
        lassign [contacts $cell] left middle right
        set end [expr {$row eq "n" ? 5 : 3}]
        set step [expr {$row eq "n" ? -0.15 : 0.15}]
        set terms [list [list $drain [lindex $left 0] [expr {[lindex $left $end] + $step}] contact] \
                        [list $source [lindex $right 0] [expr {[lindex $right $end] + $step}] contact]]
        if {[dict get $params l] >= $::short_gate} {
            lappend terms [list $gate 0 [lindex $middle 1] contact]
        } else {
            # short gates leave no room for a stub between the contacts, so the
            # gate is brought out past the drain
            set u [expr {[lindex $left 0] - 0.45}]
            lappend shapes [list metal1 [expr {$u - 0.13}] [expr {[lindex $middle 3] - 0.03}] 0 [expr {[lindex $middle 5] + 0.03}]]
            lappend terms [list $gate $u [lindex $middle 1] contact]
        }
        lappend instances [list $cell 0 ""]
        set box [bounds $cell]
    } elseif {[string match *res* $model]} {
        set count [llength $names]
        set length [dict get $params l]
        if {$count == 1} {
            set count $::load_pieces
            set length [expr {double($length) / $count}]
        }
        set cell [generate "aurvo_ring_res_l[size_name [format %.3f $length]]_x$count" $model \
            [list w 0.35 l [format %.3f $length] nx $count guard 0]]
        set heads [lsort -real -index 0 [lsort -real -index 1 [lmap r [rects $cell viali] { concat [centre $r] $r }]]]
        for {set k 0} {$k < $count - 1} {incr k} {
            set end [expr {$k % 2}]
            set this [lindex $heads [expr {2 * $k + 1 - $end}]]
            set next [lindex $heads [expr {2 * $k + 3 - $end}]]
            lappend shapes [list metal1 [expr {[lindex $this 2] - 0.03}] [expr {[lindex $this 3] - 0.06}] [expr {[lindex $next 4] + 0.03}] [expr {[lindex $next 5] + 0.06}]]
        }

        # an odd count of pieces: the supply end at the bottom of the outer
        # piece, the signal end at the top of the inner one, next to the channel
        set ends [list [lindex $nodes 0] [lindex [dict get $netlist [lindex $names end]] 0 1]]
        set signal [lindex [lsearch -inline -all -not $ends vdda] 0]
        set terms [list [list vdda {*}[lrange [lindex $heads 0] 0 1] contact] \
                        [list $signal {*}[lrange [lindex $heads end] 0 1] contact]]
        lappend instances [list $cell 0 ""]
        set box [bounds $cell]
        set spacing 1.0
    } else {
        set w [dict get $params w]
        set l [dict get $params l]
        set cell [generate "aurvo_ring_mim_w[size_name $w]_l[size_name $l]" $model [list w $w l $l]]
        set terms [list [list [lindex $nodes 0] {*}[centre [lindex [rects $cell mimcapcontact] 0]] plate] \
                        [list [lindex $nodes 1] {*}[centre [lindex [rects $cell via3] 0]] strip]]
        lappend instances [list $cell 0 h]
        set box [bounds $cell]
        set spacing 1.0
    }
    set half [expr {max(-[lindex $box 0], [lindex $box 2])}]
    foreach term $terms { set half [expr {max($half, abs([lindex $term 1]) + 0.25)}] }
    return [dict create instances $instances box $box half $half terms $terms shapes $shapes spacing $spacing \
        clearance [expr {$spacing > 0.6 ? 1.0 : 0.55}]]
}

# place an element centred at x, its near edge at the tap; orient -1 mirrors
proc place {element x row orient} {
    lassign [dict get $element box] - y1 - y2
    set clearance [dict get $element clearance]
    set y [grid [expr {$row eq "n" ? -0.17 - $clearance - $y2 : $::ntap_y + 0.17 + $clearance - $y1}]]
    foreach instance [dict get $element instances] {
        lassign $instance cell u orientation
        set at [grid [expr {$x + $orient * $u}]]
        box values $at $y $at $y
        if {$orientation eq "90" || ($orientation eq "h" && $orient < 0)} {
            getcell $cell $orientation child 0 0
        } else {
            getcell $cell child 0 0
        }
    }
    foreach shape [dict get $element shapes] {
        lassign $shape layer u1 v1 u2 v2
        rect $layer [expr {$x + $orient * $u1}] [expr {$y + $v1}] [expr {$x + $orient * $u2}] [expr {$y + $v2}]
    }
    set top [expr {$y + $y2}]
    if {$top > $::pmos_top} { set ::pmos_top $top }
    foreach term [dict get $element terms] {
        lassign $term net u v kind
        stub $net [expr {$x + $orient * $u}] [expr {$y + $v}] $row $kind
    }
}

# vertical stub from a terminal to its track in the channel
proc stub {net x y row kind} {
    set ty [track_y [dict get $::cell_slots $row $net]]
    if {$kind eq "contact"} {
        via1 $x $y
        rect metal2 [expr {$x - 0.08}] $y [expr {$x + 0.08}] $ty
        via2 $x $ty
    } else {
        set width [expr {$kind eq "plate" ? 0.5 : 0.34}]
        rect metal4 [expr {$x - $width / 2}] $y [expr {$x + $width / 2}] $ty
        via3 $x $ty
    }
    dict lappend ::spans $row,$net $x
}

# net to net between the two halves of the channel, on metal4
proc connector {net x} {
    via3 $x [track_y [dict get $::cell_slots n $net]]
    via3 $x [track_y [dict get $::cell_slots p $net]]
    rect metal4 [expr {$x - 0.17}] [track_y [dict get $::cell_slots n $net]] [expr {$x + 0.17}] [track_y [dict get $::cell_slots p $net]]
    dict lappend ::spans n,$net $x
    dict lappend ::spans p,$net $x
}

# tracks, taps and well of a cell; edges lists the nets that run to a cell edge
proc finish {name width edges ports} {
    tap p 0.3 [expr {$width - 0.3}] 0
    tap n 0.3 [expr {$width - 0.3}] $::ntap_y
    rect nwell 0.1 [expr {$::ntap_y - 0.6}] [expr {$width - 0.1}] [expr {$::pmos_top + 0.3}]
    foreach x [list 0.6 [expr {$width - 0.6}]] {
        via1 $x 0
        rect metal2 [expr {$x - 0.08}] 0 [expr {$x + 0.08}] [track_y [dict get $::cell_slots n vssa]]
        via2 $x [track_y [dict get $::cell_slots n vssa]]
        dict lappend ::spans n,vssa $x
        via1 $x $::ntap_y
        rect metal2 [expr {$x - 0.08}] [track_y [dict get $::cell_slots p vdda]] [expr {$x + 0.08}] $::ntap_y
        via2 $x [track_y [dict get $::cell_slots p vdda]]
        dict lappend ::spans p,vdda $x
    }
    dict for {key xs} $::spans {
        lassign [split $key ,] row net
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        set edge [expr {[dict exists $edges $row,$net] ? [dict get $edges $row,$net] : ""}]
        if {$edge in {left both}} { set x1 0 }
        if {$edge in {right both}} { set x2 $width }
        set y [track_y [dict get $::cell_slots $row $net]]
        rect metal3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
        dict set ::tracks $name $row,$net [list $x1 $x2 $y]
    }
    foreach port $ports {
        set key [expr {[dict exists $::tracks $name n,$port] ? "n,$port" : "p,$port"}]
        lassign [dict get $::tracks $name $key] x1 x2 y
        label_port $port metal3 [expr {$x1 + 0.08}] $y
    }
}

proc begin {name slots} {
    load $name -silent
    snap internal
    units microns
    set ::cell_slots $slots
    set ::spans [dict create]
    set ::pmos_top $::ntap_y
}

file mkdir [file dirname $gds]
set delay [read_netlist spice/aurvo_delay_cell.spice]
set replica [read_netlist spice/aurvo_replica.spice]
set ring [read_netlist spice/aurvo_ring.spice]
lassign [dict get $ring xmp_offset_a] nodes model params
dict set delay xmp_offset [list [lreplace $nodes 0 0 tail] $model $params]
check_placed $delay [concat $delay_nmos {*}$delay_nmos_pairs $delay_pmos {*}$delay_pmos_pairs]
check_placed $replica [concat $replica_nmos $replica_pmos]
foreach row {nmos pmos} {
    set delay_$row [present $delay [set delay_$row]]
    set delay_${row}_pairs [present $delay [set delay_${row}_pairs]]
    set replica_$row [present $replica [set replica_$row]]
}
cd [file dirname $gds]
file delete {*}[glob -nocomplain aurvo_ring*.mag aurvo_delay_cell.mag aurvo_replica.mag]

# every device is generated before the first cell is drawn
foreach row {n p} {
    set replica_items($row) [lmap name [set replica_${row}mos] { element $replica $name $row }]
}

proc gap {first second} { expr {max([dict get $first spacing], [dict get $second spacing])} }

# devices side by side from x, each at its own spacing; returns the right end
proc place_row {items x row} {
    set previous ""
    foreach item $items {
        if {$previous ne ""} { set x [expr {$x + [gap $previous $item]}] }
        place $item [expr {$x + [dict get $item half]}] $row 1
        set x [expr {$x + 2 * [dict get $item half]}]
        set previous $item
    }
    return $x
}

# delay cell, the two sides mirrored about the centre
foreach row {n p} {
    set centre_devices($row) [lmap name [set delay_${row}mos] { element $delay $name $row }]
    set width($row) 0
    set previous ""
    foreach item $centre_devices($row) {
        if {$previous ne ""} { set width($row) [expr {$width($row) + [gap $previous $item]}] }
        set width($row) [expr {$width($row) + 2 * [dict get $item half]}]
        set previous $item
    }
    set half($row) [expr {$width($row) / 2}]
    set pairs($row) {}
    foreach pair [set delay_${row}mos_pairs] {
        set items [lmap name $pair { element $delay $name $row }]
        set size [tcl::mathfunc::max {*}[lmap item $items { dict get $item half }]]
        set space [tcl::mathfunc::max {*}[lmap item $items { gap $previous $item }]]
        lappend pairs($row) [list $items [expr {$half($row) + $space + $size}]]
        set half($row) [expr {$half($row) + $space + 2 * $size}]
        set previous [lindex $items 0]
    }
}
set delay_width [grid [expr {2 * (max($half(n), $half(p)) + $margin)}]]
set middle [expr {$delay_width / 2}]
begin aurvo_delay_cell $slots
foreach row {n p} {
    place_row $centre_devices($row) [expr {$middle - $width($row) / 2}] $row
    foreach pair $pairs($row) {
        lassign $pair items offset
        place [lindex $items 0] [expr {$middle - $offset}] $row 1
        place [lindex $items 1] [expr {$middle + $offset}] $row -1
    }
}
foreach {net offset} {vdda -3 outp -2 en -1 tail 0 en_b 1 outn 2 vdda 3} { connector $net [expr {$middle + $offset}] }
set edges {p,vbp both n,vssa both n,vbn both n,en both p,en both n,vdda both p,vdda both p,vc both n,inp left n,inn left n,outp right n,outn right}
finish aurvo_delay_cell $delay_width $edges {vdda vssa en vbn vc inp inn outp outn tail}
save aurvo_delay_cell

# replica, with room on the left for the connectors
set connectors {vdda vc low up down turn tail_r pd pd_b}
set x0 [expr {$margin + [llength $connectors] + 0.5}]
begin aurvo_replica $replica_slots
set replica_width 0
foreach row {n p} {
    set x [place_row $replica_items($row) $x0 $row]
    set replica_width [expr {max($replica_width, $x + $margin)}]
}
set replica_width [grid $replica_width]
foreach net $connectors x [lmap k [lrange {0 1 2 3 4 5 6 7 8 9} 0 [llength $connectors]-1] { expr {$margin + 0.5 + $k}}] { connector $net $x }
finish aurvo_replica $replica_width {p,vbp left n,vssa left n,vbn left n,vdda left p,vdda left p,vc left} {vdda vssa pd vbp vbn tail_r vc}
save aurvo_replica

# ring: stages in a row, the replica at the end, gaps for the crossings
begin aurvo_ring $slots
set pitch [expr {$delay_width + $cell_gap}]
for {set stage 0} {$stage < 3} {incr stage} {
    box values [grid [expr {$stage * $pitch}]] 0 [grid [expr {$stage * $pitch}]] 0
    getcell aurvo_delay_cell child 0 0
}
set replica_x [expr {3 * $pitch}]
box values [grid $replica_x] 0 [grid $replica_x] 0
getcell aurvo_replica child 0 0

proc bridge {slot x1 x2} {
    set y [track_y $slot]
    rect metal3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}
proc jog {x from to} {
    via2 $x [track_y $from]
    via2 $x [track_y $to]
    rect metal2 [expr {$x - 0.08}] [track_y $from] [expr {$x + 0.08}] [track_y $to]
}
set n [dict get $slots n]
set p [dict get $slots p]
for {set stage 0} {$stage < 3} {incr stage} {
    set x1 [expr {$stage * $pitch + $delay_width}]
    set x2 [expr {$x1 + $cell_gap}]
    foreach slot [list [dict get $n vssa] [dict get $n vbn] [dict get $n vdda] [dict get $p vdda] [dict get $p vc] [dict get $p vbp]] { bridge $slot $x1 $x2 }
    if {$stage < 2} {
        foreach slot [list [dict get $n en] [dict get $p en]] { bridge $slot $x1 $x2 }
        set targets {inp inn}
    } else {
        set targets {wrap_p wrap_n}
    }
    foreach source {outp outn} target $targets offset {1.0 2.0} {
        bridge [dict get $n $source] $x1 [expr {$x1 + $offset + 0.2}]
        bridge [dict get $n $target] [expr {$x1 + $offset - 0.2}] [expr {$stage < 2 ? $x2 : $x1 + $offset + 0.2}]
        jog [expr {$x1 + $offset}] [dict get $n $source] [dict get $n $target]
    }
}

# stage 3 back to stage 1, crossed
foreach wrap {wrap_p wrap_n} target {inn inp} offset {1.0 2.0} {
    set x [expr {-$cell_gap + $offset}]
    bridge [dict get $n $wrap] [expr {$x - 0.2}] [expr {2 * $pitch + $delay_width + $offset + 0.2}]
    bridge [dict get $n $target] [expr {$x - 0.2}] 0
    jog $x [dict get $n $wrap] [dict get $n $target]
}

# ports
set x [expr {$delay_width + $cell_gap / 2}]
foreach net {vssa vbn en vdda} { label_port $net metal3 $x [track_y [dict get $n $net]] }
label_port vbp metal3 $x [track_y [dict get $p vbp]]
label_port outp metal3 [expr {$delay_width + 0.5}] [track_y [dict get $n outn]]
label_port outn metal3 [expr {$delay_width + 0.5}] [track_y [dict get $n outp]]
foreach stage {0 1 2} port {tail_a tail_b tail_c} {
    lassign [dict get $tracks aurvo_delay_cell n,tail] x1 x2 y
    set x [expr {$stage * $pitch + $x1}]
    rect metal3 $x [expr {$y - 0.2}] [expr {$x + 0.6}] [expr {$y + 0.2}]
    label_port $port metal3 [expr {$x + 0.3}] $y
}
lassign [dict get $tracks aurvo_replica n,tail_r] x1 x2 y
rect metal3 [expr {$replica_x + $x1}] [expr {$y - 0.2}] [expr {$replica_x + $x1 + 0.6}] [expr {$y + 0.2}]
label_port tail_r metal3 [expr {$replica_x + $x1 + 0.3}] $y
lassign [dict get $tracks aurvo_replica n,pd] x1 x2 y
rect metal3 [expr {$replica_x + $x1}] [expr {$y - 0.2}] [expr {$replica_x + $x1 + 0.6}] [expr {$y + 0.2}]
label_port pd metal3 [expr {$replica_x + $x1 + 0.3}] $y

save aurvo_ring
gds write [file tail $gds]
quit -noprompt
