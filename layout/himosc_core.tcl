# himosc_core layout
drc off
snap internal

# The cells keep their own GDS: readonly writes them back unchanged.
gds readonly true
foreach cell {himosc_tcap himosc_charge himosc_comparator} {
  gds read ../$cell.gds
}

# instances: orientation and the block position of their own origin (um), the block's size, and
# the vcap branch's place in the 1 um gap between the comparators and the charge cell
# The comparators are mirror images about the vcap trunk, their input rows facing it. The
# charge cell's vcap track lies on the trunk, and the capacitor sits under the charge cell with
# its vcap bus at the gap between the columns. Room for the trim array is left to its right.
set inst(tcap) {himosc_tcap 270 151.29 6.12}
set inst(cmph) {himosc_comparator {} 22 135.35}
set inst(cmpl) {himosc_comparator v 22 135.05}
set height 270.4
set gap 110.15
set axis 135.05

proc rect {layer x0 y0 x1 y1} {
  box values ${x0}um ${y0}um ${x1}um ${y1}um
  paint $layer
}

# map a point of an instance into the block
proc at {name x y} {
  lassign $::inst($name) cell orient dx dy
  switch -- $orient {
    v { return [list [expr {$x + $dx}] [expr {$dy - $y}]] }
    270 { return [list [expr {$dx - $y}] [expr {$dy + $x}]] }
    default { return [list [expr {$x + $dx}] [expr {$y + $dy}]] }
  }
}

# map a rectangle of an instance into the block
proc area {name x0 y0 x1 y1} {
  lassign [at $name $x0 $y0] ax ay
  lassign [at $name $x1 $y1] bx by
  return [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
}

# drop vias onto a 0.3 um track of an instance at its own point, up to Metal4 or Metal5
# A Metal4 pad between stacked vias is drawn 0.5 um long along the track, to meet M4.d.
proc land {name x y {top metal4}} {
  set box [area $name $x $y [expr {$x + 0.3}] [expr {$y + 0.3}]]
  rect via3 {*}$box
  if {$top eq "metal5"} {
    rect metal4 {*}[area $name [expr {$x - 0.1}] $y [expr {$x + 0.4}] [expr {$y + 0.3}]]
    rect via4 {*}$box
  }
  return $box
}

# drop a via4 onto a charge cell port, the top of one of its Metal4 columns
proc charge_landing {net} {
  set box [area charge {*}$::charge_port($net)]
  rect via4 {*}$box
  return $box
}

# run a line from a landing out to x, or up or down to y
proc across {layer box x} {
  lassign $box x0 y0 x1 y1
  rect $layer [expr {min($x0, $x)}] $y0 [expr {max($x1, $x)}] $y1
}
proc along {layer box y} {
  lassign $box x0 y0 x1 y1
  rect $layer $x0 [expr {min($y0, $y)}] $x1 [expr {max($y1, $y)}]
}

# label a port on the edge end of its wire
proc pin {net layer box} {
  box values {*}[lmap value $box {format %gum $value}]
  label $net c $layer
  port make [expr {[lsearch $::ports $net] + 1}]
}
proc edge_box {box side} {
  lassign $box x0 y0 x1 y1
  switch -- $side {
    left { return [list 0 $y0 0.3 $y1] }
    right { return [list [expr {$::width - 0.3}] $y0 $::width $y1] }
    top { return [list $x0 [expr {$::height - 0.3}] $x1 $::height] }
    bottom { return [list $x0 0 $x1 0.3] }
  }
}
set ports {vcap vth vtl S R q qb pbias pcasc nbias ncasc rng rngb stop stopb tail_h tail_l VDD VSS}

# port boxes of the charge cell, which its planner puts on the tops of its Metal4 columns
proc port_box {cell net} {
  load $cell
  box 0 0 0 0
  findlabel $net
  return [box_um]
}
proc box_um {} {
  set saved [units]
  units microns
  set values [box values]
  units {*}$saved
  return $values
}
foreach net {vcap q qb pbias pcasc nbias ncasc rngb stop VDD VSS} {
  set charge_port($net) [port_box himosc_charge $net]
}
load himosc_charge
select top cell
set charge_extent [box_um]

# the charge cell right of the comparators' column, its vcap port on the trunk's axis
set charge_x [expr {$gap + 1.85 - [lindex $charge_extent 0]}]
set charge_y [expr {$axis - [lindex $charge_port(vcap) 1]}]
set inst(charge) [list himosc_charge {} $charge_x $charge_y]
set width [expr {ceil(($charge_x + [lindex $charge_extent 2] + 1.0) * 10) / 10.0}]

# place the cells
load himosc_core
foreach name {tcap charge cmph cmpl} {
  lassign $inst($name) cell orient dx dy
  box values ${dx}um ${dy}um ${dx}um ${dy}um
  getcell $cell {*}$orient child 0 0
}
select clear

# vcap: one Metal4 bar through both comparator inputs, the Metal5 trunk along the axis to the
# charge cell's vcap track, and a Metal4 branch down the gap between the columns to the
# capacitor's bus and the bottom edge
# The bar runs the same length into each comparator, although the H input (inp) lies 1 um
# farther from the axis than the L input (inn), so that both inputs see the same wire.
set input_h [land cmph 26.08 24.05]
set input_l [land cmpl 26.08 23.05]
set bar [list [lindex $input_h 0] [lindex [area cmpl 0 24.35 0 24.35] 1] [lindex $input_h 2] [lindex $input_h 3]]
rect metal4 {*}$bar
set cap_track [charge_landing vcap]
set trunk [list [lindex $bar 0] [lindex $cap_track 1] [lindex $cap_track 2] [lindex $cap_track 3]]
rect metal5 {*}$trunk
rect via4 [lindex $bar 0] [lindex $trunk 1] [lindex $bar 2] [lindex $trunk 3]
set branch [list $gap 0 [expr {$gap + 0.3}] [lindex $trunk 3]]
rect metal4 {*}$branch
rect via4 $gap [lindex $trunk 1] [expr {$gap + 0.3}] [lindex $trunk 3]
foreach y {10 25 40} {
  rect via3 $gap $y [expr {$gap + 0.3}] [expr {$y + 0.3}]
}
pin vcap metal4 [edge_box $branch bottom]

# thresholds: Metal5 from each comparator's threshold input to the left edge, between VSS shields
set threshold_h [land cmph 25.3 23.05 metal5]
set threshold_l [land cmpl 22.0 24.05 metal5]
across metal5 $threshold_h 0
across metal5 $threshold_l 0
pin vth metal5 [edge_box $threshold_h left]
pin vtl metal5 [edge_box $threshold_l left]
set shields {}
foreach line [list $threshold_h $threshold_l] {
  lassign $line x0 y0 x1 y1
  foreach offset {-1 1} {
    set shield [list 0 [expr {$y0 + $offset}] 42.5 [expr {$y1 + $offset}]]
    rect metal5 {*}$shield
    lappend shields $shield
  }
}

# comparator outputs and tails: their Metal3 tracks carried on to the left edge
foreach {name output tail} {cmph R tail_h cmpl S tail_l} {
  set track [area $name -22 13.55 -18 13.85]
  rect metal3 {*}$track
  pin $output metal3 [edge_box $track left]
  set track [area $name -22 17.55 -16 17.85]
  rect metal3 {*}$track
  pin $tail metal3 [edge_box $track left]
}

# shared comparator nets: a Metal4 rail up each comparator's spine channel, between the
# Metal2 spines, from the L comparator's track to the top edge
# net, its spine in the comparator, and the track that each comparator lands on
set rails {
  VSS -6 1.35 pbias -7 85.15 pcasc -8 84.15 VDD -12 42.75
  stopb -13 3.35 rng -15 44.75 rngb -17 43.75
}
foreach {net spine track} $rails {
  set x [expr {$spine + 0.5}]
  set low [land cmpl $x $track]
  set high [land cmph $x $track]
  set rail($net) [list [lindex $low 0] [lindex $low 1] [lindex $low 2] $height]
  rect metal4 {*}$rail($net)
  pin $net metal4 [edge_box $rail($net) top]
}

# extend the VSS rail down past the lowest shield to the capacitor's tie, and tie the shields to it
set capacitor_tie 60.0
lassign $rail(VSS) x0 y0 x1 y1
set y0 $capacitor_tie
set rail(VSS) [list $x0 $y0 $x1 $y1]
rect metal4 {*}$rail(VSS)
foreach shield $shields {
  rect via4 $x0 [lindex $shield 1] $x1 [lindex $shield 3]
}

# shared nets into the charge cell: Metal5 from the comparators' rail to the charge cell's port
foreach net {VSS VDD pcasc pbias rngb} {
  set landing [charge_landing $net]
  lassign $rail($net) x0 y0 x1 y1
  rect metal5 $x0 [lindex $landing 1] [lindex $landing 2] [lindex $landing 3]
  rect via4 $x0 [lindex $landing 1] $x1 [lindex $landing 3]
}

# the capacitor's VSS bus: Metal5 from the VSS rail under the charge cell, then Metal4 down the bus
set tie_x 191.78
rect metal5 [lindex $rail(VSS) 0] $capacitor_tie [expr {$tie_x + 0.3}] [expr {$capacitor_tie + 0.3}]
rect via4 [lindex $rail(VSS) 0] $capacitor_tie [lindex $rail(VSS) 2] [expr {$capacitor_tie + 0.3}]
rect via4 $tie_x $capacitor_tie [expr {$tie_x + 0.3}] [expr {$capacitor_tie + 0.3}]
rect metal4 $tie_x 10 [expr {$tie_x + 0.3}] [expr {$capacitor_tie + 0.3}]
foreach y {10 25 40} {
  rect via3 $tie_x $y [expr {$tie_x + 0.3}] [expr {$y + 0.3}]
}

# charge cell ports to the right edge on Metal5, and the sink bias lines to the left edge
foreach net {nbias ncasc} {
  set landing [charge_landing $net]
  across metal5 $landing 0
  pin $net metal5 [edge_box $landing left]
}
foreach net {q qb stop} {
  set landing [charge_landing $net]
  across metal5 $landing $width
  pin $net metal5 [edge_box $landing right]
}

save himosc_core
gds write himosc_core.gds
quit -noprompt
