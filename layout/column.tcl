# One data column of tupnbl, drawn from the kit's device generators

set out build/layout
file mkdir $out
drc off
snap internal
units microns

# Drawing helpers, all in um

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# A 0.2 um via with a 0.3 um pad on the metal below and above
proc via {cut x y} {
    set below [dict get {via1 m1 via2 m2 via3 m3 via4 m4} $cut]
    set above [dict get {via1 m2 via2 m3 via3 m4 via4 m5} $cut]
    rect $below [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $above [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal between two cuts is widened along x to its minimum area
proc stack {x y cuts} {
    foreach cut $cuts { via $cut $x $y }
    foreach cut [lrange $cuts 1 end] {
        set layer [dict get {via2 m2 via3 m3 via4 m4} $cut]
        rect $layer [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    }
}

# A port label on a patch of metal in the cell being drawn, over a line or pad of a subcell
proc pin {net layer x y {horizontal 0}} {
    if {$layer eq "m2"} {
        rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    } elseif {$horizontal} {
        rect $layer [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    } else {
        rect $layer [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    }
    box values $x $y $x $y
    label $net c $layer
    port make
}

# A generated device cell, with its terminals' pad centres measured from a labelled twin
proc device {kind args} {
    set params [list nf 1 guard 0 viasrc 0 viadrn 0 viagate 0 gate_to_polycont 0.30 {*}$args]
    set probe [magic::gencell_makecell sg13g2::$kind {*}$params doports 1]
    set pads {}
    load $probe
    foreach terminal {D S G D0 S1 G0 G1} {
        if {[findlabel $terminal] eq ""} {
            set b [box values]
            dict set pads $terminal [lrange $b 0 1]
        }
    }
    set cell [magic::gencell_makecell sg13g2::$kind {*}$params doports 0]
    if {[info exists ::drawing]} { load $::drawing }
    return [list $cell $pads]
}

# Place a device with its origin at x y; "h" mirrors it left to right
proc place {dev x y {orient 0}} {
    getcell [lindex $dev 0] $orient child 0 0 parent $x $y
}

# A terminal's pad centre once placed
proc pad {dev terminal x y {orient 0}} {
    lassign [dict get [lindex $dev 1] $terminal] px py
    if {$orient eq "h"} { set px [expr {-$px}] }
    return [list [expr {$x + $px}] [expr {$y + $py}]]
}

# Bitcell
#
# Each half holds the access device, the pull-down and the pull-up of one storage node, and the
# other half is its mirror image. Rails run along the row in Metal1 (VSS at the bottom edge, VDDA
# at the top) over their taps, so that rows mirrored in y share them. The bit-lines run in Metal2
# and the wordline in Metal3, and Metal4 straps join the rails of every row of a column.

set cell_width 4.05
set cell_height 3.25
set mid [expr {$cell_width / 2.0}]

set access [device sg13_lv_nmos w 0.20 l 0.13 topc 0 botc 1]
set pulldown [device sg13_lv_nmos w 0.30 l 0.13 topc 1 botc 0]
set pullup [device sg13_lv_pmos w 0.15 l 0.13 topc 0 botc 1]

proc both {layer x1 y1 x2 y2} {
    global cell_width
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$cell_width - $x2}] $y1 [expr {$cell_width - $x1}] $y2
}

proc both_via {cuts x y} {
    global cell_width
    stack $x $y $cuts
    stack [expr {$cell_width - $x}] $y $cuts
}

cellname create bitcell
load bitcell

set access_x [expr {$mid - 1.48}]
set access_y 0.80
set pulldown_x [expr {$mid - 0.43}]
set pulldown_y [expr {$access_y + 0.295}]
set pullup_x [expr {$mid - 0.46}]
set pullup_y 2.45

place $access $access_x $access_y
place $access [expr {$cell_width - $access_x}] $access_y h
place $pulldown $pulldown_x $pulldown_y
place $pulldown [expr {$cell_width - $pulldown_x}] $pulldown_y h
place $pullup $pullup_x $pullup_y
place $pullup [expr {$cell_width - $pullup_x}] $pullup_y h

# The two halves share the source diffusion of each pair, spread so their contacts keep their spacing.
rect ndiff [expr {$mid - 0.03}] [expr {$pulldown_y - 0.285}] [expr {$mid + 0.03}] [expr {$pulldown_y + 0.015}]
rect pdiff [expr {$mid - 0.03}] [expr {$pullup_y + 0.025}] [expr {$mid + 0.03}] [expr {$pullup_y + 0.325}]

# rails and taps
rect psd 0 -0.15 $cell_width 0.15
rect psc 0.2 -0.08 [expr {$cell_width - 0.2}] 0.08
rect m1 0 -0.15 $cell_width 0.15
set top $cell_height
rect nwell 0 1.80 $cell_width [expr {$top + 0.40}]
rect nsd 0.3 [expr {$top - 0.15}] [expr {$cell_width - 0.3}] [expr {$top + 0.15}]
rect nsc 0.4 [expr {$top - 0.08}] [expr {$cell_width - 0.4}] [expr {$top + 0.08}]
rect m1 0 [expr {$top - 0.15}] $cell_width [expr {$top + 0.15}]

# sources to the rails
rect m1 [expr {$mid - 0.28}] 0 [expr {$mid + 0.28}] [expr {$pulldown_y - 0.055}]
rect m1 [expr {$mid - 0.28}] [expr {$pullup_y + 0.095}] [expr {$mid + 0.28}] $top

# storage nodes: access to pull-down, then up to the pull-up drain
lassign [pad $access S $access_x $access_y] qx qy
both m1 [expr {$qx - 0.13}] [expr {$qy - 0.08}] [expr {$mid - 0.53}] [expr {$qy + 0.08}]
both m1 [expr {$qx - 0.13}] [expr {$qy - 0.08}] [expr {$qx + 0.12}] [expr {$pullup_y + 0.255}]
lassign [pad $pullup D $pullup_x $pullup_y] dx dy
both m1 [expr {$qx - 0.13}] [expr {$dy - 0.08}] [expr {$dx + 0.13}] [expr {$dy + 0.08}]

# gates of each half joined in a strip
lassign [pad $pulldown G $pulldown_x $pulldown_y] gx gy
lassign [pad $pullup G $pullup_x $pullup_y] ux uy
both m1 [expr {$gx - 0.115}] [expr {$gy - 0.08}] [expr {$ux + 0.115}] [expr {$uy + 0.08}]

# cross-coupling in Metal2, one bridge a node
set node_x [expr {$qx - 0.005}]
set strip_x [expr {($gx + $ux) / 2.0}]
stack $node_x 1.55 via1
stack [expr {$cell_width - $strip_x}] 1.55 via1
rect m2 [expr {$node_x - 0.15}] 1.45 [expr {$cell_width - $strip_x + 0.15}] 1.65
stack [expr {$cell_width - $node_x}] 2.05 via1
stack $strip_x 2.05 via1
rect m2 [expr {$strip_x - 0.15}] 1.95 [expr {$cell_width - $node_x + 0.15}] 2.15

# wordline in Metal3 over both access gates
lassign [pad $access G $access_x $access_y] ax ay
both m1 [expr {$ax - 0.13}] [expr {$ay - 0.15}] 1.10 [expr {$ay + 0.15}]
both_via {via1 via2} 0.95 $ay
rect m3 0 [expr {$ay - 0.1}] $cell_width [expr {$ay + 0.1}]

# bit-lines in Metal2 over the access drains
lassign [pad $access D $access_x $access_y] bx by
both m2 [expr {$bx - 0.1}] -0.15 [expr {$bx + 0.1}] [expr {$top + 0.15}]
both_via via1 $bx [expr {$by + 0.05}]

# rail straps in Metal4
# VDDA has a strap on each side, so that both storage nodes see the same strap above them. One
# strap over the QB half gave QB 0.03 fF more coupling to VDDA than Q, which tilts the power-up race.
stack $mid 0 {via1 via2 via3}
rect m4 [expr {$mid - 0.1}] -0.15 [expr {$mid + 0.1}] [expr {$top + 0.15}]
set strap_x [expr {$cell_width - 1.0}]
foreach x [list $strap_x [expr {$cell_width - $strap_x}]] {
    stack $x $top {via1 via2 via3}
    rect m4 [expr {$x - 0.1}] -0.15 [expr {$x + 0.1}] [expr {$top + 0.15}]
}

# ports
foreach {name layer x y} [list BL m2 $bx $by BLB m2 [expr {$cell_width - $bx}] $by WL m3 $mid $ay \
                              VDDA m4 $strap_x $top VSS m4 $mid 0] {
    box values $x $y $x $y
    label $name c $layer
    port make
}

select top cell
puts "bitcell [box values]"
gds write $out/bitcell.gds


# Periphery blocks
#
# Each device of a block sits in its own slot, stacked from the bottom, with its gate upright and
# the gate contact on top. Drain and source pads reach down in Metal1 to via stacks, and every
# terminal leaves on its own Metal3 stub to its net. Bit-lines and supplies run through every block
# as Metal2 lines at fixed places, and the other nets take tracks, a track shared by nets whose
# spans do not overlap. The tracks alternate between Metal4 and Metal5, so that two tracks on one
# layer are 1 um apart. At the 0.5 um pitch in one layer the sidewall coupling between neighbours
# was most of a switching net's wire. Each slot has its own substrate or well tap beside the device.
#
# The devices of a block are listed so that those on one net sit together, which keeps each
# track short. A block can fix some tracks by hand: the sense amplifier mirrors X1 and X2, and
# OUT1 and OUT2, about the middle track, and keeps nets that switch apart a track from each other.

# The supplies run near the middle, so that each bit-line has the same neighbours.
set line_x [dict create BL 0.26 VSS 2.32 VDD 2.83 BLB 3.79]
set track_x {0.25 0.75 1.25 1.75 2.25 2.75 3.25 3.75}
set track_layer {m4 m5 m4 m5 m4 m5 m4 m5}
set device_drain_x 0.90
set stub_weight 2.0

# devices: {kind w l drain gate source ?fingers?}, bulk at VSS (nmos) or VDD (pmos). A block
# on one side of the array ends its bit-lines at its last bit-line device: side is "below" or "above".
proc block {name devices ports {side ""} {fixed {}}} {
    global cell_width line_x track_x track_layer device_drain_x
    cellname create $name
    load $name
    set ::drawing $name

    # slots
    set y 0.0
    set stubs {}
    set wells {}
    foreach spec $devices {
        lassign $spec kind w l drain gate source fingers
        if {$fingers eq ""} { set fingers 1 }
        if {$fingers eq "pair"} {
            set dev [device $kind w $w l $l nf 2 topc 1 botc 0]
        } else {
            set dev [device $kind w [expr {$w / $fingers}] l $l nf $fingers topc 1 botc 0]
        }
        set pads [lindex $dev 1]
        if {$fingers == 1} {
            lassign [dict get $pads D] dx0 dy0
            lassign [dict get $pads G] gx0 gy0
        } else {
            lassign [dict get $pads D0] dx0 dy0
            lassign [dict get $pads G0] gx0 gy0
        }
        set active_top_rel [expr {$gy0 - 0.30}]
        set bottom $y
        set source_y [expr {$bottom + 0.70}]
        set drain_y [expr {$source_y - 0.55}]
        set finger_w [expr {$fingers eq "pair" ? $w : $w / $fingers}]
        set active_bottom [expr {$source_y + ($fingers eq "pair" ? 0.90 : 0.35)}]
        set origin_y [expr {$active_bottom + $finger_w - $active_top_rel}]
        set origin_x [expr {$device_drain_x - $dx0}]
        place $dev $origin_x $origin_y
        if {$fingers == 1} {
            lassign [pad $dev D $origin_x $origin_y] dx dy
            lassign [pad $dev S $origin_x $origin_y] sx sy
            lassign [pad $dev G $origin_x $origin_y] gx gy
            rect m1 [expr {$dx - 0.09}] [expr {$drain_y - 0.15}] [expr {$dx + 0.09}] $dy
            rect m1 [expr {$sx - 0.09}] [expr {$source_y - 0.15}] [expr {$sx + 0.09}] $sy
            set lower $drain
            set upper $source
            set top [expr {$gy + 0.15 + 0.25}]
            set tap_y [expr {($bottom + $top) / 2.0}]
        } elseif {$fingers eq "pair"} {
            # Two devices with one gate net share their middle diffusion, the source, which leaves
            # on the top level. The right drain comes round in Metal1 under the middle, so that no
            # via lands near the supply lines.
            lassign $drain left right
            lassign [pad $dev D0 $origin_x $origin_y] dx dy
            lassign [pad $dev S1 $origin_x $origin_y] sx sy
            lassign [pad $dev G0 $origin_x $origin_y] gx gy
            lassign [pad $dev G1 $origin_x $origin_y] g1x g1y
            set rx [expr {2 * $sx - $dx}]
            set middle_y [expr {$source_y + 0.55}]
            rect m1 [expr {$dx - 0.09}] [expr {$drain_y - 0.15}] [expr {$dx + 0.09}] $dy
            rect m1 [expr {$sx - 0.09}] [expr {$middle_y - 0.15}] [expr {$sx + 0.09}] $sy
            rect m1 [expr {$rx - 0.09}] [expr {$source_y - 0.15}] [expr {$rx + 0.09}] $dy
            rect m1 [expr {$sx - 0.13}] [expr {$source_y - 0.15}] [expr {$rx + 0.13}] [expr {$source_y + 0.15}]
            rect m1 [expr {$gx - 0.13}] [expr {$gy - 0.08}] [expr {$g1x + 0.13}] [expr {$gy + 0.08}]
            set lower $left
            set upper $right
            stack $sx $middle_y {via1 via2}
            lappend stubs [list $source $sx $middle_y]
            set top [expr {$gy + 1.0}]
            set tap_y [expr {$gy + 0.35}]
        } else {
            # Two fingers around a shared middle diffusion, which takes the drain net. The outer
            # diffusions are joined below the device and the two gate contacts above it.
            lassign [pad $dev D0 $origin_x $origin_y] dx dy
            lassign [pad $dev S1 $origin_x $origin_y] sx sy
            lassign [pad $dev G0 $origin_x $origin_y] gx gy
            lassign [pad $dev G1 $origin_x $origin_y] g1x g1y
            set rx [expr {2 * $sx - $dx}]
            rect m1 [expr {$dx - 0.09}] [expr {$drain_y - 0.15}] [expr {$dx + 0.09}] $dy
            rect m1 [expr {$rx - 0.09}] [expr {$drain_y - 0.15}] [expr {$rx + 0.09}] $dy
            rect m1 [expr {$dx - 0.13}] [expr {$drain_y - 0.15}] [expr {$rx + 0.13}] [expr {$drain_y + 0.15}]
            rect m1 [expr {$sx - 0.09}] [expr {$source_y - 0.15}] [expr {$sx + 0.09}] $sy
            rect m1 [expr {$gx - 0.13}] [expr {$gy - 0.08}] [expr {$g1x + 0.13}] [expr {$gy + 0.08}]
            set lower $source
            set upper $drain

            # The right finger reaches over to the tap's place, so the tap goes above the device.
            set top [expr {$gy + 1.0}]
            set tap_y [expr {$gy + 0.35}]
        }
        foreach {x yy net} [list $dx $drain_y $lower $sx $source_y $upper $gx $gy $gate] {
            stack $x $yy {via1 via2}
            lappend stubs [list $net $x $yy]
        }

        # tap beside the device
        if {$kind eq "sg13_lv_pmos"} {
            set tap_x [dict get $line_x VDD]
            rect nsd [expr {$tap_x - 0.15}] [expr {$tap_y - 0.4}] [expr {$tap_x + 0.15}] [expr {$tap_y + 0.4}]
            rect nsc [expr {$tap_x - 0.08}] [expr {$tap_y - 0.08}] [expr {$tap_x + 0.08}] [expr {$tap_y + 0.08}]
            lappend wells [list $bottom $top]
        } else {
            set tap_x [dict get $line_x VSS]
            rect psd [expr {$tap_x - 0.15}] [expr {$tap_y - 0.4}] [expr {$tap_x + 0.15}] [expr {$tap_y + 0.4}]
            rect psc [expr {$tap_x - 0.08}] [expr {$tap_y - 0.08}] [expr {$tap_x + 0.08}] [expr {$tap_y + 0.08}]
        }
        stack $tap_x $tap_y via1
        set y $top
    }
    set height $y

    # n-well over each run of p-channel slots
    set run {}
    foreach well [concat $wells {{-1 -1}}] {
        lassign $well b t
        if {[llength $run] && abs($b - [lindex $run 1]) < 1e-6} {
            set run [list [lindex $run 0] $t]
            continue
        }
        if {[llength $run]} { rect nwell 0 [lindex $run 0] $cell_width [lindex $run 1] }
        set run [expr {$b < 0 ? {} : [list $b $t]}]
    }

    # lines through the block
    set lines [dict create]
    dict for {net x} $line_x {
        set lo 0
        set hi $height
        if {$net in {BL BLB} && $side ne ""} {
            set ys [lmap stub $stubs {expr {[lindex $stub 0] eq $net ? [lindex $stub 2] : [continue]}}]
            if {$side eq "below"} { set lo [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] }
            if {$side eq "above"} { set hi [expr {[tcl::mathfunc::max {*}$ys] + 0.15}] }
        }
        set half [expr {$net in {BL BLB} ? 0.1 : 0.15}]
        rect m2 [expr {$x - $half}] $lo [expr {$x + $half}] $hi
        dict set lines $net [list $lo $hi]
    }

    # tracks, first fit by span
    set spans [dict create]
    foreach stub $stubs {
        lassign $stub net x yy
        if {[dict exists $line_x $net]} continue
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] lo hi
            dict set spans $net [list [expr {min($lo, $yy)}] [expr {max($hi, $yy)}]]
        } else {
            dict set spans $net [list $yy $yy]
        }
    }
    # Each net takes the free track that keeps it off the tracks beside it and nearest its pads,
    # so switching nets do not run side by side at the 0.5 um pitch.
    set free [lrepeat [llength $track_x] -1e9]
    set taken [lrepeat [llength $track_x] {}]
    set tracks [dict create]
    set layers [dict create]
    set order {}
    dict for {net span} $spans { lappend order [list [lindex $span 0] $net] }
    foreach entry [lsort -real -index 0 $order] {
        set net [lindex $entry 1]
        lassign [dict get $spans $net] lo hi
        set hi [expr {max($hi, $lo + 0.42)}]
        dict set spans $net [list $lo $hi]
        set chosen -1
        set best 1e9
        for {set i 0} {$i < [llength $track_x]} {incr i} {
            if {[lindex $free $i] >= $lo - 0.6} continue
            set x [lindex $track_x $i]
            set cost 0.0
            foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
                if {$j < 0 || $j >= [llength $track_x]} continue
                foreach other [lindex $taken $j] {
                    lassign $other olo ohi
                    set cost [expr {$cost + max(0.0, min($hi, $ohi) - max($lo, $olo) + 1.0)}]
                }
            }
            foreach stub $stubs {
                if {[lindex $stub 0] eq $net} {
                    set cost [expr {$cost + $::stub_weight * abs([lindex $stub 1] - $x)}]
                }
            }
            if {$cost < $best - 1e-9} { set best $cost; set chosen $i }
        }
        if {[dict exists $fixed $net]} {
            set chosen [lsearch -real $track_x [dict get $fixed $net]]
            if {[lindex $free $chosen] >= $lo - 0.6} { error "$name: track of $net taken" }
        }
        if {$chosen < 0} { error "$name: no free track for $net" }
        lset free $chosen $hi
        lset taken $chosen [concat [lindex $taken $chosen] [list [list $lo $hi]]]
        set x [lindex $track_x $chosen]
        dict set tracks $net $x
        dict set layers $net [lindex $track_layer $chosen]
        rect [lindex $track_layer $chosen] [expr {$x - 0.1}] [expr {$lo - 0.15}] [expr {$x + 0.1}] [expr {$hi + 0.15}]
    }

    # stubs
    foreach stub $stubs {
        lassign $stub net x yy
        if {[dict exists $line_x $net]} {
            set to [dict get $line_x $net]
            stack $to $yy via2
        } else {
            set to [dict get $tracks $net]
            stack $to $yy via3
            if {[dict get $layers $net] eq "m5"} {
                # The Metal4 pad under the Via4 grows along y, to keep clear of the Metal4 tracks beside it.
                via via4 $to $yy
                rect m4 [expr {$to - 0.15}] [expr {$yy - 0.25}] [expr {$to + 0.15}] [expr {$yy + 0.25}]
            }
        }
        set left [expr {min($x, $to)}]
        set right [expr {max($x, $to, $left + 0.2)}]
        rect m3 [expr {$left - 0.15}] [expr {$yy - 0.15}] [expr {$right + 0.15}] [expr {$yy + 0.15}]
    }

    # Pads of one net closer than a spacing apart are joined, to leave no notch.
    set pads [dict create]
    foreach stub $stubs {
        lassign $stub net x yy
        if {$net in {BL BLB}} {
            dict lappend pads $net [list m2 [dict get $line_x $net] $yy]
        } elseif {![dict exists $line_x $net] && [dict get $layers $net] eq "m5"} {
            dict lappend pads $net [list m4 [dict get $tracks $net] $yy]
        }
    }
    dict for {net list} $pads {
        set list [lsort -real -index 2 $list]
        foreach lower [lrange $list 0 end-1] upper [lrange $list 1 end] {
            lassign $lower layer x y1
            set y2 [lindex $upper 2]
            if {$y2 - $y1 < 0.8} {
                rect $layer [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
            }
        }
    }

    # ports
    set ::tracks($name) $tracks
    set ::ports($name) {}
    foreach net $ports {
        if {[dict exists $line_x $net]} {
            lassign [dict get $lines $net] lo hi
            set where [list m2 [dict get $line_x $net] [expr {($lo + $hi) / 2.0}]]
        } else {
            set where [list [dict get $layers $net] [dict get $tracks $net] [lindex [dict get $spans $net] 0]]
        }
        lassign $where layer x yy
        box values $x $yy $x $yy
        label $net c $layer
        port make
        dict set ::ports($name) $net $where
    }
    return $height
}

set precharge_height [block precharge {
    {sg13_lv_pmos 0.30 0.13 {BL BLB} PCH_N VDD pair}
    {sg13_lv_pmos 0.30 0.13 BL PCH_N BLB}
} {BL BLB PCH_N VDD}]
select top cell
puts "precharge [box values]"
gds write $out/precharge.gds

# The input pair is split in two fingers each, in the order A B B A, so that a gradient along the
# column shifts both devices alike.
set sense_height [block sense_amp {
    {sg13_lv_nmos 1.00 0.26 X1 BL TAIL}
    {sg13_lv_nmos 1.00 0.26 X2 BLB TAIL}
    {sg13_lv_nmos 1.00 0.26 X2 BLB TAIL}
    {sg13_lv_nmos 1.00 0.26 X1 BL TAIL}
    {sg13_lv_nmos 0.50 0.13 TAIL SAE VSS}
    {sg13_lv_pmos 0.30 0.13 {X1 X2} SAE VDD pair}
    {sg13_lv_nmos 1.00 0.40 OUT1 OUT2 X1}
    {sg13_lv_nmos 1.00 0.40 OUT2 OUT1 X2}
    {sg13_lv_pmos 0.30 0.13 {OUT1 OUT2} SAE VDD pair}
    {sg13_lv_pmos 0.60 0.20 OUT1 OUT2 VDD}
    {sg13_lv_pmos 0.60 0.20 OUT2 OUT1 VDD}
    {sg13_lv_pmos 0.30 0.20 S OUT1 VDD}
    {sg13_lv_pmos 0.30 0.20 R OUT2 VDD}
    {sg13_lv_nmos 0.30 0.13 S1 OUT1 VSS}
    {sg13_lv_nmos 0.30 0.13 R1 OUT2 VSS}
    {sg13_lv_nmos 0.30 0.13 S R S1}
    {sg13_lv_nmos 0.30 0.13 R S R1}
    {sg13_lv_pmos 0.30 0.20 S R VDD}
    {sg13_lv_pmos 0.30 0.20 R S VDD}
    {sg13_lv_pmos 0.60 0.13 Q R VDD}
    {sg13_lv_nmos 0.30 0.13 Q R VSS}
} {BL BLB SAE Q VDD VSS} above {
    X1 0.75 TAIL 1.25 X2 1.75 SAE 1.25 OUT1 0.25 OUT2 2.25 R 0.75 S 1.75 S1 1.25 R1 2.75 Q 1.25
}]
select top cell
puts "sense_amp [box values]"
gds write $out/sense_amp.gds

# The bit-line devices sit at the top, next to the precharge, so the bit-lines end short. The
# inverter sits between the pull-down stacks and the hold stacks, which keeps DIN and DINB short.
set driver_height [block write_driver_devices {
    {sg13_lv_nmos 2.00 0.13 NEG CLAMP VSS}
    {sg13_lv_nmos 0.60 0.13 {NL NR} CLR NEG pair}
    {sg13_lv_nmos 1.80 0.13 NL DINB NEG}
    {sg13_lv_nmos 1.80 0.13 NR DIN NEG}
    {sg13_lv_nmos 0.30 0.13 DINB DIN VSS}
    {sg13_lv_pmos 0.30 0.13 DINB DIN VDD}
    {sg13_lv_pmos 1.80 0.13 HL DINB VDD}
    {sg13_lv_pmos 1.80 0.13 HR DIN VDD}
    {sg13_lv_nmos 0.90 0.13 BL WE NL 2}
    {sg13_lv_nmos 0.90 0.13 BLB WE NR 2}
    {sg13_lv_pmos 0.90 0.13 BL HOLD_N HL 2}
    {sg13_lv_pmos 0.90 0.13 BLB HOLD_N HR 2}
} {BL BLB DIN WE CLR HOLD_N CLAMP NEG VDD VSS} below {NEG 1.25}]

# Write driver with its capacitor bank
#
# The bank is a column of 2 x 2 um MIM units below the driver's devices, in the order
# D 2 1 2 0 2 1 2 D by plate line, so that each code's units share one centroid. A dummy at each end
# has both plates on NEG, which LVS drops as a shorted device. One TopMetal1 spine joins the top
# plates on NEG, and Metal4 tracks reach each bottom plate through Via4 outside the MIM. The fixed
# load below is the schematic's 3 um strip. Its bottom plate, with the generator's 0.6 um
# margin on each side, is 4.2 um wide and overhangs the column pitch by 0.075 um each side.

set unit [magic::gencell_makecell sg13g2::cap_cmim w 2 l 2 doports 0]
set load [magic::gencell_makecell sg13g2::cap_cmim w 3 l 38 doports 0]
cellname create write_driver
load write_driver
set ::drawing write_driver

set unit_pitch 4.0
set load_height 39.2
set neg_x [dict get $::tracks(write_driver_devices) NEG]
set track_x [dict create PLATE0 0.25 PLATE1 0.75 PLATE2 3.75]

# units, top down, between a NEG pad above the top dummy and one below the bottom dummy
set units {NEG PLATE2 PLATE1 PLATE2 PLATE0 PLATE2 PLATE1 PLATE2 NEG}
set dummy_gap 1.0
set bank_bottom [expr {$load_height + 1.8}]
set bank_top [expr {$bank_bottom + [llength $units] * $unit_pitch + 2 * $dummy_gap + 1.2}]
set pad_y [expr {$bank_top - 0.6}]
set low_pad_y [expr {$bank_bottom - 0.6}]
foreach {py below above} [list $pad_y 1.0 0.5 $low_pad_y 0.5 1.0] {
    rect m5 0.425 [expr {$py - $below}] 3.625 [expr {$py + $above}]
    rect via5 [expr {$mid - 0.31}] [expr {$py - 0.31}] [expr {$mid + 0.31}] [expr {$py + 0.31}]
    rect m6 [expr {$mid - 0.82}] [expr {$py - 0.82}] [expr {$mid + 0.82}] [expr {$py + 0.82}]
}
stack $neg_x $pad_y via4
rect m4 [expr {$neg_x - 0.1}] [expr {$pad_y - 0.1}] [expr {$neg_x + 0.1}] $bank_top

# The dummies take NEG through the pads, which overlap their bottom plates, so no NEG track runs
# beside the plate tracks. Each plate track runs only between its own units, and PLATE0 and
# PLATE2 sit outside the bottom plates with a Metal5 tab in. A long NEG track in Metal4 had
# coupled to the nearest plate track several times more than its unit count gives.
set y [expr {$bank_top - 1.2}]
set reach [dict create]
set index 0
foreach net $units {
    set centre [expr {$y - $unit_pitch / 2.0}]
    getcell $unit child 0 0 parent $mid $centre
    if {$net ne "NEG"} {
        set via_y [expr {$centre - 1.3}]
        set x [dict get $track_x $net]
        stack $x $via_y via4
        if {$x < 0.6} { rect m5 [expr {$x - 0.15}] [expr {$via_y - 0.15}] 0.75 [expr {$via_y + 0.15}] }
        if {$x > 3.45} { rect m5 3.3 [expr {$via_y - 0.15}] [expr {$x + 0.15}] [expr {$via_y + 0.15}] }
        if {[dict exists $reach $net]} {
            dict set reach $net [list $via_y [lindex [dict get $reach $net] 1]]
        } else {
            dict set reach $net [list $via_y $via_y]
        }
    }
    set y [expr {$y - $unit_pitch}]
    if {$index == 0 || $index == [llength $units] - 2} { set y [expr {$y - $dummy_gap}] }
    incr index
}
rect m6 [expr {$mid - 0.82}] [expr {$y + 1.0}] [expr {$mid + 0.82}] $pad_y
dict for {net x} $track_x {
    lassign [dict get $reach $net] lo hi
    rect m4 [expr {$x - 0.1}] [expr {$lo - 0.15}] [expr {$x + 0.1}] [expr {max($hi, $lo + 0.6) + 0.15}]
}

# fixed load, bottom plate to the VSS line
set load_centre [expr {$load_height / 2.0 + 0.3}]
getcell $load child 0 0 parent $mid $load_centre
rect m6 [expr {$mid - 0.82}] [expr {$load_centre}] [expr {$mid + 0.82}] [expr {$y + 1.5}]
set vss_x [dict get $line_x VSS]
stack $vss_x [expr {$load_height + 0.3 - 0.3}] {via2 via3 via4}
rect m2 [expr {$vss_x - 0.15}] [expr {$load_height - 0.15}] [expr {$vss_x + 0.15}] $bank_top

# driver devices above
getcell write_driver_devices child 0 0 parent 0 $bank_top
set ::ports(write_driver) {}
dict for {net where} $::ports(write_driver_devices) {
    if {$net eq "NEG"} continue
    lassign $where layer x yy
    dict set ::ports(write_driver) $net [list $layer $x [expr {$yy + $bank_top}]]
}
foreach net {PLATE0 PLATE1 PLATE2} {
    dict set ::ports(write_driver) $net [list m4 [dict get $track_x $net] [lindex [dict get $reach $net] 1]]
}
dict for {net where} $::ports(write_driver) {
    pin $net {*}$where
}
set driver_height [expr {$bank_top + $driver_height}]
select top cell
puts "write_driver [box values]"
gds write $out/write_driver.gds

# Column
#
# The write driver and its bank sit at the bottom with the precharge above them, then the sixteen
# cells, row 0 nearest the periphery, and the sense amplifier on top. Each bit-line then runs only
# from the write driver's bit-line devices to the sense amplifier's input pair. Rows alternate in y
# so that neighbours share their rails. VDD crosses the array in Metal5.

cellname create column
load column
set ::drawing column

proc put {block y} {
    global column_ports
    getcell $block child 0 0 parent 0 $y
    dict for {net where} $::ports($block) {
        lassign $where layer x yy
        dict set column_ports $net [list $layer $x [expr {$yy + $y}]]
    }
}

put write_driver 0
put precharge $driver_height
set below_top [expr {$driver_height + $precharge_height}]

set array_y [expr {$below_top + 1.0}]
for {set row 0} {$row < 16} {incr row} {
    if {$row % 2 == 0} {
        getcell bitcell child 0 0 parent 0 [expr {$array_y + $row * $cell_height}]
        set wl_y [expr {$array_y + $row * $cell_height + $ay}]
    } else {
        getcell bitcell v child 0 0 parent 0 [expr {$array_y + ($row + 1) * $cell_height}]
        set wl_y [expr {$array_y + ($row + 1) * $cell_height - $ay}]
    }
    dict set column_ports WL$row [list m3 $mid $wl_y 1]
}
set array_top [expr {$array_y + 16 * $cell_height}]
set above_y [expr {$array_top + 1.0}]
put sense_amp $above_y
dict set column_ports VDDA [list m4 $strap_x [expr {$array_y + $cell_height}]]

# bit-lines into the array, and VSS onto the rail straps of the end rows
foreach net {BL BLB} {
    set x [dict get $line_x $net]
    rect m2 [expr {$x - 0.1}] [expr {$below_top - 0.1}] [expr {$x + 0.1}] [expr {$array_y + 0.1}]
    rect m2 [expr {$x - 0.1}] [expr {$array_top - 0.1}] [expr {$x + 0.1}] [expr {$above_y + 0.1}]
}
set vss_x [dict get $line_x VSS]
rect m2 [expr {$vss_x - 0.15}] [expr {$below_top - 0.1}] [expr {$vss_x + 0.15}] [expr {$array_y + 0.15}]
rect m2 [expr {$vss_x - 0.15}] [expr {$array_top - 0.15}] [expr {$vss_x + 0.15}] [expr {$above_y + 0.1}]

# VDD over the array, from the gap below it to the gap above
set vdd_x [dict get $line_x VDD]
set low [expr {$array_y - 0.6}]
set high [expr {$array_top + 0.6}]
rect m2 [expr {$vdd_x - 0.15}] [expr {$below_top - 0.1}] [expr {$vdd_x + 0.15}] [expr {$low + 0.15}]
rect m2 [expr {$vdd_x - 0.15}] [expr {$high - 0.15}] [expr {$vdd_x + 0.15}] [expr {$above_y + 0.1}]
stack $vdd_x $low {via2 via3 via4}
stack $vdd_x $high {via2 via3 via4}
rect m5 [expr {$vdd_x - 0.15}] [expr {$low - 0.15}] [expr {$vdd_x + 0.15}] [expr {$high + 0.15}]

set order {WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N SAE WE CLR HOLD_N CLAMP PLATE0 PLATE1 PLATE2 DIN Q VDD VDDA VSS}
foreach net $order {
    pin $net {*}[dict get $column_ports $net]
}
select top cell
puts "column [box values]"
gds write $out/column.gds

quit -noprompt
