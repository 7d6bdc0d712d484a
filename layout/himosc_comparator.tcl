# himosc_comparator layout
drc off
snap internal

proc rect {layer x0 y0 x1 y1} {
  box values ${x0}um ${y0}um ${x1}um ${y1}um
  paint $layer
}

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

# pitches (um)
set gap 1.5
set pitch 1.0
set track 0.3
set stub 0.3

# draw each device size once, gate contact at the bottom only
set kinds {n sg13_hv_nmos p sg13_hv_pmos}
foreach row $rows {
  foreach device [lindex $row 2] {
    lassign $device kind w l
    set name cmp_${kind}_[string map {. p} ${w}_$l]
    if {[info exists drawn($name)]} continue
    set drawn($name) 1
    load $name
    box 0 0 0 0
    set generator [dict get $kinds $kind]
    set params [sg13g2::${generator}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params topc 0
    dict set params botc 1
    sg13g2::${generator}_draw $params
    select top cell
    erase labels
    save $name
  }
}
load himosc_comparator

# count the terminals of every net
foreach row $rows {
  foreach device [lindex $row 2] {
    foreach net [lrange $device 3 5] { incr uses($net) }
  }
}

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

# plan each row: device centres, stubs up (drains and sources), stubs down (gates, tie), bridges
set r 0
foreach row $rows {
  set x $start($r)
  set previous {}
  set up($r) {}
  set down($r) {}
  set bridges($r) {}
  set narrow($r) {}
  set height($r) 0
  set centres($r) {}
  foreach device [lindex $row 2] {
    lassign $device kind w l left gate right
    set half [expr {$l / 2.0 + 0.34}]
    set xc [expr {$x + $half}]
    lappend centres($r) $xc
    set height($r) [expr {max($height($r), $w)}]
    # join a two-terminal net between neighbours on Metal1, without a stub
    if {$previous ne {} && [lindex $previous 0] eq $left} {
      lappend bridges($r) [lindex $previous 1] [expr {$xc - $half}]
      if {min($w, [lindex $previous 2]) < 1} {
        lappend narrow($r) [lindex $previous 1] [expr {$xc - $half}]
      }
    } else {
      lappend up($r) $left [expr {$xc - $half}]
    }
    lappend down($r) $gate [expr {$xc - 0.15}]
    set follower [lindex [lindex $row 2] [expr {[llength $centres($r)]}]]
    if {$follower ne {} && [lindex $follower 3] eq $right && ($uses($right) == 2 || $right eq $riser)} {
      set previous [list $right [expr {$xc + $half}] $w]
    } else {
      set previous {}
      lappend up($r) $right [expr {$xc + $half - 0.3}]
    }
    set x [expr {$xc + $half + $gap}]
  }
  set tie_x($r) [expr {$start($r) - 2.0}]
  lappend down($r) [lindex $row 0] $tie_x($r)
  set right_edge($r) [expr {$x - $gap}]
  incr r
}
set nrows $r

# list the nets of each half channel: channel 2r holds the gates of row r, 2r+1 its drains and sources
proc nets_of {stubs} {
  set nets {}
  foreach {net x} $stubs {
    if {$net ni $nets} { lappend nets $net }
  }
  return $nets
}
for {set r 0} {$r < $nrows} {incr r} {
  set channel([expr {2 * $r}]) [nets_of $down($r)]
  set channel([expr {2 * $r + 1}]) [nets_of $up($r)]
}

# order the channels that hold a bias line
# The critical nodes stay next to the devices, then come the other moving nets, one quiet net,
# the bias lines and the other quiet nets. Without a critical node the bias lines come first.
# Other channels keep their order, because regrouping them put q beside qb and slowed the
# steering edges.
proc by_class {nets} {
  foreach group {critical quiet bias moving} { set $group {} }
  foreach net $nets {
    if {$net in $::critical_nets} {
      lappend critical $net
    } elseif {$net in $::quiet_nets} {
      lappend quiet $net
    } elseif {$net in $::bias_nets} {
      lappend bias $net
    } else {
      lappend moving $net
    }
  }
  if {$bias eq {}} { return $nets }
  if {$critical eq {}} { return [concat $bias $quiet $moving] }
  return [concat $critical $moving [lindex $quiet 0] $bias [lrange $quiet 1 end]]
}
for {set c 0} {$c < 2 * $nrows} {incr c} {
  set channel($c) [by_class $channel($c)]
}

# keep out away from tail in the first drain channel
# out swings the full supply at a trip and tail carries it to both inputs, so VSS lies between.
set first_drains {out VSS x1 d1 tail stop_local nlocal pbias_local pcasc_local}
if {[lsort $first_drains] ne [lsort $channel(1)]} { error "channel 1 holds $channel(1)" }
set channel(1) $first_drains

# stack the rows: gate tracks, tie, devices, drain tracks
set y 0
for {set r 0} {$r < $nrows} {incr r} {
  set gates [llength $channel([expr {2 * $r}])]
  set top_of_gates [expr {$y + $gates * $pitch}]
  set k 0
  foreach net $channel([expr {2 * $r}]) {
    set ytrack([expr {2 * $r}],$net) [expr {$top_of_gates - ($k + 1) * $pitch + ($pitch - $track) / 2}]
    incr k
  }
  set base($r) [expr {$top_of_gates + 3.0}]
  set y [expr {$base($r) + $height($r) + 1.2}]
  set k 0
  foreach net $channel([expr {2 * $r + 1}]) {
    set ytrack([expr {2 * $r + 1}],$net) [expr {$y + $k * $pitch + ($pitch - $track) / 2}]
    incr k
  }
  set y [expr {$y + $k * $pitch + 0.5}]
}

# place the devices
set r 0
foreach row $rows {
  foreach device [lindex $row 2] xc $centres($r) {
    lassign $device kind w l
    set name cmp_${kind}_[string map {. p} ${w}_$l]
    set yo [expr {$base($r) - 0.095 + $w / 2.0}]
    box values ${xc}um ${yo}um ${xc}um ${yo}um
    getcell $name child 0 0
  }
  incr r
}
select clear

# draw the ties and the merged wells
set r 0
foreach row $rows {
  lassign $row well tie
  set yt [expr {$base($r) - 1.5}]
  set x0 $tie_x($r)
  set x1 $right_edge($r)
  if {$tie eq "ptap"} {
    rect hvpsd [expr {$x0 - 0.4}] [expr {$yt - 0.5}] [expr {$x1 + 0.5}] [expr {$yt + 0.5}]
    rect hvpsc [expr {$x0 - 0.1}] [expr {$yt - 0.15}] [expr {$x1 + 0.2}] [expr {$yt + 0.15}]
  } else {
    rect nwell [expr {$x0 - 1.4}] [expr {$yt - 1.5}] [expr {$x1 + 1.5}] [expr {$base($r) + $height($r) + 0.8}]
    rect hvnsd [expr {$x0 - 0.4}] [expr {$yt - 0.5}] [expr {$x1 + 0.5}] [expr {$yt + 0.5}]
    rect hvnsc [expr {$x0 - 0.1}] [expr {$yt - 0.15}] [expr {$x1 + 0.2}] [expr {$yt + 0.15}]
  }
  rect metal1 [expr {$x0 - 0.2}] [expr {$yt - 0.15}] [expr {$x1 + 0.3}] [expr {$yt + 0.15}]
  rect via1 $x0 [expr {$yt - 0.15}] [expr {$x0 + 0.3}] [expr {$yt + 0.15}]
  incr r
}

# join neighbouring drains and sources on Metal1
for {set r 0} {$r < $nrows} {incr r} {
  foreach {x0 x1} $bridges($r) {
    rect metal1 [expr {$x0 - 0.3}] [expr {$base($r) + 0.2}] [expr {$x1 + 0.3}] [expr {$base($r) + 0.5}]
  }
  # Repeat a bridge on Metal2 where a device is under 1 um wide, whose own Metal2 is below M2.d.
  foreach {x0 x1} $narrow($r) {
    rect metal2 [expr {$x0 - 0.3}] [expr {$base($r) + 0.2}] [expr {$x1 + 0.3}] [expr {$base($r) + 0.5}]
  }
}

# find which nets need a spine: those on more than one half channel
set spined {}
for {set c 0} {$c < 2 * $nrows} {incr c} {
  foreach net $channel($c) { lappend where($net) $c }
}
# Keep the high-impedance nodes on the spines next to the devices, to save wire capacitance.
# The bias spines follow between VSS and the other quiet spines, and a quiet spine keeps tail
# away from out.
foreach net [concat {o1 x1 d1 VSS} $bias_nets {VDD stopb stop_local rng tail rngb out} [lsort [array names where]]] {
  if {[info exists where($net)] && [llength $where($net)] > 1 && $net ni $spined} { lappend spined $net }
}
set k 0
foreach net $spined {
  set spine($net) [expr {-4.0 - $k * $pitch}]
  incr k
}

# draw stubs on Metal2, tracks on Metal3, spines on Metal2
# A drain or source stub starts 0.2 um into the device, because on a 0.5 um wide device the
# generator's Metal2 stops 0.03 um under the top of the diffusion.
for {set r 0} {$r < $nrows} {incr r} {
  foreach {c stubs direction} [list [expr {2 * $r}] $down($r) -1 [expr {2 * $r + 1}] $up($r) 1] {
    foreach {net x} $stubs {
      set yt $ytrack($c,$net)
      if {$direction > 0} {
        rect metal2 $x [expr {$base($r) + 0.2}] [expr {$x + $stub}] [expr {$yt + $track}]
      } else {
        set y1 [expr {$base($r) - 0.3}]
        if {$x == $tie_x($r)} { set y1 [expr {$base($r) - 1.35}] }
        rect metal2 $x $yt [expr {$x + $stub}] $y1
      }
      rect via2 $x $yt [expr {$x + $stub}] [expr {$yt + $track}]
      lappend span($c,$net) $x
    }
  }
}
lappend span(0,$riser) $riser_x
foreach key [array names span] {
  lassign [split $key ,] c net
  set xs [lsort -real $span($key)]
  set x0 [lindex $xs 0]
  if {[info exists spine($net)]} { set x0 $spine($net) }
  set yt $ytrack($c,$net)
  rect metal3 $x0 $yt [expr {[lindex $xs end] + $stub}] [expr {$yt + $track}]
  if {[info exists spine($net)]} {
    rect via2 $x0 $yt [expr {$x0 + $stub}] [expr {$yt + $track}]
    lappend rails($net) $yt
  }
}
foreach net $spined {
  set ys [lsort -real $rails($net)]
  rect metal2 $spine($net) [lindex $ys 0] [expr {$spine($net) + $stub}] [expr {[lindex $ys end] + $track}]
}

# draw the riser from the gate track of MN3 to the pair row
set bottom $ytrack(0,$riser)
set top [expr {$base([lindex $riser_rows end]) + 0.5}]
foreach r $riser_rows {
  rect via1 $riser_x [expr {$base($r) + 0.2}] [expr {$riser_x + $stub}] [expr {$base($r) + 0.5}]
}
rect metal2 $riser_x $bottom [expr {$riser_x + $stub}] $top
rect via2 $riser_x $bottom [expr {$riser_x + $stub}] [expr {$bottom + $track}]

# label the ports on their first track
set n 1
foreach net $ports {
  set c [lindex $where($net) 0]
  set yt $ytrack($c,$net)
  set x0 [lindex [lsort -real $span($c,$net)] 0]
  box values ${x0}um ${yt}um [expr {$x0 + $stub}]um [expr {$yt + $track}]um
  label $net c metal3
  port make $n
  incr n
}

save himosc_comparator
gds write himosc_comparator.gds
quit -noprompt
