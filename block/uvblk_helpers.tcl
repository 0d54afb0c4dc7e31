# ==============================================================================
# uvblk_helpers.tcl  database helpers for the UVBLK scripts
# ==============================================================================

proc database_units {value} {
  return [expr {round($value * [[ord::get_db_block] getDbUnitsPerMicron])}]
}

proc master_width {name} {
  set master [[ord::get_db] findMaster $name]
  return [expr {double([$master getWidth]) / [[ord::get_db_tech] getDbUnitsPerMicron]}]
}

# ---- floorplan ---------------------------------------------------------------
proc find_site {name} {
  foreach lib [[ord::get_db] getLibs] {
    set site [$lib findSite $name]
    if {$site ne "NULL" && $site ne ""} {
      return $site
    }
  }
  error "no site $name in the LEF files read"
}

proc floorplan_row {site_name x y width die_width die_height} {
  set block [ord::get_db_block]
  set site  [find_site $site_name]
  set count [expr {round([database_units $width] / double([$site getWidth]))}]
  $block setDieArea [odb::Rect die_rect 0 0 [database_units $die_width] [database_units $die_height]]
  odb::dbRow_create $block ROW_0 $site [database_units $x] [database_units $y] R0 HORIZONTAL $count [$site getWidth]
  $block setCoreArea [odb::Rect core_rect [database_units $x] [database_units $y] \
    [expr {[database_units $x] + $count * [$site getWidth]}] [expr {[database_units $y] + [$site getHeight]}]]
}

# ---- nets --------------------------------------------------------------------
proc abutment_net {name} {
  set net [[ord::get_db_block] findNet $name]
  $net setSpecial
  foreach iterm [$net getITerms] {
    $iterm setSpecial
  }
}

# ---- pins --------------------------------------------------------------------
proc edge_pin {name layer x1 y1 x2 y2} {
  set bterm [[ord::get_db_block] findBTerm $name]
  set pin   [odb::dbBPin_create $bterm]
  odb::dbBox_create $pin [[ord::get_db_tech] findLayer $layer] \
    [database_units $x1] [database_units $y1] [database_units $x2] [database_units $y2]
  $pin setPlacementStatus FIRM
}

# ---- checks ------------------------------------------------------------------
proc require_clean_route {report} {
  if {![file exists $report]} {
    error "detailed_route wrote no report $report"
  }
  set stream [open $report]
  set count  [regexp -all -line {^\s*violation type} [read $stream]]
  close $stream
  if {$count > 0} {
    error "detailed_route left $count violations, see $report"
  }
}
