# himosc_charge layout
source [file join [file dirname [info script]] rows.tcl]
set prefix chg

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

draw_devices
load himosc_charge
plan_rows
stack_rows
place_devices
draw_ties
draw_bridges

# Put vcap, dump and the sink steering nodes on the spines next to the devices, because each
# discharge pulls nc from dump up to vcap. Wire on the steering gates slows their edges and raises
# the frequency, so they follow, in two groups of one phase each to keep their mutual coupling low.
# The bias spines follow between VSS and the other quiet spines.
choose_spines [concat {vcap dump nc1 nc2 nc3 nc4 srcb1 snk1 srcbr snkr src1 snkb1 srcr snkbr VSS} \
  $bias_nets $quiet_nets]
draw_stubs
draw_tracks
label_ports

save himosc_charge
gds write himosc_charge.gds
quit -noprompt
