# himosc_tcap layout
drc off
snap internal

# array: columns of 10/10 um devices, NMOS columns on the left, PMOS columns in their own well
set ncols 1
set nrows 1
set pcols 3
set prows 7
set unit_w 10
set unit_l 10

# geometry of the kit's generator at 10/10 um with a guard ring (um)
set pitch 11.40
set row 10.94
set well_gap 4.0
proc ring_out {rows} { return [expr {$rows * $::row / 2 + 0.2}] }
set bus_in [expr {max([ring_out $nrows], [ring_out $prows]) + 1.4}]
set bus_out [expr {$bus_in + 1.5}]

proc rect {layer x0 y0 x1 y1} {
  box values ${x0}um ${y0}um ${x1}um ${y1}um
  paint $layer
}

# draw one column of each kind inside its guard ring
foreach {name kind rows} [list tcap_ncol sg13_hv_nmos $nrows tcap_pcol sg13_hv_pmos $prows] {
  load $name
  box 0 0 0 0
  set device [sg13g2::${kind}_defaults]
  dict set device w $unit_w
  dict set device l $unit_l
  dict set device m $rows
  dict set device guard 1
  sg13g2::${kind}_draw $device
  select top cell
  erase labels
  save $name
}

# place the columns so that neighbouring guard rings share their edge
load himosc_tcap
set xs {}
for {set c 0} {$c < $ncols + $pcols} {incr c} {
  set x [expr {$c * $pitch + ($c >= $ncols ? $well_gap : 0)}]
  lappend xs $x
  box values ${x}um 0um ${x}um 0um
  getcell [expr {$c < $ncols ? "tcap_ncol" : "tcap_pcol"}] child 0 0
}
select clear

set c 0
foreach x $xs {
  set nmos [expr {$c < $ncols}]
  set rows [expr {$nmos ? $nrows : $prows}]
  set ring_out [ring_out $rows]
  incr c

  # centres of the devices and their gate contact bars
  set centres {}
  set bars {}
  for {set k 0} {$k < $rows} {incr k} {
    set y [expr {($k - ($rows - 1) / 2.0) * $row}]
    lappend centres $y
    lappend bars [expr {$y - 5.365}] [expr {$y - 5.075}] [expr {$y + 5.075}] [expr {$y + 5.365}]
  }

  # tie the source and drain columns to the guard ring
  foreach y $centres {
    rect metal1 [expr {$x - 5.70}] [expr {$y - 1}] [expr {$x - 5.04}] [expr {$y + 1}]
    rect metal1 [expr {$x + 5.04}] [expr {$y - 1}] [expr {$x + 5.70}] [expr {$y + 1}]
  }

  # strap the gate bars on Metal3: NMOS gates up to vcap, PMOS gates down to VSS
  foreach {y0 y1} $bars {
    rect via2 [expr {$x - 0.8}] $y0 [expr {$x + 0.8}] $y1
  }
  set gate_low [expr {[lindex $bars 0] - 0.1}]
  set gate_high [expr {[lindex $bars end] + 0.1}]
  if {$nmos} {
    rect metal3 [expr {$x - 0.8}] $gate_low [expr {$x + 0.8}] $bus_out
  } else {
    rect metal3 [expr {$x - 0.8}] -$bus_out [expr {$x + 0.8}] $gate_high
  }

  # tie each ring to the other bus: the NMOS ring at its foot to VSS, the PMOS well ring at its head to vcap
  set side [expr {$nmos ? -1 : 1}]
  set edge [expr {$side * $ring_out}]
  set pad_far [expr {$edge + $side * 1.2}]
  set cut_near [expr {$edge + $side * 0.2}]
  set cut_far [expr {$edge + $side * 1.1}]
  set bus [expr {$side * $bus_out}]
  rect metal1 [expr {$x + 2.8}] [expr {min($edge - $side * 0.1, $pad_far)}] [expr {$x + 3.8}] [expr {max($edge - $side * 0.1, $pad_far)}]
  rect via1 [expr {$x + 2.9}] [expr {min($cut_near, $cut_far)}] [expr {$x + 3.7}] [expr {max($cut_near, $cut_far)}]
  rect via2 [expr {$x + 2.9}] [expr {min($cut_near, $cut_far)}] [expr {$x + 3.7}] [expr {max($cut_near, $cut_far)}]
  rect metal3 [expr {$x + 2.8}] [expr {min($cut_near, $bus)}] [expr {$x + 3.8}] [expr {max($cut_near, $bus)}]
}

# buses and ports
set left [expr {[lindex $xs 0] - 6}]
set right [expr {[lindex $xs end] + 6}]
rect metal3 $left $bus_in $right $bus_out
rect metal3 $left -$bus_out $right -$bus_in
box values ${left}um ${bus_in}um [expr {$left + 2}]um ${bus_out}um
label vcap c metal3
port make 1
box values ${left}um -${bus_out}um [expr {$left + 2}]um -${bus_in}um
label VSS c metal3
port make 2

save himosc_tcap
gds write himosc_tcap.gds
quit -noprompt
