# pico-doubler multiplier layout, drawn with the kit's device generators
#
# Run by `make layout` from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/multiplier.tcl
# It reads the devices' sizes and nets from cells/multiplier.spice and writes
# build/layout/multiplier.gds. Coordinates are in um.
#
# Floorplan, from top to bottom:
#   pump capacitors CP1-CP4 and storage capacitors CS1-CS3, MIM unit arrays
#   gate channel: the lines B0-B2, BN0-BN2, R, RN and RNP on metal 3
#   device row: per stage the diode array, its three trim switches, the range diode, its
#     range switch and its short; each device in its own guard ring
#   strip channel: every source and drain net on metal 3, the group nets in segments
#   range capacitors CR1-CR4
# Each source or drain strip drops on metal 2 to its net in the strip channel; each switch's
# gate leaves on metal 2 for its line in the gate channel; each capacitor's top plate reaches
# its net on a metal 4 strap. Every net is labelled on its track.

set netlist cells/multiplier.spice
set outdir build/layout
file mkdir $outdir
drc off
snap internal
crashbackups stop

# Geometry helpers, in um on Magic's 5 nm grid
proc iu {v} { return [expr {int(round($v * 200.0))}] }
proc um {v} { return [expr {$v / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    paint $layer
}
proc name_net {name layer x1 y1 x2 y2} {
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    label $name c $layer
}
# li to metal 1 (cut 0.17)
proc mcon_at {x y} {
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}
# metal 1 to metal 2 (cut 0.15 in a 0.26 contact, 0.085 more metal along y)
proc via1_at {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
# metal 2 to metal 3 (cut 0.2)
proc via2_at {x y} {
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.25}] [expr {$x + 0.16}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
# metal 3 to metal 4 along a track (cut 0.2)
proc via3_at {x y half} {
    rect via3 [expr {$x - $half}] [expr {$y - 0.16}] [expr {$x + $half}] [expr {$y + 0.16}]
}

# The schematic's devices: name -> {nets model w l nf m}
proc read_devices {path} {
    set devices [dict create]
    set f [open $path]
    foreach line [split [read $f] "\n"] {
        set line [lindex [split $line ";"] 0]
        if {![regexp {^X} $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        set params [dict create nf 1 m 1]
        set nets {}
        set model ""
        foreach field [lrange $fields 1 end] {
            if {[regexp {^(\w+)=(.*)$} $field -> key value]} {
                dict set params $key $value
            } elseif {[string match sky130_* $field]} {
                set model $field
            } elseif {$model eq ""} {
                lappend nets [string toupper $field]
            }
        }
        dict set devices [lindex $fields 0] [dict create nets $nets model $model \
            w [dict get $params w] l [dict get $params l] nf [dict get $params nf] m [dict get $params m]]
    }
    close $f
    return $devices
}
set devices [read_devices $netlist]
proc dev {name key} { return [dict get $::devices $name $key] }

# Contact types of each device kind: diffusion strips and guard ring
array set diffc {sky130_fd_pr__nfet_03v3_nvt mvndc sky130_fd_pr__nfet_01v8_lvt ndc sky130_fd_pr__pfet_01v8_lvt pdc}
array set tapc {sky130_fd_pr__nfet_03v3_nvt mvpsc sky130_fd_pr__nfet_01v8_lvt psc sky130_fd_pr__pfet_01v8_lvt nsc}

proc generator_parameters {model wf l nf} {
    set p [sky130::${model}_defaults]
    dict set p w $wf
    dict set p l $l
    dict set p nf $nf
    dict set p guard 1
    dict set p botc 0
    return $p
}

# Selection bounding box of some types inside an area, in um, or {} when there is none
proc found_box {types x1 y1 x2 y2} {
    select clear
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    foreach type $types { select more area $type }
    set bb [select bbox]
    select clear
    # an empty selection gives a box of one internal unit
    if {[llength $bb] != 4 || [lindex $bb 2] - [lindex $bb 0] <= 1} { return {} }
    return [lmap v $bb {um $v}]
}

# Draws a device in its own cell (the generators draw at a cell's origin) and measures it:
# the cell's box, the strips' centres and extent in y, the top and bottom rows of gate
# contacts, the ring
proc measure_dev {cell model wf l nf} {
    global diffc tapc
    load $cell -silent
    box values 0 0 0 0
    sky130::${model}_draw [generator_parameters $model $wf $l $nf]
    select top cell
    set bb [lmap v [box values] {um $v}]
    lassign $bb x1 y1 x2 y2
    lassign [found_box $diffc($model) $x1 $y1 $x2 $y2] cx1 cy1 cx2 cy2
    set pitch [expr {($cx2 - $cx1 - 0.17) / $nf}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} { lappend strips [expr {$cx1 + 0.085 + $i * $pitch}] }
    set top [found_box pc $x1 $cy2 $x2 $y2]
    set bottom [found_box pc $x1 $y1 $x2 $cy1]
    set ring [found_box $tapc($model) $x1 $y1 $x2 $y2]
    load multiplier -silent
    return [dict create bb $bb strips $strips cy1 $cy1 cy2 $cy2 top $top bottom $bottom ring $ring]
}

# Places a device's cell with its guard ring's bottom at y = 0 and its box's left edge at x,
# and returns its geometry in place
proc place_dev {name model wf l nf x} {
    set cell [string tolower $name]
    set g [measure_dev $cell $model $wf $l $nf]
    lassign [dict get $g bb] x1 y1 x2 y2
    lassign [dict get $g ring] rx1 ry1 rx2 ry2
    set dx [expr {$x - $x1}]
    set dy [expr {-$ry1}]
    box values [iu $dx] [iu $dy] [iu $dx] [iu $dy]
    getcell $cell child 0 0 parent [iu $dx] [iu $dy]
    set shifted [dict create model $model]
    dict set shifted bb [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    dict set shifted ring [list [expr {$rx1 + $dx}] 0.0 [expr {$rx2 + $dx}] [expr {$ry2 + $dy}]]
    dict set shifted strips [lmap s [dict get $g strips] {expr {$s + $dx}}]
    dict set shifted cy1 [expr {[dict get $g cy1] + $dy}]
    dict set shifted cy2 [expr {[dict get $g cy2] + $dy}]
    foreach row {top bottom} {
        set r [dict get $g $row]
        if {$r ne {}} {
            lassign $r a b c d
            set r [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
        }
        dict set shifted $row $r
    }
    return $shifted
}

# Each strip of a placed device drops to its net: a via to metal 2 at the strip's middle
set drops {}
proc strip_drops {g nets} {
    global drops
    set ym [expr {([dict get $g cy1] + [dict get $g cy2]) / 2.0}]
    foreach x [dict get $g strips] net $nets {
        via1_at $x $ym
        lappend drops [list $net $x $ym]
    }
}

# The guard ring joins the body net beside its lower left corner: local interconnect leaves
# the ring there, clear of the ring's own contacts, for a contact to metal 1 and a via
proc body_tie {g net} {
    global drops
    lassign [dict get $g ring] rx1 ry1
    set x [expr {$rx1 - 0.45}]
    set y [expr {$ry1 + 0.085}]
    rect li [expr {$x - 0.085}] $ry1 [expr {$rx1 + 0.085}] [expr {$ry1 + 0.17}]
    rect m1 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    mcon_at $x $y
    via1_at $x [expr {$y - 0.5}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.66}] [expr {$x + 0.13}] $y
    lappend drops [list $net $x [expr {$y - 0.5}]]
}

# A switch's gate contacts join on local interconnect and metal 1 in each row, leave past the
# ring's right side on metal 1, and rise on metal 2 to the line above; returns the rail's x
set rises {}
proc gate_rail {g net} {
    global rises
    lassign [dict get $g ring] rx1 ry1 rx2 ry2
    lassign [dict get $g bb] bx1 by1 bx2 by2
    set inner [expr {$rx2 - 0.17}]
    set rail [expr {$bx2 + 0.45}]
    set low 1e9
    foreach row {top bottom} {
        set r [dict get $g $row]
        if {$r eq {}} continue
        lassign $r px1 py1 px2 py2
        set yc [expr {($py1 + $py2) / 2.0}]
        set xm [expr {$inner - 0.255}]
        rect li $px1 $py1 [expr {$xm + 0.085}] $py2
        rect m1 $px1 [expr {$py1 - 0.03}] [expr {$rail + 0.15}] [expr {$py2 + 0.03}]
        rect mcon [expr {$xm - 0.085}] [expr {$yc - 0.085}] [expr {$xm + 0.085}] [expr {$yc + 0.085}]
        set low [expr {min($low, $py1 - 0.03)}]
    }
    set top [expr {$by2 + 0.5}]
    rect m1 [expr {$rail - 0.15}] $low [expr {$rail + 0.15}] [expr {$top + 0.16}]
    via1_at $rail $top
    lappend rises [list $net $rail $top]
    return [expr {$rail + 0.3}]
}

# A diode's finger gates join the strip beside them that carries the gate's net: the even
# strips (common terminal) for a transfer diode, the odd ones (its groups) for a clamp
proc diode_gates {g parity} {
    set strips [dict get $g strips]
    lassign [dict get $g top] px1 py1 px2 py2
    set yc [expr {($py1 + $py2) / 2.0}]
    set cy2 [dict get $g cy2]
    for {set f 0} {$f < [llength $strips] - 1} {incr f} {
        set left [lindex $strips $f]
        set right [lindex $strips [expr {$f + 1}]]
        set centre [expr {($left + $right) / 2.0}]
        set s [expr {$f % 2 == $parity ? $left : $right}]
        rect m1 [expr {min($s, $centre) - 0.115}] [expr {$cy2 - 0.2}] [expr {max($s, $centre) + 0.115}] $yc
    }
}

# Interdigitated diode array: 31 fingers of 0.8 units between 32 strips, the common terminal
# on even strips, the groups on odd strips two fingers each, the base's third finger last.
# G2, G1 and G0 share one centroid; the base's odd finger keeps it off by 4.7 fingers.
set slots {G2 G1 G2 G0 G2 G1 G2 B G2 G1 G2 G0 G2 G1 G2 B}
proc diode_array {k x} {
    global slots
    set base [dev XD${k}B nets]
    lassign $base d g s
    # a transfer diode has its gate on its common terminal (the pump node)
    set transfer [expr {$g eq [lindex [dev XD${k}G0 nets] 0] && $g eq [lindex [dev XD${k}G0 nets] 1]}]
    set common [expr {$transfer ? $d : $s}]
    set group [dict create B [expr {$transfer ? $s : $d}]]
    foreach i {0 1 2} {
        lassign [dev XD${k}G$i nets] gd gg gs
        dict set group G$i [expr {$transfer ? $gs : $gd}]
    }
    set nf [expr {[dev XD${k}B nf] + [dev XD${k}G0 nf] + [dev XD${k}G1 nf] + [dev XD${k}G2 nf]}]
    set wf [expr {double([dev XD${k}B w]) / [dev XD${k}B nf]}]
    set g [place_dev XD$k [dev XD${k}B model] $wf [dev XD${k}B l] $nf $x]
    set nets {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend nets [expr {$i % 2 == 0 ? $common : [dict get $group [lindex $slots [expr {$i / 2}]]]}]
    }
    strip_drops $g $nets
    diode_gates $g [expr {$transfer ? 0 : 1}]
    body_tie $g [lindex $base 3]
    return [lindex [dict get $g bb] 2]
}

# Range diode: one group of eight fingers, its gate on the group (clamp) or common (transfer)
proc range_diode {k x} {
    lassign [dev XD${k}R nets] d g s b
    set transfer [string match AR* $d]
    set common [expr {$transfer ? $d : $s}]
    set own [expr {$transfer ? $s : $d}]
    set nf [dev XD${k}R nf]
    set g [place_dev XD${k}R [dev XD${k}R model] [expr {double([dev XD${k}R w]) / $nf}] [dev XD${k}R l] $nf $x]
    set nets {}
    for {set i 0} {$i <= $nf} {incr i} { lappend nets [expr {$i % 2 == 0 ? $common : $own}] }
    strip_drops $g $nets
    diode_gates $g [expr {$transfer ? 0 : 1}]
    body_tie $g $b
    return [lindex [dict get $g bb] 2]
}

# Switch: drain and source strips alternate, the gate rises to its line
proc switch_dev {name x} {
    lassign [dev $name nets] d gate s b
    set nf [dev $name nf]
    set wf [expr {round(double([dev $name w]) / $nf * 200.0) / 200.0}]
    set g [place_dev $name [dev $name model] $wf [dev $name l] $nf $x]
    set nets {}
    for {set i 0} {$i <= $nf} {incr i} { lappend nets [expr {$i % 2 == 0 ? $d : $s}] }
    strip_drops $g $nets
    body_tie $g $b
    return [gate_rail $g $gate]
}

load multiplier -silent
tech unlock *

# Device row, stage by stage, 1.5 um between guard rings' outer boxes
set gap 1.5
set x 0.0
set stages {}
for {set k 1} {$k <= 8} {incr k} {
    set x0 $x
    set x [expr {[diode_array $k $x] + $gap}]
    foreach i {0 1 2} { set x [expr {[switch_dev XS${k}G$i $x] + $gap}] }
    set x [expr {[range_diode $k $x] + $gap}]
    set x [expr {[switch_dev XS${k}R $x] + $gap}]
    set short [lindex [lsearch -all -inline -glob [dict keys $devices] XK${k}*] 0]
    set x [expr {[switch_dev $short $x] + $gap}]
    lappend stages [list $k $x0 [expr {$x - $gap}]]
}
set row_x1 [expr {$x - $gap}]
select top cell
set row_top [um [lindex [box values] 3]]

# Strip channel below the row: local group tracks first, then the ladder's nets. A track
# reaches only as far as the connections on it, to keep its stray capacitance small.
set pitch 1.2
set local_tracks {G0 G1 G2 DR}
set global_tracks {GND N1 N2 N3 VOUT A1 A2 A3 A4 AR1 AR2 AR3 AR4}
set y -2.5
set track [dict create]
foreach t [concat $local_tracks $global_tracks] {
    dict set track $t $y
    set y [expr {$y - $pitch}]
}
set strip_bottom [expr {$y + $pitch - 0.3}]
proc track_of {net} {
    global track
    if {[dict exists $track $net]} { return [dict get $track $net] }
    if {[regexp {^D\d(G\d)$} $net -> t]} { return [dict get $track $t] }
    if {[regexp {^D\dR$} $net]} { return [dict get $track DR] }
    error "no track for net $net"
}
# Paints a net's track over x1..x2, joined to what it has already, and labels it at its left end
set spans [dict create]
proc track_span {net x1 x2} {
    global spans
    set ty [track_of $net]
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] a b
        set x1 [expr {min($x1, $a)}]
        set x2 [expr {max($x2, $b)}]
    }
    dict set spans $net [list $x1 $x2]
    rect m3 $x1 [expr {$ty - 0.3}] $x2 [expr {$ty + 0.3}]
    name_net $net m3 $x1 [expr {$ty - 0.3}] [expr {$x1 + 0.6}] [expr {$ty + 0.3}]
}
# group tracks: one segment a stage
foreach st $stages {
    lassign $st k sx1 sx2
    foreach net [list D${k}G0 D${k}G1 D${k}G2 D${k}R] { track_span $net $sx1 $sx2 }
}
foreach net $global_tracks {
    set xs [lmap d $drops {expr {[lindex $d 0] eq $net ? [lindex $d 1] : [continue]}}]
    if {$xs ne {}} { track_span $net [expr {[tcl::mathfunc::min {*}$xs] - 1.0}] [expr {[tcl::mathfunc::max {*}$xs] + 1.0}] }
}
foreach d $drops {
    lassign $d net x y
    set ty [track_of $net]
    rect m2 [expr {$x - 0.13}] [expr {$ty - 0.25}] [expr {$x + 0.13}] $y
    via2_at $x $ty
}

# Gate channel above the row
set gate_tracks {B0 B1 B2 BN0 BN1 BN2 R RN RNP}
set y [expr {$row_top + 2.5}]
foreach t $gate_tracks {
    dict set track $t $y
    set y [expr {$y + $pitch}]
}
set gate_top [expr {$y - $pitch + 0.3}]
foreach net $gate_tracks {
    set xs [lmap r $rises {expr {[lindex $r 0] eq $net ? [lindex $r 1] : [continue]}}]
    track_span $net -1.0 [expr {[tcl::mathfunc::max {*}$xs] + 1.0}]
}
foreach r $rises {
    lassign $r net x y
    set ty [dict get $track $net]
    rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$ty + 0.25}]
    via2_at $x $ty
}

# MIM unit arrays. A capacitor's units share one metal 3 bar for the bottom plate and one
# metal 4 bar for the top plate along the edge that faces the channels; the generator joins
# the units of each column
proc mim_cell {nx ny side} {
    set cell mim_${nx}x${ny}_[string map {. p} $side]
    load $cell -silent
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $side
    dict set p l $side
    dict set p nx $nx
    dict set p ny $ny
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
    select top cell
    set capm [found_box {mimcap mimcc} {*}[lmap v [box values] {um $v}]]
    load multiplier -silent
    return [list $cell $capm]
}
# Places the array with its capm's left edge at x and its capm's near edge at y; returns the
# capm box in place
proc mim {nx ny side x y edge} {
    global mim_cells
    set key $nx,$ny,$side
    if {![info exists mim_cells($key)]} { set mim_cells($key) [mim_cell $nx $ny $side] }
    lassign $mim_cells($key) cell capm
    lassign $capm mx1 my1 mx2 my2
    set dx [expr {$x - $mx1}]
    set dy [expr {$edge eq "bottom" ? $y - $my1 : $y - $my2}]
    box values [iu $dx] [iu $dy] [iu $dx] [iu $dy]
    getcell $cell child 0 0 parent [iu $dx] [iu $dy]
    return [list $x [expr {$my1 + $dy}] [expr {$mx2 + $dx}] [expr {$my2 + $dy}]]
}
# Bars along the near edge: metal 3 joins the bottom plates, and a stub from each column's
# edge unit, whose top plate is metal 4, reaches the metal 4 bar beyond it. Returns the bars' y spans.
proc mim_bars {capm nx side edge} {
    lassign $capm mx1 my1 mx2 my2
    set step [expr {$nx > 1 ? ($mx2 - $mx1 - $side) / ($nx - 1) : 0}]
    set sign [expr {$edge eq "bottom" ? -1 : 1}]
    set e [expr {$edge eq "bottom" ? $my1 : $my2}]
    # units' metal 3 reaches 0.2 past the capm and the array's edge 0.8
    set m3 [list [expr {$e + $sign * 0.1}] [expr {$e + $sign * 1.8}]]
    rect m3 [expr {$mx1 - 0.2}] [lindex $m3 0] [expr {$mx2 + 0.2}] [lindex $m3 1]
    set m4 [list [expr {$e + $sign * 2.6}] [expr {$e + $sign * 4.6}]]
    for {set i 0} {$i < $nx} {incr i} {
        set c [expr {$mx1 + $side / 2.0 + $i * $step}]
        rect m4 [expr {$c - 0.26}] [expr {$e - $sign * 0.5}] [expr {$c + 0.26}] [lindex $m4 0]
    }
    rect m4 $mx1 [lindex $m4 0] $mx2 [lindex $m4 1]
    return [list $m3 $m4]
}

# A top plate's metal 4 strap from its bar to its track, 2 um wide, with a row of cuts there
set strap_xs {}
proc strap_free {x} {
    global strap_xs
    foreach other $strap_xs { if {abs($other - $x) < 4.0} { return 0 } }
    return 1
}
proc strap {net x from} {
    global strap_xs
    if {![strap_free $x]} { error "a strap at $x um would meet another" }
    lappend strap_xs $x
    set ty [track_of $net]
    track_span $net [expr {$x - 1.2}] [expr {$x + 1.2}]
    set end [expr {$from > $ty ? $ty - 0.3 : $ty + 0.3}]
    rect m4 [expr {$x - 1.0}] $from [expr {$x + 1.0}] $end
    via3_at $x $ty 0.8
}

# A capacitor from the schematic as a square array of m units of w (the generator draws units
# of at most 30 um), its top plate strapped to its track at the first free place from
# offset um into the array; returns the array's capm box
proc capacitor {name x y edge offset} {
    global bars
    lassign [dev $name nets] top bottom
    set m [dev $name m]
    set n [expr {int(round(sqrt($m)))}]
    if {$n * $n != $m} { error "$name: m = $m is no square array" }
    set side [dev $name w]
    set capm [mim $n $n $side $x $y $edge]
    lassign [mim_bars $capm $n $side $edge] m3 m4
    lassign $capm mx1 my1 mx2 my2
    set sx [expr {$mx1 + $offset}]
    while {![strap_free $sx]} { set sx [expr {$sx + 1.0}] }
    if {$sx > $mx2 - 1.0} { error "$name: no free place for its strap" }
    strap $top $sx [lindex $m4 0]
    dict lappend bars $bottom [list [expr {$mx1 - 0.2}] [expr {$mx2 + 0.2}] {*}$m3]
    return $capm
}

# Row B: range capacitors below the strip channel, their near edge at the top; then row A:
# pump and storage capacitors above the gate channel, their near edge at the bottom
set cap_gap 8.0
set bars {}
set b_edge [expr {$strip_bottom - 8.0}]
set x 0.0
foreach name {XCR1 XCR2 XCR3 XCR4} {
    set x [expr {[lindex [capacitor $name $x $b_edge top 60.0] 2] + $cap_gap}]
}
set a_edge [expr {$gate_top + 8.0}]
set x 0.0
foreach name {XCP1 XCP2 XCP3 XCP4 XCS1 XCS2 XCS3} {
    set x [expr {[lindex [capacitor $name $x $a_edge bottom 10.0] 2] + $cap_gap}]
}
set row_a_x2 [expr {$x - $cap_gap}]

# Bottom plates: the storage capacitors' bar reaches GND through a strap in the gap left of
# each array; the pump and range capacitors' bars join RF along each row, and the rows meet
# on metal 3 left of the channels, where RF is labelled
foreach b [dict get $bars GND] {
    lassign $b bx1 bx2 y1 y2
    rect m3 [expr {$bx1 - 4.0}] $y1 $bx2 $y2
    set sx [expr {$bx1 - 3.0}]
    rect m4 [expr {$sx - 1.0}] [expr {min($y1, $y2)}] [expr {$sx + 1.0}] [expr {max($y1, $y2)}]
    rect via3 [expr {$sx - 0.8}] [expr {min($y1, $y2) + 0.3}] [expr {$sx + 0.8}] [expr {max($y1, $y2) - 0.3}]
    strap GND $sx [expr {min($y1, $y2)}]
}
set rf_x -8.0
set rf_ys {}
foreach b [dict get $bars RF] {
    lassign $b bx1 bx2 y1 y2
    rect m3 $rf_x $y1 [expr {$bx2}] $y2
    lappend rf_ys $y1 $y2
}
rect m3 [expr {$rf_x - 1.0}] [tcl::mathfunc::min {*}$rf_ys] $rf_x [tcl::mathfunc::max {*}$rf_ys]
name_net RF m3 [expr {$rf_x - 1.0}] [tcl::mathfunc::min {*}$rf_ys] $rf_x [expr {[tcl::mathfunc::min {*}$rf_ys] + 1.0}]

gds write $outdir/multiplier.gds
# a contact with no room for its cuts, or any other fault in writing, fails the run
if {[feedback count] > 0} {
    feedback save $outdir/feedback.txt
    puts stderr "multiplier.tcl: [feedback count] faults in writing GDS, listed in $outdir/feedback.txt"
    exit 1
}
puts "multiplier: row [format %.1f $row_x1] um, capacitors to [format %.1f $row_a_x2] um"
quit -noprompt
