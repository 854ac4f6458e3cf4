# one corner at a time, as sign-off reads it
read_db $::env(ODB)
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

puts "setup_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"

# the derate in force: the worst register path is timed again without it, between
# the same two pins. Registers on the rising edge launch at time zero, so the
# arrival is all delay.
set clock_pins [all_registers -rise_clock clk -clock_pins]
foreach pin $clock_pins {
  set launching([get_full_name $pin]) 1
}

proc register_path { delay } {
  set path_end [lindex [find_timing_paths -path_delay $delay -from $::clock_pins -to [all_registers -data_pins]] 0]
  foreach pin [[$path_end path] pins] {
    if { [info exists ::launching([get_full_name $pin])] } {
      return [list $pin [$path_end pin] [$path_end data_arrival_time]]
    }
  }
  error "no launching register on the worst $delay path"
}

proc arrival { delay from to } {
  return [[lindex [find_timing_paths -path_delay $delay -from $from -to $to] 0] data_arrival_time]
}

lassign [register_path max] late_from late_to late
lassign [register_path min] early_from early_to early
set_timing_derate -early 1.0
set_timing_derate -late 1.0
set late_ratio [expr { $late / [arrival max $late_from $late_to] }]
set early_ratio [expr { $early / [arrival min $early_from $early_to] }]
puts "derate_pct [format %.3f [expr { 100.0 * min($late_ratio - 1.0, 1.0 - $early_ratio) }]]"
