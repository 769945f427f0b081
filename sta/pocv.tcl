set pocv_dir [file dirname [file normalize [info script]]]
source [file join $pocv_dir pocv_report.tcl]

proc pocv_check {dir} {
  set digits 6
  set library [pocv::library_file]
  set ocv_cells [pocv::ocv_cells $library]
  if {$ocv_cells eq {}} {
    error "no cell of $library has ocv_sigma tables"
  }

  # Design and constraints
  pocv::capture {
    set ::sta_pocv_mode normal
    set ::sta_preset_clear_arcs_enabled 1
    read_liberty $library
    read_verilog [file join $dir pocv_path.v]
    link_design pocv_path
    create_clock -name clk -period 10 [get_ports clk]
    set_clock_transition 0.1 [get_clocks clk]
    set_input_delay 1 -clock clk [get_ports {a reset_b}]
    set_output_delay 1 -clock clk [get_ports q]
    set_input_transition 0.1 [get_ports {a reset_b}]
    set_load 0.01 [get_ports q]
  }
  set quantile $::sta_pocv_quantile
  set ports [dict create inv/A a flop/RESET_B reset_b]

  # Arcs that must be there
  set arcs {}
  foreach instance {inv flop} {
    pocv::capture {set cell [get_property [get_cells $instance] ref_name]}
    foreach arc [pocv::delay_arcs $instance] {
      lappend arcs [concat $instance $cell $arc]
    }
  }
  set found {}
  foreach arc $arcs {
    lassign $arc instance cell from to role from_edge to_edge
    lappend found "$instance $from $to $to_edge"
  }
  foreach wanted {{inv A Y rise} {inv A Y fall} {flop CLK Q rise} {flop CLK Q fall} {flop RESET_B Q fall}} {
    if {$wanted ni $found} {
      lassign $wanted instance from to edge
      error "no $from->$to $edge arc on $instance"
    }
  }

  # Reports of each arc
  set lines {}
  foreach arc $arcs {
    lassign $arc instance cell from to role from_edge to_edge
    if {$role eq "Reg Clk to Q"} {
      set start $instance/$from
      pocv::capture {set start_args [list -from [get_pins $start]]}
    } else {
      set start [dict get $ports $instance/$from]
      pocv::capture {set start_args [list -${from_edge}_from [get_ports $start]]}
    }
    set instance_arcs [lmap other $arcs {
      if {[lindex $other 0] ne $instance} continue
      lrange $other 2 end
    }]
    set reports [pocv::arc_reports $instance $instance_arcs [lrange $arc 2 end] $start_args $digits]

    foreach type {max min} {
      set name "$cell $from->$to $to_edge $type"
      lassign [pocv::arc_stages $name $reports $type $instance $to $to_edge $start] \
        statistical nominal path
      set statistical [lindex $statistical 1]
      set nominal [lindex $nominal 1]

      # Sigma of every cell stage
      foreach stage [dict get $path stages] {
        if {[dict get $stage cell] in $ocv_cells} {
          pocv::capture {set direction [get_property [get_pins [dict get $stage pin]] direction]}
          if {$direction eq "output"
              && ([dict get $stage sigma] eq "" || [dict get $stage sigma] == 0)} {
            error "$name: stage [dict get $stage pin] has no sigma"
          }
        }
      }

      set sigma [dict get $statistical sigma]
      if {$sigma eq ""} {
        set sigma 0
      }
      set mean [dict get $nominal delay]
      set sign [expr {$type eq "max" ? 1 : -1}]
      set slew_sigma [expr {$sign * ([dict get $statistical slew] - [dict get $nominal slew]) / $quantile}]
      if {$cell in $ocv_cells && $slew_sigma <= 0} {
        error "$name: stage $instance/$to has no slew sigma"
      }
      if {abs($slew_sigma) < 0.5 * pow(10, -$digits)} {
        set slew_sigma 0.0
      }
      set tolerance [expr {(2 + $quantile) * 0.5 * pow(10, -$digits) + 2e-7}]
      set shift [expr {[dict get $statistical delay] - $mean - $sign * $quantile * $sigma}]
      if {abs($shift) > $tolerance} {
        error "$name: delay [dict get $statistical delay] is not mean $mean and $quantile sigma $sigma"
      }
      lappend lines [format "pocv: %s mean %s sigma %s slew_sigma %.*f" \
        $name $mean $sigma $digits $slew_sigma]
    }
  }
  return $lines
}

if {[catch {pocv_check $pocv_dir} lines]} {
  puts "pocv: FAIL [pocv::one_line $lines]"
  exit 1
}
foreach line $lines {
  puts $line
}
puts "pocv: pass, [llength $lines] paths"
exit 0
