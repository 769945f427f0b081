set case_dir [file dirname [file normalize [info script]]]
source [file join $case_dir .. .. .. sta pocv_report.tcl]

proc parse_report {} {
  set file [pocv::env INVARRO_REPORT]
  if {![file isfile $file]} {
    error "no report file $file"
  }
  set channel [open $file r]
  set text [read $channel]
  close $channel

  set lines {}
  foreach path [pocv::parse_paths $text] {
    foreach stage [dict get $path stages] {
      lappend lines [format "stage %s %s %s %s %s slew %s delay %s sigma %s" \
        [dict get $path type] [dict get $path start] [dict get $stage pin] \
        [dict get $stage cell] [pocv::edge_name [dict get $stage edge]] \
        [dict get $stage slew] [dict get $stage delay] \
        [expr {[dict get $stage sigma] eq "" ? "none" : [dict get $stage sigma]}]]
    }
  }
  return $lines
}

if {[catch {parse_report} lines]} {
  puts "pocv: FAIL [pocv::one_line $lines]"
  exit 1
}
foreach line $lines {
  puts $line
}
puts "parse: pass"
exit 0
