# ============================================================================
# pin_access.tcl : one cell's pin access at every track offset
# ============================================================================
# Run by pin_access.sh, which sets PINS_LEF, PINS_CELL and PINS_TABLE and
# judges the table.

proc fail {message} {
    puts stderr "pin_access.tcl: $message"
    exit 2
}

proc gcd {a b} {
    while {$b != 0} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

foreach name {FLOW_HOME PINS_LEF PINS_CELL PINS_TABLE} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set platform   $::env(FLOW_HOME)/platforms/ihp-sg13g2
set cell_lef   $::env(PINS_LEF)
set cell_name  $::env(PINS_CELL)
set table_path $::env(PINS_TABLE)

# The platform's routing layers, and its Metal2 track pitch of 0.42 um
# against 0.48 um sites, which gives 7 x offsets. Its Metal1 tracks are
# 0.48 um apart in y against 3.78 um rows, which gives 8 y offsets.
set routing_layers Metal2-Metal5
set access_layer   Metal2
set pin_layer      Metal1
set track_pitch_um 0.42
set x_offsets      7
set y_offsets      8
set orients        {0 {R0 N} 1 {MX FS}}
set placed_count   [expr {2 * $x_offsets * $y_offsets}]

# ----------------------------------------------------------------------------
# Libraries
# ----------------------------------------------------------------------------

foreach path [list $platform/lef/sg13g2_tech.lef $platform/lef/sg13g2_stdcell.lef \
                   $platform/make_tracks.tcl $cell_lef] {
    if {![file readable $path]} {
        fail "$path not found"
    }
}

read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef

# A LEF that the parser refuses is discarded with an error, and an empty one
# adds no library without any error, so both are caught by the count.
set db [ord::get_db]
set dbu [[$db getTech] getDbUnitsPerMicron]
set libs_before [llength [$db getLibs]]
if {[catch {read_lef $cell_lef} message]} {
    fail "$cell_lef refused by read_lef ($message)"
}
if {[llength [$db getLibs]] != $libs_before + 1} {
    fail "$cell_lef holds no library"
}
set lib [lindex [$db getLibs] end]

set master [$lib findMaster $cell_name]
if {$master eq "NULL" || $master eq ""} {
    fail "cell $cell_name not in $cell_lef"
}
if {[$master getType] ne "CORE"} {
    fail "$cell_name is of class [$master getType], not CORE"
}
set site [$master getSite]
if {$site eq "NULL" || $site eq ""} {
    fail "$cell_name has no site"
}
set site_width  [$site getWidth]
set site_height [$site getHeight]
if {[$master getHeight] != $site_height || [$master getWidth] % $site_width != 0} {
    fail "$cell_name is not a whole number of [$site getName] sites"
}

set signal_pins {}
foreach mterm [$master getMTerms] {
    if {[$mterm getSigType] ni {POWER GROUND}} {
        lappend signal_pins [$mterm getName]
    }
}
if {[llength $signal_pins] == 0} {
    fail "$cell_name has no signal pins"
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

# Sites are 0.48 um and Metal2 tracks 0.42 um apart, so site s meets the
# tracks at (s mod 7) x 0.06 um. Placement k sits at site k x pitch, with a
# pitch of 1 mod 7 that leaves at least 8 free sites between neighbours.
set cell_sites  [expr {[$master getWidth] / $site_width}]
set pitch       [expr {7 * (($cell_sites + 8 + 6) / 7) + 1}]
set row_sites   [expr {$x_offsets * $pitch}]

# Rows 0 to 7 are N and rows 8 to 15 FS. Row r lies at y = r x 3.78 um and
# meets the Metal1 tracks at (r x 3.78) mod 0.48 um, so each orientation
# takes every y offset once.
set row_count [expr {2 * $y_offsets}]
set chip  [odb::dbChip_create $db [$db getTech]]
set block [odb::dbBlock_create $chip pins]
$block setDieArea [odb::new_Rect 0 0 [expr {$row_sites * $site_width}] [expr {$row_count * $site_height}]]

# Pin access skips a pin on no net, so each signal pin gets its own.
set placements {}
for {set row 0} {$row < $row_count} {incr row} {
    lassign [dict get $orients [expr {$row / $y_offsets}]] orient def_orient
    set y [expr {$row * $site_height}]
    odb::dbRow_create $block row_$row $site 0 $y $orient HORIZONTAL $row_sites $site_width
    for {set k 0} {$k < $x_offsets} {incr k} {
        set x [expr {$k * $pitch * $site_width}]
        set name "p_${def_orient}_${row}_$k"
        set inst [odb::dbInst_create $block $master $name]
        $inst setOrient $orient
        $inst setLocation $x $y
        $inst setPlacementStatus PLACED
        foreach pin $signal_pins {
            set net [odb::dbNet_create $block "n_${row}_${k}_$pin"]
            [$inst findITerm $pin] connect $net
        }
        lappend placements $inst $def_orient $x $y
    }
}

source $platform/make_tracks.tcl

# x offsets from the Metal2 tracks that make_tracks laid, which must be
# evenly spaced at the pitch assumed above and give 7 distinct offsets.
set grid [$block findTrackGrid [[$db getTech] findLayer $access_layer]]
if {$grid eq "NULL" || $grid eq ""} {
    fail "make_tracks laid no $access_layer tracks"
}
set track_x [$grid getGridX]
set track_pitch [expr {round($track_pitch_um * $dbu)}]
for {set i 1} {$i < [llength $track_x]} {incr i} {
    if {[lindex $track_x $i] - [lindex $track_x [expr {$i - 1}]] != $track_pitch} {
        fail "$access_layer tracks are not $track_pitch_um um apart"
    }
}
if {[lindex $track_x end] + $track_pitch < $row_sites * $site_width} {
    fail "$access_layer tracks end before the die"
}

# y offsets from the Metal1 tracks. The pitch is measured rather than
# assumed, so a change of pitch shows up as too few distinct offsets or as
# offsets that the rows leave out.
set grid [$block findTrackGrid [[$db getTech] findLayer $pin_layer]]
if {$grid eq "NULL" || $grid eq ""} {
    fail "make_tracks laid no $pin_layer tracks"
}
set track_y [$grid getGridY]
if {[llength $track_y] < 2} {
    fail "make_tracks laid fewer than two $pin_layer tracks in y"
}
set row_pitch [expr {[lindex $track_y 1] - [lindex $track_y 0]}]
for {set i 1} {$i < [llength $track_y]} {incr i} {
    if {[lindex $track_y $i] - [lindex $track_y [expr {$i - 1}]] != $row_pitch} {
        fail "$pin_layer tracks are not evenly spaced in y"
    }
}
if {[lindex $track_y end] + $row_pitch < $row_count * $site_height} {
    fail "$pin_layer tracks end before the die"
}

set placed {}
set seen_x {}
set seen_y [dict create N {} FS {}]
foreach {inst def_orient x y} $placements {
    set x_offset [expr {($x - [lindex $track_x 0]) % $track_pitch}]
    set y_offset [expr {($y - [lindex $track_y 0]) % $row_pitch}]
    lappend placed [list $inst $def_orient $x_offset $y_offset]
    lappend seen_x $def_orient/$x_offset
    dict lappend seen_y $def_orient $y_offset
}
if {[llength [lsort -unique $seen_x]] != 2 * $x_offsets} {
    fail "the placements do not meet the $access_layer tracks at $x_offsets distinct offsets"
}
foreach def_orient {N FS} {
    set distinct [llength [lsort -unique [dict get $seen_y $def_orient]]]
    if {$distinct != $y_offsets} {
        fail "the $def_orient rows meet the $pin_layer tracks at $distinct distinct y offsets, not $y_offsets"
    }
}

# Against tracks a pitch p apart, rows of height h take p / gcd(p, h)
# y offsets in all.
set row_positions [expr {$row_pitch / [gcd $row_pitch $site_height]}]
if {$row_positions != $y_offsets} {
    fail [format "%s tracks %.3f um apart give rows %d y offsets, not %d" \
        $pin_layer [expr {double($row_pitch) / $dbu}] $row_positions $y_offsets]
}

# table order: N before FS, then by y and x offset
set placements [lsort -index 1 -decreasing [lsort -integer -index 3 [lsort -integer -index 2 $placed]]]

set_routing_layers -signal $routing_layers

# ----------------------------------------------------------------------------
# Pin access
# ----------------------------------------------------------------------------

# pin_access stops at the first pin of a placement without an access point
# (DRT-0073) and keeps none of the points it found. Each such pin is taken
# off its net and the run repeated, until a run completes.
set failed [dict create]
set connected [expr {[llength $signal_pins] * $placed_count}]
set rounds_allowed [expr {[llength $signal_pins] + 1}]
set complete 0

for {set round 1} {$round <= $rounds_allowed && !$complete} {incr round} {
    utl::teeStringBegin
    set status [catch {pin_access} message]
    set output [utl::teeStringEnd]

    if {![regexp {Number of unique instances = (\d+)\.} $output -> unique] ||
        $unique != $placed_count} {
        fail "pin_access run $round did not analyse $placed_count distinct placements"
    }

    if {$status == 0} {
        if {![regexp -line {^#stdCellPinCnt\s+= (\d+)$} $output -> analysed] ||
            ![regexp -line {^#stdCellPinNoAp\s+= (\d+)$} $output -> without]} {
            fail "pin_access run $round printed no pin counts"
        }
        if {$analysed != $connected || $without != 0} {
            fail "pin_access run $round analysed $analysed pins ($without without access), expected $connected"
        }
        set complete 1
        continue
    }

    if {$message ne "DRT-0073"} {
        fail "pin_access run $round stopped: $message"
    }
    set named 0
    foreach {line inst_name pin master_name} \
            [regexp -all -inline -line {^\[ERROR DRT-0073\] No access point for (\S+)/(\S+) \((\S+)\)\.$} $output] {
        set inst [$block findInst $inst_name]
        if {$master_name ne $cell_name || $inst eq "NULL" || $inst eq "" || $pin ni $signal_pins} {
            fail "pin_access named an unknown pin: $line"
        }
        set iterm [$inst findITerm $pin]
        if {[$iterm getNet] eq "NULL" || [$iterm getNet] eq ""} {
            fail "pin_access named $inst_name/$pin, which is on no net"
        }
        $iterm disconnect
        dict set failed $inst_name/$pin 1
        incr connected -1
        incr named
    }
    if {$named == 0} {
        fail "pin_access run $round stopped with DRT-0073 but named no pin"
    }
}
if {!$complete} {
    fail "pin_access did not complete in $rounds_allowed runs"
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

# The preferred point is given from the placed cell's lower left corner, so an
# FS point is flipped back into the cell's own frame.
set table [open $table_path w]
set columns "%-8s %-6s %-11s %-11s %-13s %-7s %-7s"
puts $table "# pin_access of $cell_name from $cell_lef"
puts $table [format $columns pin orient x_offset_um y_offset_um access_points x_um y_um]
foreach placement $placements {
    lassign $placement inst def_orient x_offset y_offset
    foreach pin $signal_pins {
        set iterm [$inst findITerm $pin]
        set points 0
        set x -
        set y -
        if {![dict exists $failed [$inst getName]/$pin]} {
            set preferred [$iterm getPrefAccessPoints]
            set points [llength $preferred]
            if {$points > 0} {
                lassign [[lindex $preferred 0] getPoint] point_x point_y
                if {$def_orient eq "FS"} {
                    set point_y [expr {$site_height - $point_y}]
                }
                set x [format %.3f [expr {double($point_x) / $dbu}]]
                set y [format %.3f [expr {double($point_y) / $dbu}]]
            }
        }
        puts $table [format $columns $pin $def_orient \
            [format %.2f [expr {double($x_offset) / $dbu}]] \
            [format %.2f [expr {double($y_offset) / $dbu}]] $points $x $y]
    }
}
puts $table "# end"
close $table
