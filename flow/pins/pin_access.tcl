# ============================================================================
# pin_access.tcl : one cell's pin access at every Metal2 offset
# ============================================================================
# Run by pin_access.sh, which sets PINS_LEF, PINS_CELL and PINS_TABLE and
# judges the table.

proc fail {message} {
    puts stderr "pin_access.tcl: $message"
    exit 2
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
# against 0.48 um sites, which gives 7 offsets.
set routing_layers Metal2-Metal5
set access_layer   Metal2
set track_pitch_um 0.42
set offsets        7
set orients        {R0 N MX FS}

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
set row_sites   [expr {$offsets * $pitch}]

set chip  [odb::dbChip_create $db [$db getTech]]
set block [odb::dbBlock_create $chip pins]
$block setDieArea [odb::new_Rect 0 0 [expr {$row_sites * $site_width}] [expr {2 * $site_height}]]
odb::dbRow_create $block row_n  $site 0 0            R0 HORIZONTAL $row_sites $site_width
odb::dbRow_create $block row_fs $site 0 $site_height MX HORIZONTAL $row_sites $site_width

# Pin access skips a pin on no net, so each signal pin gets its own.
set placements {}
set row 0
foreach {orient def_orient} $orients {
    for {set k 0} {$k < $offsets} {incr k} {
        set x [expr {$k * $pitch * $site_width}]
        set inst [odb::dbInst_create $block $master "p_${def_orient}_$k"]
        $inst setOrient $orient
        $inst setLocation $x [expr {$row * $site_height}]
        $inst setPlacementStatus PLACED
        foreach pin $signal_pins {
            set net [odb::dbNet_create $block "n_${def_orient}_${k}_$pin"]
            [$inst findITerm $pin] connect $net
        }
        lappend placements $inst $def_orient $x
    }
    incr row
}

source $platform/make_tracks.tcl
set_routing_layers -signal $routing_layers

# Offsets from the tracks that make_tracks laid, which must be evenly spaced
# at the pitch assumed above and give 7 distinct offsets.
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
set placed {}
set seen {}
foreach {inst def_orient x} $placements {
    set offset [expr {($x - [lindex $track_x 0]) % $track_pitch}]
    lappend placed $inst $def_orient $offset
    lappend seen $def_orient/$offset
}
if {[llength [lsort -unique $seen]] != 2 * $offsets} {
    fail "the placements do not meet the tracks at $offsets distinct offsets"
}
set placements $placed

# ----------------------------------------------------------------------------
# Pin access
# ----------------------------------------------------------------------------

# pin_access stops at the first pin of a placement without an access point
# (DRT-0073) and keeps none of the points it found. Each such pin is taken
# off its net and the run repeated, until a run completes.
set failed [dict create]
set connected [expr {[llength $signal_pins] * 2 * $offsets}]
set rounds_allowed [expr {[llength $signal_pins] + 1}]
set complete 0

for {set round 1} {$round <= $rounds_allowed && !$complete} {incr round} {
    utl::teeStringBegin
    set status [catch {pin_access} message]
    set output [utl::teeStringEnd]

    if {![regexp {Number of unique instances = (\d+)\.} $output -> unique] ||
        $unique != 2 * $offsets} {
        fail "pin_access run $round did not analyse [expr {2 * $offsets}] distinct placements"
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
puts $table "# pin_access of $cell_name from $cell_lef"
puts $table [format "%-8s %-6s %-9s %-13s %-7s %-7s" pin orient offset_um access_points x_um y_um]
foreach {inst def_orient offset} $placements {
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
        puts $table [format "%-8s %-6s %-9s %-13s %-7s %-7s" \
            $pin $def_orient [format %.2f [expr {double($offset) / $dbu}]] $points $x $y]
    }
}
puts $table "# end"
close $table
