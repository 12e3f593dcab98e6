# A corner without a constrained path has an unbounded slack. It is printed as INF, which the bench
# refuses.
proc slack_text { value unit } {
  if { abs($value) > 1e-6 } {
    return INF
  }
  return [format "%.4f" [expr { $value / $unit }]]
}

# Latest and earliest arrival of a clock's rising edge at its register clock pins, from the ideal
# edge at clk_2g's port. A generated clock carries its source path in the arrival.
proc latency_text { clock } {
  set pins [all_registers -clock $clock -clock_pins]
  if { [llength $pins] == 0 } {
    error "no registers on clock $clock"
  }
  set late -1e30
  set early 1e30
  foreach pin $pins {
    set late [expr { max($late, [get_property $pin arrival_max_rise]) }]
    set early [expr { min($early, [get_property $pin arrival_min_rise]) }]
  }
  return [format "latency %s max %.4f min %.4f" $clock $late $early]
}
