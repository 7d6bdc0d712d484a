# device drawing shared by the row planners

# paint one rectangle, corners in um
proc rect {layer x0 y0 x1 y1} {
  box values ${x0}um ${y0}um ${x1}um ${y1}um
  paint $layer
}

# name the cell of one device size
proc device_cell {device} {
  lassign $device kind w l
  return ${::prefix}_${kind}_[string map {. p} ${w}_$l]
}

# draw each device size once, gate contact at the bottom only
proc draw_devices {} {
  set kinds {n sg13_hv_nmos p sg13_hv_pmos}
  foreach row $::rows {
    foreach device [lindex $row 2] {
      lassign $device kind w l
      set name [device_cell $device]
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
}
