# himosc_charge layout
drc off
snap internal

proc rect {layer x0 y0 x1 y1} {
  box values ${x0}um ${y0}um ${x1}um ${y1}um
  paint $layer
}

# unit row of the five legs, first halves left of the centre and second halves mirrored right of it.
# Every leg then has its centroid at the row's centre, so range A and range B share it.
set order {3 2 4 5 1}
# Leg 1, the one range B keeps, is 2.5% weaker to centre ratio_ba on 0.25.
proc unit_width {leg} { expr {$leg == 1 ? 1.95 : 2} }
proc unit_row {kind rail gate middle out} {
  set devices [list [list $kind 2 10 $rail $rail $rail]]
  foreach leg $::order {
    lappend devices [list $kind [unit_width $leg] 10 $rail $gate $middle$leg]
  }
  foreach leg [lreverse $::order] {
    lappend devices [list $kind [unit_width $leg] 10 $middle$leg $gate $out$leg]
  }
  lappend devices [list $kind 2 10 $rail $rail $rail]
  return $devices
}

# cascode row of the five legs, leg 1 in the middle, dummies at both ends
proc cascode_row {kind rail gate in out spare} {
  set devices [list [list $kind 2 2 $rail $rail $rail]]
  foreach leg {4 2 1 3 5} {
    set drain [expr {$leg == 5 ? $spare : "$out$leg"}]
    lappend devices [list $kind 2 2 $in$leg $gate $drain]
  }
  lappend devices [list $kind 2 2 $rail $rail $rail]
  return $devices
}

# steering gate: a two-input NAND and its inverter, as {P devices} {N devices}
proc gate_pair {a b nand out middle} {
  return [list \
    [list [list p 3 0.45 VDD $a $nand] [list p 3 0.45 $nand $b VDD] [list p 3 0.45 VDD $nand $out]] \
    [list [list n 3 0.45 $nand $a $middle] [list n 3 0.45 $middle $b VSS] [list n 3 0.45 VSS $nand $out]]]
}

# small rows: steering pairs and the vcap clamp first, to keep vcap short, then gates, clamps and stop ties
set psmall {}
set nsmall {}
foreach leg {1 2 3 4} {
  set group [expr {$leg == 1 ? "1" : "r"}]
  lappend psmall [list p 1 0.45 vcap srcb$group sc$leg] [list p 1 0.45 sc$leg src$group VSS]
  lappend nsmall [list n 0.5 0.45 vcap snk$group nc$leg] [list n 0.5 0.45 nc$leg snkb$group dump]
}
lappend nsmall {n 1 4 vcap stop VSS}
foreach {a b nand out middle} {q VDD srcb1 src1 xs1m q rngb srcbr srcr xsrm qb VDD snkb1 snk1 xk1m qb rngb snkbr snkr xkrm} {
  lassign [gate_pair $a $b $nand $out $middle] p n
  set psmall [concat $psmall $p]
  set nsmall [concat $nsmall $n]
}
lappend nsmall {n 1 4 dump stop VSS} {n 1 4 dref stop VSS}
lappend psmall {p 1 0.45 VDD stop stopb}
lappend nsmall {n 1 0.45 VSS stop stopb}
foreach leg {1 2 3 4 5} {
  lappend psmall [list p 0.5 2 VDD stopb sm$leg] [list p 0.5 2 VDD stopb sa$leg]
}
foreach leg {1 2 3 4} {
  lappend nsmall [list n 0.5 2 sc$leg stop VSS]
}

# decoupling, every gate area as 10/10 um halves, which LVS merges back
set ncaps {
  {n 10 10 VSS nbias VSS} {n 10 10 VSS nbias VSS} {n 10 10 VSS nbias VSS} {n 10 10 VSS nbias VSS}
  {n 10 10 VSS ncasc VSS} {n 10 10 VSS dump VSS} {n 10 10 VSS dump VSS} {n 5 5 VSS dref VSS}
}
set pcaps {
  {p 10 10 VDD pbias VDD} {p 10 10 VDD pbias VDD} {p 10 10 VDD pbias VDD} {p 10 10 VDD pbias VDD}
  {p 10 10 VDD pcasc VDD}
}

# reference leg and dump follower beside the sink cascodes, MNF next to MNG2
set ncascodes [concat [cascode_row n VSS ncasc nb nc dump] {
  {n 2 2 VSS dlow dlow} {n 2 2 dlow dref dref} {n 2 2 dump dref VDD} {n 2 2 VSS VSS VSS}
}]

# rows from the bottom: well net, tie, devices as {kind w l left gate right}
# Dummies carry one net on every terminal, so LVS drops them.
set rows [list \
  [list VSS ptap $ncaps] \
  [list VSS ptap [unit_row n VSS nbias nm nb]] \
  [list VSS ptap $ncascodes] \
  [list VSS ptap $nsmall] \
  [list VDD ntap $psmall] \
  [list VDD ntap [cascode_row p VDD pcasc sa sc dref]] \
  [list VDD ntap [unit_row p VDD pbias sm sa]] \
  [list VDD ntap $pcaps]]
set ports {vcap q qb pbias pcasc nbias ncasc rngb stop VDD VSS}

# timing nodes, bias lines and the nets that hold still while the clock runs
# A bias line is routed only beside quiet nets, so that the steering edges reach it through the
# devices alone. dref and dump are not quiet: they follow the sink legs at every edge.
set critical_nets {vcap nc1 nc2 nc3 nc4 sc1 sc2 sc3 sc4 srcb1 snk1 srcbr snkr src1 snkb1 srcr snkbr}
set bias_nets {pbias pcasc nbias ncasc}
set quiet_nets {VDD VSS stop stopb rngb sm1 sm2 sm3 sm4 sm5 nm1 nm2 nm3 nm4 nm5}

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
    set name chg_${kind}_[string map {. p} ${w}_$l]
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
load himosc_charge

# count the terminals of every net
foreach row $rows {
  foreach device [lindex $row 2] {
    foreach net [lrange $device 3 5] { incr uses($net) }
  }
}

# plan each row: device centres, stubs up (drains and sources), stubs down (gates, tie), bridges
set r 0
foreach row $rows {
  set x 0
  set previous {}
  set up($r) {}
  set down($r) {}
  set bridges($r) {}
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
    } else {
      lappend up($r) $left [expr {$xc - $half}]
    }
    lappend down($r) $gate [expr {$xc - 0.15}]
    set follower [lindex $devices [llength $centres($r)]]
    if {$follower ne {} && [lindex $follower 3] eq $right && $uses($right) == 2} {
      set previous [list $right [expr {$xc + $half}]]
    } else {
      set previous {}
      lappend up($r) $right [expr {$xc + $half - 0.3}]
    }
    set x [expr {$xc + $half + $gap}]
  }
  set tie_x($r) -2.0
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
    set name chg_${kind}_[string map {. p} ${w}_$l]
    set yo [expr {$base($r) - 0.095 + $w / 2.0}]
    box values ${xc}um ${yo}um ${xc}um ${yo}um
    getcell $name child 0 0
  }
  incr r
}
select clear

# draw the ties and the wells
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
}

# find which nets need a spine: those on more than one half channel
set spined {}
for {set c 0} {$c < 2 * $nrows} {incr c} {
  foreach net $channel($c) { lappend where($net) $c }
}
# Put vcap, dump and the sink steering nodes on the spines next to the devices, because each
# discharge pulls nc from dump up to vcap. Wire on the steering gates slows their edges and raises
# the frequency, so they follow, in two groups of one phase each to keep their mutual coupling low.
# The bias spines follow between VSS and the other quiet spines.
foreach net [concat {vcap dump nc1 nc2 nc3 nc4 srcb1 snk1 srcbr snkr src1 snkb1 srcr snkbr VSS} \
    $bias_nets $quiet_nets [lsort [array names where]]] {
  if {[info exists where($net)] && [llength $where($net)] > 1 && $net ni $spined} { lappend spined $net }
}
set k 0
foreach net $spined {
  set spine($net) [expr {-4.0 - $k * $pitch}]
  incr k
}

# draw stubs on Metal2, tracks on Metal3, spines on Metal2
# Drain stubs start 0.2 um above the row base, inside the short Metal2 of the 0.5 um wide devices.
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

save himosc_charge
gds write himosc_charge.gds
quit -noprompt
