set netlist spice/aurvo_dac.spice
set gds build/layout/aurvo_dac.gds
set unit_w 0.42
set unit_l 4
set switch_w 1
set switch_l 0.5
set rows 12

# legs and switches of the schematic
set counts [dict create]
set switches {}
set file [open $netlist]
foreach line [split [read $file] \n] {
    if {![regexp {^xmn_\S+ (\S+) (\S+) (\S+) vssa } $line -> drain gate source]} continue
    if {$gate eq "ictl"} {
        dict incr counts $drain
    } elseif {[string match trim* $gate]} {
        lappend switches [list $drain $gate $source]
    }
}
close $file
set nets [dict keys $counts]
set total [tcl::mathop::+ {*}[dict values $counts]]
set columns [expr {($total + $rows - 1) / $rows}]
set half [expr {$rows / 2}]

# grid, in um from the centre of the first unit
set pitch_y 1.8
set track_pitch 0.42
set pitch_x [expr {$track_pitch * $rows + 0.6}]
proc track {row} { expr {-1.70 + $::track_pitch * $row} }
proc mirror {row column} { list [expr {$::rows - 1 - $row}] [expr {$::columns - 1 - $column}] }

# common centroid: each pair of a net takes a cell and its mirror through the
# centre of the array
set tokens {}
set singles {}
dict for {net count} $counts {
    set pairs [expr {$count / 2}]
    for {set i 0} {$i < $pairs} {incr i} {
        lappend tokens [list [expr {($i + 0.5) / $pairs}] $net $net]
    }
    if {$count % 2} { lappend singles $net }
}
set tokens [lsort -real -index 0 $tokens]
set odd {}
foreach {first second} $singles { lappend odd [list 0 $first $second] }
set spares [expr {($rows * $columns - $total - [llength $singles] % 2) / 2}]

# odd legs pair up with each other in the cells nearest the centre, where
# their offset costs least, and spare cells go to row ends as more dummies
set free {}
set grid [dict create]
for {set row 0} {$row < $half} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        dict set grid $row,$column ""
        dict set grid [join [mirror $row $column] ,] ""
        if {$column == $columns - 1 && $row < $spares} continue
        set dy [expr {($row - ($rows - 1) / 2.0) * $pitch_y}]
        set dx [expr {($column - ($columns - 1) / 2.0) * $pitch_x}]
        lappend free [list [expr {hypot($dx, $dy)}] $row $column]
    }
}
set free [lsort -real -index 0 $free]
set central [lrange $free 0 [llength $odd]-1]

# the rest column by column, so that each net spreads along the long side
set rest [lsort -integer -index 2 [lsort -integer -index 1 [lrange $free [llength $odd] end]]]
foreach slot [concat $central $rest] token [concat $odd $tokens] {
    lassign $slot - row column
    dict set grid $row,$column [lindex $token 1]
    dict set grid [join [mirror $row $column] ,] [lindex $token 2]
}

# drawing helpers
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}
proc pad {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}
proc place {cell x y} {
    box values [format %.3f $x] [format %.3f $y] [format %.3f $x] [format %.3f $y]
    getcell $cell child 0 0
}
proc device {cell width length} {
    load $cell -silent
    sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
        [list w $width l $length nf 1 m 1 guard 0 topc 1 botc 0]]
    save $cell
}
proc tap {x1 y1 x2 y2} {
    foreach layer {psubdiff locali metal1} { rect $layer $x1 $y1 $x2 $y2 }
    if {$x2 - $x1 > $y2 - $y1} {
        set x1 [expr {$x1 + 0.12}]; set x2 [expr {$x2 - 0.12}]
        set y1 [expr {($y1 + $y2) / 2 - 0.085}]; set y2 [expr {$y1 + 0.17}]
    } else {
        set y1 [expr {$y1 + 0.12}]; set y2 [expr {$y2 - 0.12}]
        set x1 [expr {($x1 + $x2) / 2 - 0.085}]; set x2 [expr {$x1 + 0.17}]
    }
    foreach layer {psubdiffcont viali} { rect $layer $x1 $y1 $x2 $y2 }
}
proc stack {x y top} {
    pad metal1 $x $y 0.32 0.32
    pad via1 $x $y 0.26 0.26
    pad metal2 $x $y 0.28 0.37
    if {$top < 3} return
    pad via2 $x $y 0.28 0.28
    pad metal3 $x $y 0.5 0.5
    if {$top < 4} return
    pad via3 $x $y 0.32 0.32
    pad metal4 $x $y 0.34 0.5
}

file mkdir [file dirname $gds]
cd [file dirname $gds]
file delete {*}[glob -nocomplain aurvo_dac*.mag]
device aurvo_dac_unit $unit_w $unit_l
device aurvo_dac_switch $switch_w $switch_l
load aurvo_dac -silent
snap internal
units microns

# outline
set bus_pitch 0.75
set bus_top [expr {-$rows * $pitch_y - 2.3}]
set switch_y [expr {$bus_top - ([llength $nets] - 1) * $bus_pitch - 1.7}]
set ictl_x [expr {-$pitch_x - 3.2}]
set left [expr {$ictl_x - 1.0}]
set right [expr {$columns * $pitch_x + 3.3}]
set top [expr {$pitch_y + 1.5}]
set bottom [expr {$switch_y - 3.4}]
proc bus_y {net} { expr {$::bus_top - 0.2 - [lsearch $::nets $net] * $::bus_pitch} }

# rows, with a dummy row above and below
set tracks {}
for {set row -1} {$row <= $rows} {incr row} {
    set y [expr {-$row * $pitch_y}]

    # the rail is a substrate tap too, because Magic wants every leg within
    # 15 um of one (LU.2) and the bus field keeps the ring further away
    tap $left [expr {$y - 1.12}] $right [expr {$y - 0.86}]
    set used {}
    for {set column 0} {$column < $columns} {incr column} {
        if {[dict exists $grid $row,$column] && [dict get $grid $row,$column] ne ""} { lappend used $column }
    }
    for {set column -1} {$column <= $columns} {incr column} {
        set x [expr {$column * $pitch_x}]
        set net [expr {$column in $used ? [dict get $grid $row,$column] : ""}]
        if {$net eq "" && $used ne "" && $column > [lindex $used 0] && $column < [lindex $used end]} continue
        place aurvo_dac_unit $x $y
        if {$net eq ""} {
            # dummy: gate, source and drain on the rail
            rect metal1 [expr {$x - 2.26}] [expr {$y - 1.12}] [expr {$x + 2.26}] [expr {$y + 0.445}]
            continue
        }
        set tx [expr {$x + [track $row]}]
        rect metal1 [expr {$x - 2.26}] [expr {$y - 1.0}] [expr {$x - 2.03}] [expr {$y + 0.055}]
        rect metal1 [expr {$x + 2.03}] [expr {$y - 0.72}] [expr {$x + 2.26}] [expr {$y + 0.055}]
        rect metal1 [expr {min($tx - 0.16, $x + 2.03)}] [expr {$y - 0.72}] [expr {max($tx + 0.16, $x + 2.26)}] [expr {$y - 0.40}]
        pad via1 $tx [expr {$y - 0.56}] 0.26 0.26
        lappend tracks [list $tx [expr {$y - 0.40}] $net]
    }
    if {$used eq ""} continue

    # gates to the ictl line, through the gap left of the first leg
    set first [expr {[lindex $used 0] * $pitch_x}]
    set gx [expr {$first + ([track 0] + [track [expr {$rows - 1}]] - $pitch_x) / 2.0}]
    set gy [expr {$y + 0.36}]
    rect metal1 [expr {$gx - 0.16}] [expr {$y + 0.215}] [expr {[lindex $used end] * $pitch_x + 1.98}] [expr {$y + 0.445}]
    stack $gx $gy 3
    rect metal3 $ictl_x [expr {$gy - 0.165}] $gx [expr {$gy + 0.165}]
}

# drain tracks down to the buses
foreach item $tracks {
    lassign $item tx ty net
    set by [bus_y $net]
    rect metal2 [expr {$tx - 0.14}] [expr {$by - 0.185}] [expr {$tx + 0.14}] $ty
    pad via2 $tx $by 0.28 0.28
}

# buses, ictl first so that it meets the gate line
set start [expr {$ictl_x + 0.9}]
foreach net $nets {
    set by [bus_y $net]
    rect metal3 [expr {$net eq "ictl" ? $ictl_x - 0.3 : $start}] [expr {$by - 0.2}] [expr {$right - 1.0}] [expr {$by + 0.2}]
}
rect metal3 [expr {$ictl_x - 0.3}] [bus_y ictl] [expr {$ictl_x + 0.3}] 0.525

# trim switches in bit order, gates of a bit joined, drain and source up on m4
set x 0
foreach item [lsort -index 1 $switches] {
    lassign $item drain gate source
    place aurvo_dac_switch $x $switch_y
    foreach side {-1 1} net [list $source $drain] drop {1.3 2.1} {
        set px [expr {$x + $side * 0.395}]
        set py [expr {$switch_y - $drop}]
        rect metal1 [expr {$px - 0.115}] $py [expr {$px + 0.115}] [expr {$switch_y - 0.6}]
        stack $px $py 4
        rect metal4 [expr {$px - 0.17}] $py [expr {$px + 0.17}] [expr {[bus_y $net] + 0.165}]
        pad via3 $px [bus_y $net] 0.32 0.32
    }
    dict lappend strips $gate $x
    set x [expr {$x + 1.8}]
}
dict for {gate xs} $strips {
    rect metal1 [expr {[lindex $xs 0] - 0.23}] [expr {$switch_y + 0.505}] [expr {[lindex $xs end] + 0.23}] [expr {$switch_y + 0.735}]
}

# substrate tap ring on vssa
tap [expr {$left - 0.6}] [expr {$bottom - 0.6}] $left [expr {$top + 0.6}]
tap $right [expr {$bottom - 0.6}] [expr {$right + 0.6}] [expr {$top + 0.6}]
tap [expr {$left - 0.6}] [expr {$bottom - 0.6}] [expr {$right + 0.6}] $bottom
tap [expr {$left - 0.6}] $top [expr {$right + 0.6}] [expr {$top + 0.6}]

# ports
proc port_label {name layer x y} {
    box values [format %.3f $x] [format %.3f $y] [format %.3f $x] [format %.3f $y]
    label $name c $layer
    port make
}
port_label vssa metal1 [expr {$left - 0.1}] 0
port_label ictl metal3 $ictl_x [expr {-$pitch_y}]
dict for {gate xs} [lsort -stride 2 -decreasing $strips] {
    port_label $gate metal1 [lindex $xs 0] [expr {$switch_y + 0.62}]
}
foreach net $nets {
    if {[string match tail_* $net]} { port_label $net metal3 [expr {$start + 0.5}] [bus_y $net] }
}
select top cell
save aurvo_dac
gds write [file tail $gds]
quit -noprompt
