set readback_dir [file dirname [file normalize [info script]]]
source [file join $readback_dir pocv_report.tcl]

proc readback_netlist {cell inputs outputs} {
  set ports [concat $inputs $outputs]
  set connections {}
  foreach port $ports {
    lappend connections ".$port\($port\)"
  }
  set text "module readback ([join $ports {, }]);\n"
  foreach port $inputs {
    append text "  input $port;\n"
  }
  foreach port $outputs {
    append text "  output $port;\n"
  }
  append text "  $cell u0 ([join $connections {, }]);\nendmodule\n"
  return $text
}

proc readback_check {} {
  set digits 8
  set library [pocv::library_file]
  set cell [pocv::env INVARRO_CELL]
  set slew [pocv::positive INVARRO_SLEW]
  set load [pocv::positive INVARRO_LOAD]

  pocv::capture {
    set ::sta_pocv_mode normal
    set ::sta_preset_clear_arcs_enabled 1
    read_liberty $library
  }
  pocv::capture {set lib_cells [get_lib_cells */$cell]}
  if {[llength $lib_cells] != 1} {
    error "[llength $lib_cells] cells named $cell"
  }

  # Ports by direction
  set inputs {}
  set outputs {}
  set clocks {}
  pocv::capture {
    foreach pin [get_lib_pins -of_objects [lindex $lib_cells 0]] {
      set name [get_name $pin]
      switch [get_property $pin direction] {
        input {
          lappend inputs $name
          if {[get_property $pin is_clock]} {
            lappend clocks $name
          }
        }
        output {
          lappend outputs $name
        }
        internal {}
        default {
          error "pin $name of $cell is [get_property $pin direction]"
        }
      }
    }
  }
  if {[llength $clocks] > 1} {
    error "$cell has more than one clock pin: $clocks"
  }

  # One-instance netlist
  set channel [file tempfile netlist /tmp/invarro_readback.v]
  puts -nonewline $channel [readback_netlist $cell $inputs $outputs]
  close $channel
  set status [catch {
    pocv::capture {
      read_verilog $netlist
      link_design readback
    }
  } message]
  file delete $netlist
  if {$status} {
    error $message
  }

  # Constraints
  set data_inputs [lsearch -all -inline -exact -not $inputs [lindex $clocks 0]]
  pocv::capture {
    if {$clocks eq {}} {
      create_clock -name clk -period 10
    } else {
      create_clock -name clk -period 10 [get_ports $clocks]
      set_clock_transition $slew [get_clocks clk]
    }
    if {$data_inputs ne {}} {
      set_input_delay 0 -clock clk [get_ports $data_inputs]
      set_input_transition $slew [get_ports $data_inputs]
    }
    set_output_delay 0 -clock clk [get_ports $outputs]
    set_load $load [get_ports $outputs]
  }
  set quantile $::sta_pocv_quantile

  # Delay arcs and output edges
  set arcs [pocv::delay_arcs u0]
  if {$arcs eq {}} {
    error "$cell has no delay arc"
  }
  set keys {}
  foreach arc $arcs {
    lassign $arc from to role from_edge to_edge
    if {"$from $to $to_edge" in $keys} {
      error "$from->$to has two arcs to a $to_edge edge, which a readback line cannot tell apart"
    }
    lappend keys "$from $to $to_edge"
  }

  # Reports of each arc
  set lines {}
  foreach arc $arcs {
    lassign $arc from to role from_edge to_edge
    if {$from in $clocks} {
      set start u0/$from
      pocv::capture {set start_args [list -from [get_pins $start]]}
    } else {
      set start $from
      pocv::capture {set start_args [list -${from_edge}_from [get_ports $start]]}
    }
    set reports [pocv::arc_reports u0 $arcs $arc $start_args $digits]

    foreach type {max min} {
      set name "$from->$to $to_edge $type"
      lassign [pocv::arc_stages $name $reports $type u0 $to $to_edge $start] statistical nominal
      foreach pair [list $statistical $nominal] {
        set before [lindex $pair 0]

        # OpenSTA holds slews as floats in seconds, so we allow two float steps on top of the
        # rounding. A larger gap would move the lookup off the asked point.
        set allowed [expr {0.5 * pow(10, -$digits) + $slew * pow(2, -22)}]
        if {abs([dict get $before slew] - $slew) > $allowed} {
          error "$name: input slew [dict get $before slew] at $start is not $slew"
        }
      }
      set statistical [lindex $statistical 1]
      set nominal [lindex $nominal 1]

      set sigma [dict get $statistical sigma]
      if {$sigma eq ""} {
        error "$name: no sigma line for u0/$to"
      }
      set sign [expr {$type eq "max" ? 1 : -1}]
      set slew_sigma [expr {$sign * ([dict get $statistical slew] - [dict get $nominal slew]) / $quantile}]
      if {abs($slew_sigma) < 0.5 * pow(10, -$digits)} {
        set slew_sigma 0.0
      }
      lappend lines [format "readback %s %s %s %s delay_sigma %s slew_sigma %.*f" \
        $from $to $to_edge $type $sigma $digits $slew_sigma]
    }
  }
  return $lines
}

if {[catch {readback_check} lines]} {
  puts "readback: FAIL [pocv::one_line $lines]"
  exit 1
}
foreach line $lines {
  puts $line
}
exit 0
