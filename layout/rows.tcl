# row planner of the drawn cells
drc off
snap internal

# A cell script sources this file, then sets prefix, rows, ports, critical_nets, bias_nets and
# quiet_nets, and calls the steps below in order.

# pitches (um)
set gap 1.5
set pitch 1.0
set track 0.3
set stub 0.3

# per-cell settings
# A riser net is bridged along its row whatever its terminal count, and the cell draws the riser
# itself. A cell can also move row r right by start(r) um.
set riser {}

source [file join [file dirname [info script]] devices.tcl]

# list the nets of a half channel in the order of their stubs
proc nets_of {stubs} {
  set nets {}
  foreach {net x} $stubs {
    if {$net ni $nets} { lappend nets $net }
  }
  return $nets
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

# plan each row: device centres, stubs up (drains and sources), stubs down (gates, tie), bridges
# Channel 2r then holds the gates of row r and channel 2r+1 its drains and sources.
proc plan_rows {} {
  global rows riser gap uses start nrows channel
  global up down bridges narrow height centres tie_x right_edge

  # count the terminals of every net
  foreach row $rows {
    foreach device [lindex $row 2] {
      foreach net [lrange $device 3 5] { incr uses($net) }
    }
  }

  set r 0
  foreach row $rows {
    set x [expr {[info exists start($r)] ? $start($r) : 0}]
    set tie_x($r) [expr {$x - 2.0}]
    set previous {}
    set up($r) {}
    set down($r) {}
    set bridges($r) {}
    set narrow($r) {}
    set height($r) 0
    set centres($r) {}
    set devices [lindex $row 2]
    foreach device $devices {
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
      set follower [lindex $devices [llength $centres($r)]]
      if {$follower ne {} && [lindex $follower 3] eq $right && ($uses($right) == 2 || $right eq $riser)} {
        set previous [list $right [expr {$xc + $half}] $w]
      } else {
        set previous {}
        lappend up($r) $right [expr {$xc + $half - 0.3}]
      }
      set x [expr {$xc + $half + $gap}]
    }
    lappend down($r) [lindex $row 0] $tie_x($r)
    set right_edge($r) [expr {$x - $gap}]
    incr r
  }
  set nrows $r

  for {set r 0} {$r < $nrows} {incr r} {
    set channel([expr {2 * $r}]) [nets_of $down($r)]
    set channel([expr {2 * $r + 1}]) [nets_of $up($r)]
  }
  for {set c 0} {$c < 2 * $nrows} {incr c} {
    set channel($c) [by_class $channel($c)]
  }
}

# stack the rows: gate tracks, tie, devices, drain tracks
proc stack_rows {} {
  global nrows channel pitch track height base ytrack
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
}

# place the devices
proc place_devices {} {
  global rows centres base
  set r 0
  foreach row $rows {
    foreach device [lindex $row 2] xc $centres($r) {
      set w [lindex $device 1]
      set yo [expr {$base($r) - 0.095 + $w / 2.0}]
      box values ${xc}um ${yo}um ${xc}um ${yo}um
      getcell [device_cell $device] child 0 0
    }
    incr r
  }
  select clear
}

# draw the ties and the wells
proc draw_ties {} {
  global rows base height tie_x right_edge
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
}

# join neighbouring drains and sources on Metal1
# A bridge is repeated on Metal2 where a device is under 1 um wide, because that device's own
# Metal2 is below M2.d.
proc draw_bridges {} {
  global nrows bridges narrow base
  for {set r 0} {$r < $nrows} {incr r} {
    foreach {x0 x1} $bridges($r) {
      rect metal1 [expr {$x0 - 0.3}] [expr {$base($r) + 0.2}] [expr {$x1 + 0.3}] [expr {$base($r) + 0.5}]
    }
    foreach {x0 x1} $narrow($r) {
      rect metal2 [expr {$x0 - 0.3}] [expr {$base($r) + 0.2}] [expr {$x1 + 0.3}] [expr {$base($r) + 0.5}]
    }
  }
}

# give a spine to every net on more than one half channel
# The spines go left of the rows in the order given, and then in name order.
proc choose_spines {order} {
  global nrows channel pitch where spined spine
  set spined {}
  for {set c 0} {$c < 2 * $nrows} {incr c} {
    foreach net $channel($c) { lappend where($net) $c }
  }
  foreach net [concat $order [lsort [array names where]]] {
    if {[info exists where($net)] && [llength $where($net)] > 1 && $net ni $spined} { lappend spined $net }
  }
  set k 0
  foreach net $spined {
    set spine($net) [expr {-4.0 - $k * $pitch}]
    incr k
  }
}

# draw the stubs on Metal2 and their vias to the tracks
# A drain or source stub starts 0.2 um into the device, because on a 0.5 um wide device the
# generator's Metal2 stops 0.03 um under the top of the diffusion.
proc draw_stubs {} {
  global nrows down up ytrack base tie_x stub track span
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
}

# draw the tracks on Metal3 and the spines on Metal2
proc draw_tracks {} {
  global span spine spined ytrack stub track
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
}

# label the ports on their first track
proc label_ports {} {
  global ports where ytrack span stub track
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
}
