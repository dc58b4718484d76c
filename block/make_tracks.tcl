proc phase { from pitch dbu } {
  set pitch [expr {round($pitch * $dbu)}]
  return [expr {double($from % $pitch) / $dbu}]
}

set block [ord::get_db_block]
set dbu [$block getDefUnits]
set die [$block getDieArea]
lassign [[lindex [$block getRows] 0] getOrigin] row_x row_y

# Offsets count from the die but are set from the first row, so every Metal1 track lies on a pin track of the
# row template (0.42 k um) and every Metal2 track runs over a site centre (0.24 + 0.48 k um), where each pin
# holds a Via1 landing.
set column_offset [phase [expr {$row_x - [$die xMin] + round(0.24 * $dbu)}] 0.48 $dbu]
set track_offset [phase [expr {$row_y - [$die yMin]}] 0.42 $dbu]

# TEMPLATE LAYERS
make_tracks Metal1 -x_offset $column_offset -x_pitch 0.48 -y_offset $track_offset -y_pitch 0.42
make_tracks Metal2 -x_offset $column_offset -x_pitch 0.48 -y_offset $track_offset -y_pitch 0.42

# UPPER LAYERS
make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.64 -x_pitch 3.28 -y_offset 1.64 -y_pitch 3.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
