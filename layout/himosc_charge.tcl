# himosc_charge layout
source [file join [file dirname [info script]] compact.tcl]
set prefix chg

# Leg 1, the one range B keeps, is 2.5% weaker to centre ratio_ba on 0.25.
proc unit_width {leg} { expr {$leg == 1 ? 1.95 : 2} }

# unit row of the five legs, first halves left of the centre and second halves mirrored right of it
# Every leg then has its centroid at the row's centre, so range A and range B share it.
set order {3 2 4 5 1}
set unit_pitch 12.18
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

# left edge of a leg's first half (A) and second half (B) in the unit row
proc half_edge {leg half} {
  set index [lsearch $::order $leg]
  set slot [expr {$half eq "A" ? 1 + $index : 10 - $index}]
  expr {$slot * $::unit_pitch}
}

# cascode row: each cascode's source under its unit's drain, the source stack's stop tie beside it,
# and the tie of the unit's middle node under the first half
proc cascode_row {kind rail gate in out spare tie} {
  set devices {}
  foreach leg {1 2 3 4 5} {
    set drain [expr {$leg == 5 ? $spare : "$out$leg"}]
    set at [expr {[half_edge $leg B] + 10.38}]
    lappend devices [list $kind 2 2 $in$leg $gate $drain $at]
    if {$tie} {
      lappend devices [list $kind 0.5 2 $rail stopb $in$leg [expr {$at - 4.18}]]
      lappend devices [list $kind 0.5 2 $rail stopb sm$leg [expr {[half_edge $leg A] + 10.68 - 2.68}]]
    }
  }
  return [lsort -real -index 6 $devices]
}

# steering gate: a two-input NAND and its inverter, as {P devices} {N devices}
proc gate_pair {a b nand out middle} {
  return [list \
    [list [list p 3 0.45 VDD $a $nand] [list p 3 0.45 $nand $b VDD] [list p 3 0.45 VDD $nand $out]] \
    [list [list n 3 0.45 $nand $a $middle] [list n 3 0.45 $middle $b VSS] [list n 3 0.45 VSS $nand $out]]]
}

# gate filters: the series device, then the gate's capacitors as 10/10 um halves. pcgate is also fed
# by an NMOS, which sits at the left end of the sink capacitor row, under the bias columns.
proc filter_devices {kind w l line gate caps} {
  set rail [expr {$kind eq "p" ? "VDD" : "VSS"}]
  set on [expr {$kind eq "p" ? "VSS" : "VDD"}]
  set devices [list [list $kind $w $l $line $on $gate]]
  for {set k 0} {$k < $caps} {incr k} { lappend devices [list $kind 10 10 $rail $gate $rail] }
  return $devices
}

# steering rows: each leg's pair near its cascode's drain, the sink gates left of leg 1, the
# source gates between leg 1 and the range legs, so that no gate output runs far
foreach {a b nand out middle} {q VDD srcb1 src1 xs1m q rngb srcbr srcr xsrm qb VDD snkb1 snk1 xk1m qb rngb snkbr snkr xkrm} {
  set gate($nand) [gate_pair $a $b $nand $out $middle]
}
set psmall [list {p 1 1 VDD stop stopb 62}]
set nsmall [list {n 1 4 dref stop VSS 54} {n 1 4 dump stop VSS} {n 1 1 VSS stop stopb}]
foreach nand {snkb1 snkbr} {
  lassign $gate($nand) p n
  set psmall [concat $psmall $p]
  set nsmall [concat $nsmall $n]
}
foreach leg {1 4 2 3} {
  set group [expr {$leg == 1 ? "1" : "r"}]
  lappend psmall [list p 1 0.45 vcap srcb$group sc$leg] [list p 1 0.45 sc$leg src$group VSS]
  lappend nsmall [list n 0.5 0.45 vcap snk$group nc$leg] [list n 0.5 0.45 nc$leg snkb$group dump] \
    [list n 0.5 2 sc$leg stop VSS]
  if {$leg == 1} {
    foreach nand {srcb1 srcbr} {
      lassign $gate($nand) p n
      set psmall [concat $psmall $p]
      set nsmall [concat $nsmall $n]
    }
  }
}
lappend nsmall {n 1 4 vcap stop VSS}

# cascode rows, and the dump reference in the sink row's left half, MNF next to MNG2
set pcascodes [cascode_row p VDD pcgate sa sc dref 1]
set ncascodes [concat \
  [list [list n 2 2 VSS dlow dlow [expr {[half_edge 1 A] - 12.0}]] {n 2 2 dlow dref dref} {n 2 2 dump dref VDD}] \
  [cascode_row n VSS ncgate nb nc dump 0]]

# capacitor rows: the shared line's capacitors, its filter, then the other lines
set ncaps [concat \
  {{n 0.3 10 pcasc VDD pcgate}} [lrepeat 4 {n 10 10 VSS nbias VSS}] [filter_devices n 0.3 10 nbias ngate 2] \
  {{n 10 10 VSS ncasc VSS}} [filter_devices n 0.3 10 ncasc ncgate 1] \
  {{n 5 5 VSS dref VSS} {n 10 10 VSS dump VSS} {n 10 10 VSS dump VSS}}]
set pcaps [concat \
  [lrepeat 4 {p 10 10 VDD pbias VDD}] [filter_devices p 0.3 2 pbias pgate 0] \
  {{p 10 10 VDD pcasc VDD} {p 0.3 10 pcasc VSS pcgate} {p 10 10 VDD pcgate VDD}}]

# rows from the bottom: well net, tie, devices as {kind w l left gate right}
# Dummies carry one net on every terminal, so LVS drops them.
set rows [list \
  [list VSS ptap $ncaps] \
  [list VSS ptap [unit_row n VSS ngate nm nb]] \
  [list VSS ptap $ncascodes] \
  [list VSS ptap $nsmall] \
  [list VDD ntap $psmall] \
  [list VDD ntap $pcascodes] \
  [list VDD ntap [unit_row p VDD pgate sm sa]] \
  [list VDD ntap $pcaps]]
set ports {vcap q qb pbias pcasc nbias ncasc rngb stop VDD VSS}

# bias lines and filtered gates, and the nets that move at every edge
# dref and dump are not quiet: they follow the sink legs at every edge.
set bias_nets {pbias pcasc nbias ncasc pgate pcgate ngate ncgate}
set switching_nets {vcap q qb sc1 sc2 sc3 sc4 nc1 nc2 nc3 nc4 srcb1 src1 srcbr srcr snkb1 snk1 snkbr snkr
  xs1m xsrm xk1m xkrm dump dref}

# the bias lines leave on the left, towards the comparators
foreach net {pbias pcasc nbias ncasc} { set prefer($net) 0 }

# pcgate joins the two capacitor rows and the cascodes, so its column runs with the bias lines,
# clear of the steering rows that it crosses
set prefer(pcgate) 0

# Ports that share a top track with their neighbours rise apart, so that the level above can
# reach each of them on its own Metal5 line.
set raise(rngb) 0.55
set raise(qb) 1.1
set raise(nbias) 0.55
set column_origin -2.5

draw_devices
load himosc_charge
plan_cell
draw_cell

save himosc_charge
gds write himosc_charge.gds
quit -noprompt
