# compact row planner
drc off
snap internal

# A cell script sources this file, sets prefix, rows, ports, bias_nets and switching_nets, and
# calls plan_cell, then draw_cell. Every row carries its wiring over its own devices: the gates on
# one Metal3 track along the gate contacts, the drains and sources on Metal3 tracks over the
# channels, and the nets that leave a row on Metal4 columns over the cell. Only what does not fit
# goes to a channel between rows, on Metal2 stubs.

# pitches (um)
set gap 1.5
set pitch 0.55
set track 0.3
set clear 0.25

# Metal3 track offsets from the bottom of a row's diffusion
set gate_y -0.37
set slot_y 0.15
set channel_y -0.92

# per-cell settings: preferred Metal4 column of a net (um), how far a port's column rises past
# its top track (um, within its top row), and where columns may start
array set prefer {}
array set raise {}
set column_origin 0

source [file join [file dirname [info script]] devices.tcl]

# class of a net for the neighbour rule: bias lines never run beside switching nets
proc net_class {net} {
  if {$net in $::bias_nets} { return bias }
  if {$net in $::switching_nets} { return switching }
  return quiet
}
proc clash {a b} {
  expr {[lsort [list [net_class $a] [net_class $b]]] eq {bias switching}}
}

# place the devices of every row, find the bridges and list the terminals
# A device may give the x of its left diffusion edge as a seventh item, to line it up with the
# row above. A terminal is {net kind x over}: kind sd, gate or tie, x the left edge of its 0.3 um
# pad, and over 1 where it can reach the tracks over the row. A drain or source rises on Metal2
# over its own contact column, and a gate of 1 um or longer over its channel, between the
# columns. A gate tied to its own drain or source (a dummy or a diode) is joined to it on Metal2
# in the device.
proc place_rows {} {
  global rows gap nrows xc wide bridges narrow jumpers stems patches terminals tie_x right_edge start uses
  foreach row $rows {
    foreach device [lindex $row 2] {
      foreach net [lrange $device 3 5] { incr uses($net) }
    }
  }
  set r 0
  foreach row $rows {
    set x [expr {[info exists start($r)] ? $start($r) : 0}]
    set devices [lindex $row 2]
    set first [lindex [lindex $devices 0] 6]
    if {$first ne {}} { set x $first }
    set tie_x($r) [expr {$x - 2.0}]
    set wide($r) 0
    set bridges($r) {}
    set narrow($r) {}
    set jumpers($r) {}
    set stems($r) {}
    set patches($r) {}
    set terminals($r) [list [list [lindex $row 0] tie $tie_x($r) 1]]
    set xc($r) {}
    set previous {}
    foreach device $devices {
      lassign $device kind w l left gate right at
      if {$at ne {}} {
        if {$at < $x - 1e-6} { error "row $r: device $device overlaps its left neighbour" }
        if {$at > $x + 1e-6} { set previous {} }
        set x $at
      }
      set half [expr {$l / 2.0 + 0.34}]
      set centre [expr {$x + $half}]
      lappend xc($r) $centre
      set wide($r) [expr {max($wide($r), $w)}]
      if {$previous ne {} && [lindex $previous 0] eq $left} {
        lappend bridges($r) [lindex $previous 1] [expr {$centre - $half}]
        if {min($w, [lindex $previous 2]) < 1} {
          lappend narrow($r) [lindex $previous 1] [expr {$centre - $half}]
        }
      }
      if {$w < 0.5} { lappend patches($r) [expr {$centre - $half}] [expr {$centre + $half - 0.3}] }
      lappend terminals($r) [list $left sd [expr {$centre - $half}] 1]
      if {$gate eq $left} {
        lappend jumpers($r) [expr {$centre - $half + 0.05}] [expr {$centre - $half + 0.6}]
      } elseif {$gate eq $right} {
        lappend jumpers($r) [expr {$centre + $half - 0.6}] [expr {$centre + $half - 0.05}]
      } else {
        set pad [expr {min(0.15, $l / 2.0 - 0.11)}]
        lappend terminals($r) [list $gate gate [expr {$centre - $pad}] [expr {$l >= 1}] [expr {2 * $pad}]]
        if {$l < 1} { lappend stems($r) [expr {$centre - $pad}] [expr {$centre + $pad}] }
      }
      lappend terminals($r) [list $right sd [expr {$centre + $half - 0.3}] 1]
      set previous [list $right [expr {$centre + $half}] $w]
      set x [expr {$centre + $half + $gap}]
    }
    set right_edge($r) [expr {$x - $gap}]
    incr r
  }
  set nrows $r
}

# drop the terminals of nets that a bridge alone joins
proc drop_bridged {} {
  global nrows terminals bridges
  for {set r 0} {$r < $nrows} {incr r} {
    foreach terminal $terminals($r) { incr count([lindex $terminal 0]) }
  }
  for {set r 0} {$r < $nrows} {incr r} {
    set pairs {}
    foreach {x0 x1} $bridges($r) { lappend pairs [format %.4f [expr {$x0 - 0.3}]] [format %.4f $x1] }
    set kept {}
    foreach terminal $terminals($r) {
      lassign $terminal net kind x
      if {$kind eq "sd" && $count($net) == 2 && [format %.4f $x] in $pairs} continue
      lappend kept $terminal
    }
    set terminals($r) $kept
  }
}

# group the terminals into segments, one per net, row and kind (gates apart from the rest)
proc make_segments {} {
  global nrows terminals segments net_segments ports
  set segments {}
  for {set r 0} {$r < $nrows} {incr r} {
    foreach terminal $terminals($r) {
      lassign $terminal net kind
      set group [expr {$kind eq "gate" ? "gate" : "sd"}]
      lappend members($r,$net,$group) $terminal
    }
  }
  foreach key [lsort -dictionary [array names members]] {
    lassign [split $key ,] r net group
    set id [llength $segments]
    lappend segments [dict create row $r net $net group $group terminals $members($key)]
    lappend net_segments($net) $id
  }
}

# choose a Metal4 column for every net with more than one segment, and for every port
proc choose_columns {} {
  global segments net_segments column ports prefer pitch column_origin taken
  array unset taken
  set nets {}
  foreach net [lsort [array names net_segments]] {
    if {[llength $net_segments($net)] > 1 || $net in $ports} { lappend nets $net }
  }
  # the widest spans first, so that the long columns get their places
  set order {}
  foreach net $nets {
    set rows_of {}
    set xs {}
    foreach id $net_segments($net) {
      lappend rows_of [dict get [lindex $segments $id] row]
      foreach terminal [dict get [lindex $segments $id] terminals] { lappend xs [lindex $terminal 2] }
    }
    set low [tcl::mathfunc::min {*}$rows_of]
    set high [tcl::mathfunc::max {*}$rows_of]
    set middle [best_column $net]
    if {[info exists prefer($net)]} { set middle $prefer($net) }
    lappend order [list $net $low $high $middle]
  }
  foreach item [lsort -command by_span $order] {
    lassign $item net low high middle
    set want [expr {int(round(($middle - $column_origin) / $pitch))}]
    for {set step 0} {$step < 2000} {incr step} {
      set c [expr {$want + (($step % 2) ? -($step + 1) / 2 : $step / 2)}]
      if {[column_free $c $low $high $net]} break
    }
    set column($net) [expr {$column_origin + $c * $pitch}]
    for {set r $low} {$r <= $high} {incr r} { lappend taken($c,$r) $net }
  }
}
# the x that adds the least Metal3 to the net's segments, each an interval of its terminals
proc best_column {net} {
  global segments net_segments
  set spans {}
  foreach id $net_segments($net) {
    set xs {}
    foreach terminal [dict get [lindex $segments $id] terminals] { lappend xs [lindex $terminal 2] }
    lappend spans [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
  }
  set best {}
  foreach span $spans {
    foreach x $span {
      set cost 0
      foreach other $spans {
        lassign $other a b
        set cost [expr {$cost + max(0, $a - $x, $x - $b)}]
      }
      if {$best eq {} || $cost < [lindex $best 1] - 1e-6} { set best [list $x $cost] }
    }
  }
  return [lindex $best 0]
}

proc by_span {a b} {
  set sa [expr {[lindex $a 2] - [lindex $a 1]}]
  set sb [expr {[lindex $b 2] - [lindex $b 1]}]
  if {$sa != $sb} { return [expr {$sb - $sa}] }
  return [expr {[lindex $a 3] < [lindex $b 3] ? -1 : 1}]
}
proc column_free {c low high net} {
  global taken
  for {set r $low} {$r <= $high} {incr r} {
    if {[info exists taken($c,$r)]} { return 0 }
    foreach side {-1 1} {
      set key [expr {$c + $side}],$r
      if {![info exists taken($key)]} continue
      foreach other $taken($key) { if {[clash $net $other]} { return 0 } }
    }
  }
  return 1
}

# give each segment its extent and a track: over the devices first, then the channel
# Tracks of a row, bottom up: channel tracks below the gate track (gap r-1), the gate track, then
# the tracks over the channels (slot k). Gap r holds the channel between row r and row r+1.
proc assign_tracks {seed} {
  global segments nrows column track_of used gap_tracks pitch clear
  global stubs stems
  array unset used
  array unset stubs
  for {set r 0} {$r < $nrows} {incr r} { set gap_tracks($r) 0 }
  set gap_tracks(-1) 0
  if {$seed > 0} { expr {srand($seed)} }

  # the Metal2 stems under short gates reach into the first channel track below their row
  for {set r 0} {$r < $nrows} {incr r} {
    foreach {x0 x1} $stems($r) { lappend stubs([expr {$r - 1}]) [list $x0 down 0] }
  }
  for {set r 0} {$r < $nrows} {incr r} {
    set list {}
    set id 0
    foreach segment $segments {
      if {[dict get $segment row] == $r} {
        set xs {}
        foreach terminal [dict get $segment terminals] { lappend xs [lindex $terminal 2] }
        set net [dict get $segment net]
        if {[info exists column($net)]} { lappend xs $column($net) }
        set x0 [tcl::mathfunc::min {*}$xs]
        set x1 [expr {max([tcl::mathfunc::max {*}$xs] + 0.3, $x0 + 0.6)}]
        lset segments $id [dict replace $segment x0 $x0 x1 $x1]
        lappend list [list $id $x0]
      }
      incr id
    }
    # the gates of short devices first, which have the fewest tracks to choose from, then the
    # longest segments
    set ranked {}
    foreach item $list {
      set segment [lindex $segments [lindex $item 0]]
      set over 1
      foreach terminal [dict get $segment terminals] { set over [expr {$over && [lindex $terminal 3]}] }
      set rank [expr {($over ? 0 : 1000) + ([dict get $segment x1] - [dict get $segment x0]) * ($seed > 0 ? 0.2 + rand() : 1)}]
      lappend ranked [list [lindex $item 0] $rank]
    }
    foreach item [lsort -real -decreasing -index 1 $ranked] {
      set id [lindex $item 0]
      set segment [lindex $segments $id]
      set net [dict get $segment net]
      set x0 [dict get $segment x0]
      set x1 [dict get $segment x1]
      set over 1
      foreach terminal [dict get $segment terminals] { set over [expr {$over && [lindex $terminal 3]}] }
      set slots {}
      if {$over} {
        for {set k 0} {$k <= [row_reach $r]} {incr k} { lappend slots "s $r $k" }
      }
      # switching nets take the tracks over the row from the top down, away from the bias lines on
      # the gate track
      if {[net_class $net] eq "switching"} { set slots [lreverse $slots] }
      if {[dict get $segment group] eq "gate"} {
        set choices [concat [list "g $r"] $slots]
        for {set j 0} {$j < 12} {incr j} { lappend choices "c [expr {$r - 1}] $j" }
      } else {
        set choices $slots
        for {set j 0} {$j < 12} {incr j} { lappend choices "c $r $j" }
      }
      set placed 0
      foreach choice $choices {
        if {[track_free $choice $x0 $x1 $net] && [stubs_free $choice $segment]} {
          lappend used($choice) [list $x0 $x1 $net]
          add_stubs $choice $segment
          lset segments $id [dict replace $segment track $choice]
          if {[lindex $choice 0] eq "c"} {
            set g [lindex $choice 1]
            set gap_tracks($g) [expr {max($gap_tracks($g), [lindex $choice 2] + 1)}]
          }
          set placed 1
          break
        }
      }
      if {!$placed} { return -1 }
    }
  }
  # cost: how far the worst channel passes the height of the lowest row that it serves, then the
  # tracks in all channels
  set excess 0
  set total 0
  for {set g -1} {$g < $nrows} {incr g} {
    if {$gap_tracks($g) == 0} continue
    set excess [expr {max($excess, $pitch * $gap_tracks($g) - [channel_limit $g])}]
    incr total $gap_tracks($g)
  }
  return [expr {$excess * 1000 + $total}]
}

# Metal2 stubs into a channel: upward ones from the drains of the row below, downward ones from
# the gates of the row above. Two stubs that share x cross if the downward one reaches a track at
# or under the upward one's.
proc segment_stubs {choice segment} {
  lassign $choice kind g j
  if {$kind ne "c"} { return {} }
  set stubs {}
  foreach terminal [dict get $segment terminals] {
    lassign $terminal net type x
    if {$type eq "sd"} { lappend stubs [list $x up $j] }
    if {$type eq "gate"} { lappend stubs [list $x down $j] }
  }
  return $stubs
}
proc stubs_free {choice segment} {
  global stubs clear
  set g [lindex $choice 1]
  if {![info exists stubs($g)]} { return 1 }
  foreach new [segment_stubs $choice $segment] {
    lassign $new x dir j
    foreach old $stubs($g) {
      lassign $old xo diro jo
      if {$dir eq $diro || abs($x - $xo) >= 0.3 + $clear} continue
      if {($dir eq "up" && $jo >= $j) || ($dir eq "down" && $j >= $jo)} { return 0 }
    }
  }
  return 1
}
proc add_stubs {choice segment} {
  global stubs
  foreach new [segment_stubs $choice $segment] { lappend stubs([lindex $choice 1]) $new }
}

# highest track over a row's channels
proc row_reach {r} {
  expr {max(0, int(floor(($::wide($r) - 0.28) / $::pitch + 1e-9)))}
}

# neighbours of a track in height order
proc track_neighbours {choice} {
  lassign $choice kind r k
  switch -- $kind {
    g { return [list "s $r 0" "c [expr {$r - 1}] 0"] }
    s { return [list "s $r [expr {$k + 1}]" [expr {$k == 0 ? "g $r" : "s $r [expr {$k - 1}]"}]] }
    c { return [list "c $r [expr {$k + 1}]" [expr {$k == 0 ? "g [expr {$r + 1}]" : "c $r [expr {$k - 1}]"}]] }
  }
}
proc track_free {choice x0 x1 net} {
  global used clear
  if {[info exists used($choice)]} {
    foreach item $used($choice) {
      lassign $item a b
      if {$x0 < $b + $clear && $a < $x1 + $clear} { return 0 }
    }
  }
  foreach neighbour [track_neighbours $choice] {
    if {![info exists used($neighbour)]} continue
    foreach item $used($neighbour) {
      lassign $item a b other
      if {$x0 < $b && $a < $x1 && [clash $net $other]} { return 0 }
    }
  }
  return 1
}

# stack the rows: each row's diffusion bottom (base), above the channel of the gap below it
proc stack_rows {} {
  global rows nrows base wide gap_tracks used pitch channel_y slot_y
  set y 0
  for {set r 0} {$r < $nrows} {incr r} {
    if {$r == 0} {
      set base(0) [expr {2.0 + $pitch * $gap_tracks(-1)}]
      continue
    }
    set below [expr {$r - 1}]
    set top_slot -1
    foreach key [array names used "s $below *"] { set top_slot [expr {max($top_slot, [lindex $key 2])}] }
    set below_top [expr {$base($below) + max($wide($below) + 0.12, $slot_y + $pitch * $top_slot + 0.3)}]
    set need [expr {$below_top + 0.25 - $channel_y + $pitch * max(0, $gap_tracks($below) - 1) + 0.3}]
    set need [expr {max($need, $base($below) + $wide($below) + 2.6)}]
    # an n-well edge between the rows: N+ diffusion or another well keeps its distance
    if {[lindex [lindex $rows $r] 0] ne [lindex [lindex $rows $below] 0]} {
      set need [expr {max($need, $base($below) + $wide($below) + 4.5)}]
    }
    set base($r) $need
  }

  # a channel over the top row stands under an empty row above it
  set top [expr {$nrows - 1}]
  set base($nrows) [expr {$base($top) + max($wide($top) + 0.12, $slot_y + $pitch * [row_reach $top] + 0.3) \
    + 0.25 - $channel_y + $pitch * max(0, $gap_tracks($top) - 1) + 0.3}]
}

# height of a track
proc track_y {choice} {
  lassign $choice kind r k
  switch -- $kind {
    g { return [expr {$::base($r) + $::gate_y}] }
    s { return [expr {$::base($r) + $::slot_y + $::pitch * $k}] }
    c { return [expr {$::base([expr {$r + 1}]) + $::channel_y - $::pitch * $k}] }
  }
}

# height of the lowest row whose terminals reach into the channel above row g
proc channel_limit {g} {
  global used segments wide
  set limit 1e9
  foreach key [array names used "c $g *"] {
    foreach item $used($key) {
      foreach segment $segments {
        if {[dict exists $segment track] && [dict get $segment track] eq $key && [dict get $segment net] eq [lindex $item 2]} {
          set limit [expr {min($limit, $wide([dict get $segment row]))}]
        }
      }
    }
  }
  return $limit
}

# Try the track assignment in several orders, fixed seeds after the first, and keep the one whose
# channels pass their rows' heights least.
proc plan_cell {{tries 200}} {
  place_rows
  drop_bridged
  make_segments
  choose_columns
  set best {}
  for {set seed 0} {$seed < $tries} {incr seed} {
    set cost [assign_tracks $seed]
    if {$cost >= 0 && ($best eq {} || $cost < [lindex $best 1])} { set best [list $seed $cost] }
  }
  if {$best eq {}} { error "no track assignment found in $tries orders" }
  assign_tracks [lindex $best 0]
  puts "tracks: order [lindex $best 0], cost [lindex $best 1]"
  stack_rows
}

# draw the devices, ties and wells
proc draw_rows {} {
  global rows xc base tie_x right_edge
  set r 0
  foreach row $rows {
    foreach device [lindex $row 2] centre $xc($r) {
      set w [lindex $device 1]
      set yo [expr {$base($r) - 0.095 + $w / 2.0}]
      box values ${centre}um ${yo}um ${centre}um ${yo}um
      getcell [device_cell $device] child 0 0
    }
    lassign $row well tie
    set yt [expr {$base($r) - 1.5}]
    set x0 $tie_x($r)
    set x1 $right_edge($r)
    if {$tie eq "ptap"} {
      rect hvpsd [expr {$x0 - 0.4}] [expr {$yt - 0.5}] [expr {$x1 + 0.5}] [expr {$yt + 0.5}]
      rect hvpsc [expr {$x0 - 0.1}] [expr {$yt - 0.15}] [expr {$x1 + 0.2}] [expr {$yt + 0.15}]
    } else {
      rect hvnsd [expr {$x0 - 0.4}] [expr {$yt - 0.5}] [expr {$x1 + 0.5}] [expr {$yt + 0.5}]
      rect hvnsc [expr {$x0 - 0.1}] [expr {$yt - 0.15}] [expr {$x1 + 0.2}] [expr {$yt + 0.15}]
    }
    rect metal1 [expr {$x0 - 0.2}] [expr {$yt - 0.15}] [expr {$x1 + 0.3}] [expr {$yt + 0.15}]
    incr r
  }
  select clear

  # one n-well over each run of PMOS rows on the same well net
  set r 0
  set run {}
  set previous {}
  foreach row [concat $rows {{none none {}}}] {
    if {$run ne {} && [lindex $row 0] ne $previous} {
      set first [lindex $run 0]
      set last [lindex $run end]
      set x0 1e9
      set x1 -1e9
      foreach k $run {
        set x0 [expr {min($x0, $tie_x($k) - 1.4)}]
        set x1 [expr {max($x1, $right_edge($k) + 1.5)}]
      }
      rect nwell $x0 [expr {$base($first) - 3.0}] $x1 [expr {$base($last) + $::wide($last) + 0.8}]
      set run {}
    }
    if {[lindex $row 1] eq "ntap"} { lappend run $r }
    set previous [lindex $row 0]
    incr r
  }
}

# join neighbouring drains and sources on Metal1, and on Metal2 where a device is under 1 um wide
proc draw_bridges {} {
  global nrows bridges narrow jumpers stems patches base
  for {set r 0} {$r < $nrows} {incr r} {
    foreach {x0 x1} $bridges($r) {
      rect metal1 [expr {$x0 - 0.3}] [expr {$base($r) + 0.2}] [expr {$x1 + 0.3}] [expr {$base($r) + 0.5}]
    }
    foreach {x0 x1} $narrow($r) {
      rect metal2 [expr {$x0 - 0.3}] [expr {$base($r) + 0.2}] [expr {$x1 + 0.3}] [expr {$base($r) + 0.5}]
    }
    foreach {x0 x1} $jumpers($r) {
      rect metal2 $x0 [expr {$base($r) - 0.365}] $x1 [expr {$base($r) + 0.3}]
    }

    # A short device's gate contact is too small for M2.d, so its Metal2 runs on down.
    foreach {x0 x1} $stems($r) {
      rect metal2 $x0 [expr {$base($r) - 0.75}] $x1 [expr {$base($r) - 0.365}]
    }

    # The contacts of a device under 0.5 um wide are too small for M1.d.
    foreach x $patches($r) {
      rect metal1 $x [expr {$base($r) + 0.045}] [expr {$x + 0.3}] [expr {$base($r) + 0.36}]
    }
  }
}

# draw every segment: its Metal3 track, the pads or stubs of its terminals and their vias
proc draw_segments {} {
  global segments base wide track gate_y
  foreach segment $segments {
    set r [dict get $segment row]
    set choice [dict get $segment track]
    set y [track_y $choice]
    rect metal3 [dict get $segment x0] $y [dict get $segment x1] [expr {$y + $track}]
    foreach terminal [dict get $segment terminals] {
      lassign $terminal net kind x over size
      if {$size eq {}} { set size 0.3 }
      switch -- $kind {
        tie {
          set yt [expr {$base($r) - 1.65}]
          rect metal2 $x [expr {min($yt, $y)}] [expr {$x + 0.3}] [expr {max($yt, $y) + 0.3}]
          rect via1 $x $yt [expr {$x + 0.3}] [expr {$yt + 0.3}]
        }
        gate {
          set yg [expr {$base($r) + $gate_y}]
          rect metal2 $x [expr {min($yg, $y)}] [expr {$x + $size}] [expr {max($yg, $y) + 0.3}]
        }
        sd {
          rect metal2 $x [expr {min($base($r) + 0.2, $y)}] [expr {$x + 0.3}] [expr {max($base($r) + 0.65, $y + 0.3)}]
        }
      }
      rect via2 $x $y [expr {$x + $size}] [expr {$y + 0.3}]
    }
  }
}

# draw the Metal4 columns and their vias onto each segment of the net
proc draw_columns {} {
  global segments net_segments column track top_of_column
  foreach net [array names column] {
    set x $column($net)
    set ys {}
    foreach id $net_segments($net) {
      set y [track_y [dict get [lindex $segments $id] track]]
      lappend ys $y
      rect via3 $x $y [expr {$x + 0.3}] [expr {$y + $track}]
    }
    set y0 [tcl::mathfunc::min {*}$ys]
    set y1 [expr {max([tcl::mathfunc::max {*}$ys] + $track, $y0 + 1.0)}]
    if {[info exists ::raise($net)]} { set y1 [expr {$y1 + $::raise($net)}] }
    rect metal4 $x $y0 [expr {$x + 0.3}] $y1
    set top_of_column($net) [list $x [expr {$y1 - 0.3}]]
  }
}

# label the ports on the top of their columns
proc label_ports {} {
  global ports top_of_column
  set n 1
  foreach net $ports {
    lassign $top_of_column($net) x y
    box values ${x}um ${y}um [expr {$x + 0.3}]um [expr {$y + 0.3}]um
    label $net c metal4
    port make $n
    incr n
  }
}

# print where each port can be reached, for the level above
proc report_ports {} {
  global ports column top_of_column
  foreach net $ports {
    lassign $top_of_column($net) x y
    puts "port $net column $x top $y"
  }
}

# print each row's height and the channel under it, for the level above and for review
proc report_rows {} {
  global nrows base wide gap_tracks pitch used
  if {[info exists ::env(COMPACT_TRACKS)]} {
    foreach key [lsort [array names used]] {
      set items {}
      foreach item $used($key) { lappend items [format "%s %.1f-%.1f" [lindex $item 2] [lindex $item 0] [lindex $item 1]] }
      puts "track $key: [join $items {, }]"
    }
  }
  for {set r 0} {$r < $nrows} {incr r} {
    set served [expr {$gap_tracks($r) > 0 ? [format ", serving rows %.2f um high" [channel_limit $r]] : ""}]
    puts [format "row %d: diffusion at %.2f um, %.2f um high, channel above %d tracks (%.2f um)%s" \
      $r $base($r) $wide($r) $gap_tracks($r) [expr {$pitch * $gap_tracks($r)}] $served]
  }
}

proc draw_cell {} {
  report_rows
  draw_rows
  draw_bridges
  draw_segments
  draw_columns
  label_ports
  report_ports
}
