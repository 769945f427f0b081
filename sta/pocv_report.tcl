namespace eval pocv {
  variable descriptions {
    {^clock \S+ \((rise|fall) edge\)$}
    {^clock network delay \((ideal|propagated)\)$}
    {^(input|output) external delay$}
    {^clock reconvergence pessimism$}
    {^clock uncertainty$}
    {^library (setup|hold|recovery|removal) time$}
    {^data required time$}
  }
  variable delay_roles {combinational {Reg Clk to Q} {Reg Set/Clr}}
  variable check_roles {setup hold recovery removal width period skew nochange}
}

proc pocv::one_line {text} {
  return [string trim [regsub -all {\s*\n\s*} $text " | "]]
}

# Captured run of a script
proc pocv::capture {script} {
  sta::redirect_string_begin
  set status [catch {uplevel 1 $script} result]
  set text [sta::redirect_string_end]

  if {$status != 0} {
    error [pocv::one_line $result]
  }
  foreach line [split $text "\n"] {
    if {[regexp {^\s*(Warning|Error)\M} $line]} {
      error [pocv::one_line $line]
    }
  }
  return $text
}

proc pocv::env {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "environment variable $name is not set"
  }
  return $::env($name)
}

proc pocv::positive {name} {
  set value [pocv::env $name]
  if {![string is double -strict $value] || $value <= 0} {
    error "$name is not a positive number: $value"
  }
  return $value
}

proc pocv::library_file {} {
  set file [pocv::env INVARRO_LIBERTY]
  if {![file isfile $file] || ![file readable $file]} {
    error "no library file $file"
  }
  return $file
}

# Cells with ocv_sigma tables
proc pocv::ocv_cells {file} {
  set channel [open $file r]
  set text [read $channel]
  close $channel

  set cells {}
  set cell ""
  foreach line [split $text "\n"] {
    if {[regexp {^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)} $line -> name]} {
      set cell $name
    } elseif {$cell ne "" && [regexp {^\s*ocv_sigma_} $line]} {
      if {[lsearch -exact $cells $cell] < 0} {
        lappend cells $cell
      }
    }
  }
  return $cells
}

# Header label columns
proc pocv::parse_header {line} {
  set columns {}
  foreach range [regexp -all -inline -indices {\S+} $line] {
    lassign $range first last
    dict set columns [string range $line $first $last] [list $first $last]
  }
  if {[lindex [dict keys $columns] end] ne "Description"} {
    error "header does not end in Description: $line"
  }
  if {![dict exists $columns Variation]} {
    error "report has no Variation column: [string trim $line]"
  }
  foreach label {Slew Delay Time} {
    if {![dict exists $columns $label]} {
      error "report has no $label column: [string trim $line]"
    }
  }
  return $columns
}

# One table row
proc pocv::parse_row {line columns number} {
  set description [lindex [dict get $columns Description] 0]
  set ends {}
  dict for {label range} $columns {
    dict set ends [lindex $range 1] $label
  }
  set unparsed "line $number cannot be parsed: [string trim $line]"

  if {[string length $line] <= $description
      || [string index $line [expr {$description - 1}]] ne " "
      || [string index $line [expr {$description - 3}]] ne " "} {
    error $unparsed
  }
  set edge [string index $line [expr {$description - 2}]]
  if {$edge ni {" " ^ v}} {
    error $unparsed
  }
  set text [string range $line $description end]
  if {[regexp {^\s|\s$} $text]} {
    error $unparsed
  }

  set row [dict create edge [string trim $edge] text $text]
  set numbers [string range $line 0 [expr {$description - 4}]]
  foreach range [regexp -all -inline -indices {\S+} $numbers] {
    lassign $range first last
    set value [string range $numbers $first $last]
    if {![dict exists $ends $last] || ![regexp {^-?[0-9]+\.[0-9]+$} $value]} {
      error $unparsed
    }
    dict set row [dict get $ends $last] $value
  }
  return $row
}

# A sigma line belongs to the pin line below it. Any line outside this grammar fails, so a
# change in OpenSTA's report cannot pass unread.
proc pocv::parse_paths {text} {
  variable descriptions

  set paths {}
  set path {}
  set columns {}
  set sigma ""
  set section none
  set number 0
  foreach line [split $text "\n"] {
    incr number
    if {[string trim $line] eq ""} {
      continue
    }

    # Path head
    if {[regexp {^Startpoint: (\S+)( \(.*\))?$} $line -> start]} {
      if {$path ne {}} {
        lappend paths [pocv::finished $path]
      }
      set path [dict create start $start stages {}]
      set columns {}
      set section head
      continue
    }
    if {$line eq "No paths found."} {
      error "no path found"
    }
    if {$section eq "none"} {
      error "line $number is outside a path: [string trim $line]"
    }
    if {$section eq "head"} {
      if {[regexp {^Endpoint: (\S+)( \(.*\))?$} $line -> end]} {
        dict set path end $end
      } elseif {[regexp {^Path Group: (\S+)$} $line -> group]} {
        dict set path group $group
      } elseif {[regexp {^Path Type: (max|min)$} $line -> type]} {
        dict set path type $type
      } elseif {[regexp {Description\s*$} $line]} {
        set columns [pocv::parse_header $line]
        set section arrival
      } else {
        error "line $number cannot be parsed: [string trim $line]"
      }
      continue
    }
    if {[regexp {^-+$} $line]} {
      continue
    }

    # Table rows
    set row [pocv::parse_row $line $columns $number]
    set description [dict get $row text]
    set labels [lsort [dict keys [dict remove $row edge text]]]
    if {$description eq "sigma"} {
      if {$section ne "arrival" || $sigma ne "" || $labels ne "Variation"} {
        error "line $number cannot be parsed: [string trim $line]"
      }
      set sigma [dict get $row Variation]
      continue
    }
    if {"Variation" in $labels} {
      error "line $number cannot be parsed: [string trim $line]"
    }
    if {$sigma eq "" && [regexp {^slack \((MET|VIOLATED)\)$} $description]} {
      if {$section ne "required"} {
        error "line $number: slack before the data arrival time"
      }
      set section slack
      dict set path complete 1
      continue
    }
    if {[regexp {^(\S+) \((\S+)\)$} $description -> pin cell]} {
      if {[dict get $row edge] eq ""} {
        error "line $number cannot be parsed: [string trim $line]"
      }
      if {$section eq "arrival"} {
        set stage [dict create pin $pin cell $cell edge [dict get $row edge] sigma $sigma]
        foreach label {Slew Delay Time} {
          set value ""
          if {[dict exists $row $label]} {
            set value [dict get $row $label]
          }
          dict set stage [string tolower $label] $value
        }
        dict lappend path stages $stage
      }
      set sigma ""
      continue
    }
    if {$sigma ne ""} {
      error "line $number: sigma line is not followed by a pin"
    }
    if {$description eq "data arrival time"} {
      if {$section eq "arrival"} {
        set section required
      }
      continue
    }
    set known 0
    foreach pattern $descriptions {
      if {[regexp $pattern $description]} {
        set known 1
        break
      }
    }
    if {!$known} {
      error "line $number cannot be parsed: [string trim $line]"
    }
  }

  if {$path ne {}} {
    lappend paths [pocv::finished $path]
  }
  if {$paths eq {}} {
    error "report holds no path"
  }
  return $paths
}

proc pocv::finished {path} {
  foreach key {end group type} {
    if {![dict exists $path $key]} {
      error "path from [dict get $path start] has no $key line"
    }
  }
  if {[dict get $path stages] eq {}} {
    error "path from [dict get $path start] has no stages"
  }
  if {![dict exists $path complete]} {
    error "path from [dict get $path start] ends before its slack line"
  }
  return [dict remove $path complete]
}

# The report's only path
proc pocv::only_path {text type} {
  set paths [pocv::parse_paths $text]
  if {[llength $paths] != 1} {
    error "[llength $paths] paths where one was asked for"
  }
  set path [lindex $paths 0]
  if {[dict get $path type] ne $type} {
    error "a [dict get $path type] path where a $type path was asked for"
  }
  return $path
}

# Stage pair at a pin
proc pocv::stage_pair {path pin} {
  set stages [dict get $path stages]
  for {set i 1} {$i < [llength $stages]} {incr i} {
    if {[dict get [lindex $stages $i] pin] eq $pin} {
      return [list [lindex $stages [expr {$i - 1}]] [lindex $stages $i]]
    }
  }
  error "path from [dict get $path start] has no stage at $pin"
}

proc pocv::edge_name {edge} {
  return [expr {$edge eq "^" ? "rise" : "fall"}]
}

# Delay arcs of an instance
proc pocv::delay_arcs {instance} {
  variable delay_roles
  variable check_roles

  set arcs {}
  pocv::capture {
    foreach edge [concat {*}[get_timing_edges -of_objects [get_cells $instance]]] {
      set role [$edge role]
      if {$role in $check_roles} {
        continue
      }
      if {$role ni $delay_roles} {
        error "arc role '$role' of $instance is not handled"
      }
      set from [get_property [$edge from_pin] lib_pin_name]
      set to [get_property [$edge to_pin] lib_pin_name]
      foreach arc [$edge timing_arcs] {
        lappend arcs [list $from $to $role [$arc from_edge_name] [$arc to_edge_name]]
      }
    }
  }
  return $arcs
}

proc pocv::fields_args {digits} {
  return [list -fields {slew variation} -digits $digits -format full]
}

# OpenSTA keeps one slew a pin and edge, the worst over the arcs into it, so we disable the
# other arcs into the same pin while these reports run.
proc pocv::arc_reports {instance arcs arc start_args digits} {
  lassign $arc from to role from_edge to_edge
  set others {}
  foreach other $arcs {
    lassign $other other_from other_to
    if {$other_to eq $to && $other_from ne $from && $other_from ni $others} {
      lappend others $other_from
    }
  }

  set reports {}
  pocv::capture {
    foreach other $others {
      set_disable_timing -from $other -to $to [get_cells $instance]
    }
  }
  foreach mode {normal scalar} {
    pocv::capture {set ::sta_pocv_mode $mode}
    foreach type {max min} {
      dict set reports $type $mode [pocv::capture {
        report_checks -path_delay $type {*}$start_args \
          -${to_edge}_through [get_pins $instance/$to] {*}[pocv::fields_args $digits]
      }]
    }
  }
  pocv::capture {
    foreach other $others {
      unset_disable_timing -from $other -to $to [get_cells $instance]
    }
    set ::sta_pocv_mode normal
  }
  return $reports
}

# Arc output stages by mode
proc pocv::arc_stages {name reports type instance to to_edge start} {
  set stages {}
  foreach mode {normal scalar} {
    if {[catch {
      set path [pocv::only_path [dict get $reports $type $mode] $type]
      lassign [pocv::stage_pair $path $instance/$to] before stage
    } message]} {
      error "$name: $message"
    }
    if {[dict get $before pin] ne $start} {
      error "$name: the path reaches $instance/$to from [dict get $before pin], not $start"
    }
    if {[pocv::edge_name [dict get $stage edge]] ne $to_edge} {
      error "$name: the path has the wrong edge at $instance/$to"
    }
    if {$mode eq "normal"} {
      set statistical_path $path
    }
    lappend stages [list $before $stage]
  }
  return [list {*}$stages $statistical_path]
}
