# ============================================================================
# make_tracks.tcl : routing tracks on the cells' site grid
# ============================================================================

# Tracks start at the first row's origin, so that every cell meets the
# Metal2 tracks at the same offset (its site edges), as the kit's cells do.
set block     [ord::get_db_block]
set dbu       [$block getDbUnitsPerMicron]
set first_row [lindex [$block getRows] 0]
lassign [$first_row getOrigin] row_x row_y

set x_pitch 0.48
set y_pitch 0.42
set x_offset [expr {($row_x % round($x_pitch * $dbu)) / double($dbu)}]
set y_offset [expr {($row_y % round($y_pitch * $dbu)) / double($dbu)}]

# routing layers
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset $x_offset -x_pitch $x_pitch -y_offset $y_offset -y_pitch $y_pitch
}

# top layers, as the platform gives them
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
