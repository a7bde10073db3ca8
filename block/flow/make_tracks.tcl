# Routing tracks on the site grid

# Keep the working names in a namespace, since the flow sources this file at top level
namespace eval site_tracks {
  proc pitch { layer } {
    if { [$layer getDirection] == "VERTICAL" } {
      set pitch [$layer getPitchX]
    } else {
      set pitch [$layer getPitchY]
    }
    if { $pitch <= 0 } {
      error "make_tracks.tcl: [$layer getName] has no pitch in the technology"
    }
    return $pitch
  }

  # Count offsets from the first row so that Metal2 tracks run on the site
  # edges and Metal1 tracks on the row edges for any core origin; make_tracks
  # counts them from the die corner. A LEF OFFSET (the top metals have one) is
  # kept, counted from the row origin.
  proc offset { layer start corner micron } {
    set pitch [pitch $layer]
    set offset [expr { ($start - $corner + [$layer getOffset]) % $pitch }]
    return [list [expr { double($offset) / $micron }] [expr { double($pitch) / $micron }]]
  }

  proc make {} {
    set tech [ord::get_db_tech]
    set block [ord::get_db_block]
    if { $block == "NULL" } {
      error "make_tracks.tcl: no block; read the design first"
    }
    set rows [$block getRows]
    if { [llength $rows] == 0 } {
      error "make_tracks.tcl: no rows; run initialize_floorplan first"
    }
    set row_origin [[lindex $rows 0] getOrigin]
    set die [$block getDieArea]
    set micron [$tech getDbUnitsPerMicron]

    # List routing layers bottom up
    set routing {}
    foreach layer [$tech getLayers] {
      if { [$layer getType] == "ROUTING" } {
        lappend routing [list [$layer getRoutingLevel] $layer]
      }
    }
    set routing [lmap entry [lsort -integer -index 0 $routing] {lindex $entry 1}]
    if { [llength $routing] < 2 } {
      error "make_tracks.tcl: [llength $routing] routing layers in the technology"
    }

    # Pair each layer with the layer across below it, or above for the lowest
    set count [llength $routing]
    for { set index 0 } { $index < $count } { incr index } {
      set layer [lindex $routing $index]
      set across ""
      foreach neighbour [list [expr { $index - 1 }] [expr { $index + 1 }]] {
        if { $neighbour < 0 || $neighbour >= $count } {
          continue
        }
        set candidate [lindex $routing $neighbour]
        if { [$candidate getDirection] != [$layer getDirection] } {
          set across $candidate
          break
        }
      }
      if { $across == "" } {
        error "make_tracks.tcl: no layer across [$layer getName] next to it"
      }

      if { [$layer getDirection] == "VERTICAL" } {
        set vertical $layer
        set horizontal $across
      } else {
        set vertical $across
        set horizontal $layer
      }
      lassign [offset $vertical [lindex $row_origin 0] [$die xMin] $micron] x_offset x_pitch
      lassign [offset $horizontal [lindex $row_origin 1] [$die yMin] $micron] y_offset y_pitch
      make_tracks [$layer getName] -x_offset $x_offset -x_pitch $x_pitch -y_offset $y_offset -y_pitch $y_pitch
    }
  }
}

site_tracks::make
