# INPUTS
if {![info exists ::env(RING_RUN)]} {
  error "RING_RUN names no run folder; python3 -m rota.ring plan --out FOLDER writes one"
}
set run $::env(RING_RUN)
source [file join $run plan.tcl]

# LIBRARIES
# No Liberty is read, since the pad commands need none
foreach lef [list $tech_lef $core_lef $kit_lef $rota_lef] {
  if {![file isfile $lef]} {
    error "LEF $lef does not exist"
  }
  read_lef $lef
}
read_verilog $netlist
link_design $design

# DIE AND CORE
# initialize_floorplan moves a core corner that is off the core site grid
# and warns, so the core is put on that grid first.
proc find_site {name} {
  foreach lib [[ord::get_db] getLibs] {
    set site [$lib findSite $name]
    if {$site ne "NULL"} {
      return $site
    }
  }
  error "no LEF read here holds SITE $name"
}

set units [[ord::get_db_tech] getDbUnitsPerMicron]
set site [find_site $core_site]
set step_x [$site getWidth]
set step_y [$site getHeight]
lassign [lmap value $core {expr {round($value * $units)}}] x0 y0 x1 y1
set core_area [list \
  [expr {double(($x0 + $step_x - 1) / $step_x * $step_x) / $units}] \
  [expr {double(($y0 + $step_y - 1) / $step_y * $step_y) / $units}] \
  [expr {double($x1 / $step_x * $step_x) / $units}] \
  [expr {double($y1 / $step_y * $step_y) / $units}]]
initialize_floorplan -die_area $die -core_area $core_area -site $core_site

# PAD RING
# make_io_sites leaves the east and west rows unturned when their site
# differs from the north and south site, so MXR90 turns them as it does
# when the sites are the same.
set rotation {}
if {$east_west_site ne $north_south_site} {
  set rotation {-rotation_horizontal MXR90}
}
make_io_sites -horizontal_site $east_west_site -vertical_site $north_south_site \
  -corner_site $corner_site -offset $offset {*}$rotation

foreach side {north east south west} {
  place_pads -row IO_[string toupper $side] {*}$pads($side)
}
place_corners $corner
foreach side {north east south west} {
  place_io_fill -row IO_[string toupper $side] {*}$fill
}
connect_by_abutment

# OUTPUT
# The IO rows stay in the DEF, since the ring check reads the site grid from them
write_def [file join $run ring.def]
