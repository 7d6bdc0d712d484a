# himosc_comparator layout
source [file join [file dirname [info script]] rows.tcl]
set prefix cmp

# rows from the bottom: well net, tie, devices as {kind w l left gate right}
# Dummies carry one net on every terminal, so LVS drops them. The pair and the
# mirror are split into fingers in an ABBA row, which LVS merges back.
set rows {
  {VSS ptap {
    {n 1 1 out x1 VSS} {n 1 0.45 VSS stopb f1} {n 1 0.45 f1 o1 x1}
    {n 2 4 VSS VSS VSS} {n 2 4 d1 d1 VSS} {n 2 4 VSS d1 o1} {n 2 4 o1 d1 VSS} {n 2 4 VSS d1 d1} {n 2 4 VSS VSS VSS}
    {n 2 4 nlocal nlocal VSS} {n 2 4 VSS nlocal pbias_local} {n 2 4 pcasc_local nlocal VSS}
    {n 0.5 0.45 VSS stopb stop_local} {n 0.5 0.45 tail stop_local VSS}
  }}
  {tail ntap {
    {p 10 1.2 tail tail tail} {p 10 1.2 d1 inp tail} {p 10 1.2 tail inn o1} {p 10 1.2 o1 inn tail} {p 10 1.2 tail inp d1} {p 10 1.2 tail tail tail}
  }}
  {VDD ntap {
    {p 1 1 out x1 VDD} {p 1 0.45 x1 stopb VDD} {p 1 1 x1 pcasc_local VSS} {p 1 2 x1 pcasc_local w1}
    {p 1 0.45 x1 rng u2} {p 1 2 u2 pcasc_local w2} {p 1 0.45 u2 rngb VSS}
    {p 1 0.45 x1 rng u3} {p 1 2 u3 pcasc_local w3} {p 1 0.45 u3 rngb VSS}
    {p 1 0.45 x1 rng u4} {p 1 2 u4 pcasc_local w4} {p 1 0.45 u4 rngb VSS}
    {p 1 10 w1 pbias_local v1} {p 1 10 v1 pbias_local VDD}
  }}
  {VDD ntap {
    {p 0.5 0.45 w1 stopb VDD} {p 0.5 0.45 VDD stopb w2}
    {p 1 10 w2 pbias_local v2} {p 1 10 v2 pbias_local VDD} {p 1 10 w3 pbias_local v3} {p 1 10 v3 pbias_local VDD}
    {p 1 10 w4 pbias_local v4} {p 1 10 v4 pbias_local VDD}
    {p 0.5 0.45 w3 stopb VDD} {p 0.5 0.45 VDD stopb w4}
  }}
  {VDD ntap {
    {p 0.5 0.45 t1 stopb VDD}
    {p 2 10 VDD pbias m1} {p 2 10 m1 pbias t1} {p 2 2 t1 pcasc tail}
    {p 2 10 VDD pbias m2} {p 2 10 m2 pbias t2} {p 2 2 t2 pcasc c2} {p 1 0.45 c2 rng tail} {p 1 0.45 c2 rngb VSS}
    {p 0.5 0.45 VDD stopb t2}
  }}
  {VDD ntap {
    {p 0.5 0.45 t3 stopb VDD}
    {p 2 10 VDD pbias m3} {p 2 10 m3 pbias t3} {p 2 2 t3 pcasc c3} {p 1 0.45 c3 rng tail} {p 1 0.45 c3 rngb VSS}
    {p 2 10 VDD pbias m4} {p 2 10 m4 pbias t4} {p 2 2 t4 pcasc c4} {p 1 0.45 c4 rng tail} {p 1 0.45 c4 rngb VSS}
    {p 0.5 0.45 VDD stopb t4}
  }}
  {VDD ntap {
    {p 1 10 VDD pbias r1} {p 1 10 r1 pbias r2} {p 1 2 r2 pcasc nlocal} {p 0.5 0.45 VDD stopb r2}
    {p 1 10 VDD pbias_local b1} {p 1 10 b1 pbias_local pbias_local} {p 0.5 0.45 VDD stopb pbias_local}
    {p 0.5 10 VDD pcasc_local k1} {p 0.5 10 k1 pcasc_local pcasc_local} {p 0.5 0.45 VDD stopb pcasc_local}
    {p 0.5 0.45 VDD stopb stop_local}
  }}
}
set ports {inp inn out pbias pcasc rng rngb stopb tail VDD VSS}

# high-impedance nodes, bias lines and the nets that hold still while the clock runs
# A bias line is routed only beside quiet nets, because out and d1 beside nlocal moved the local
# bias copies by over 100 mV at every trip.
set critical_nets {x1 o1 d1}
set bias_nets {pbias pcasc pbias_local pcasc_local nlocal}
set quiet_nets {VDD VSS stopb stop_local rng rngb r1 r2 b1 k1}

# The pair output o1 is the slow node, so it gets no track of its own between the
# rows: its drains are bridged in the pair row and in the mirror row, and one
# Metal2 riser joins both bridges straight down to the gate track of MN3.
set riser o1
proc riser_offset {devices net} {
  set x 0
  foreach device $devices follower [lrange $devices 1 end] {
    set x [expr {$x + [lindex $device 2] + 0.68}]
    if {[lindex $device 5] eq $net && [lindex $follower 3] eq $net} {
      return [expr {$x + $::gap / 2}]
    }
    set x [expr {$x + $::gap}]
  }
  return {}
}

# line up the riser bridges of the mirror row and the pair row
set far 0
set r 0
foreach row $rows {
  set offset($r) [riser_offset [lindex $row 2] $riser]
  if {$offset($r) ne {}} { set far [expr {max($far, $offset($r))}] }
  incr r
}
set r 0
foreach row $rows {
  set start($r) [expr {$offset($r) eq {} ? 0 : $far - $offset($r)}]
  if {$offset($r) ne {}} { lappend riser_rows $r }
  incr r
}
set riser_x [expr {$far - 0.15}]

draw_devices
load himosc_comparator
plan_rows

# keep out away from tail in the first drain channel
# out swings the full supply at a trip and tail carries it to both inputs, so VSS lies between.
set first_drains {out VSS x1 d1 tail stop_local nlocal pbias_local pcasc_local}
if {[lsort $first_drains] ne [lsort $channel(1)]} { error "channel 1 holds $channel(1)" }
set channel(1) $first_drains

stack_rows
place_devices
draw_ties
draw_bridges

# Keep the high-impedance nodes on the spines next to the devices, to save wire capacitance.
# The bias spines follow between VSS and the other quiet spines, and a quiet spine keeps tail
# away from out.
choose_spines [concat {o1 x1 d1 VSS} $bias_nets {VDD stopb stop_local rng tail rngb out}]
draw_stubs
lappend span(0,$riser) $riser_x
draw_tracks

# draw the riser from the gate track of MN3 to the pair row
set bottom $ytrack(0,$riser)
set top [expr {$base([lindex $riser_rows end]) + 0.5}]
foreach r $riser_rows {
  rect via1 $riser_x [expr {$base($r) + 0.2}] [expr {$riser_x + $stub}] [expr {$base($r) + 0.5}]
}
rect metal2 $riser_x $bottom [expr {$riser_x + $stub}] $top
rect via2 $riser_x $bottom [expr {$riser_x + $stub}] [expr {$bottom + $track}]

label_ports

save himosc_comparator
gds write himosc_comparator.gds
quit -noprompt
