# one access point a pin
# The stock scripts call pin_access and detailed_route without -min_access_points,
# and the tool's own minimum spent 27 of rx_logic's 38 CPU minutes in global routing
# on pin access alone, so both commands are wrapped to ask for one.
if {[info commands ::stock_pin_access] eq ""} {
  rename ::pin_access ::stock_pin_access
  proc ::pin_access {args} {
    ::stock_pin_access -min_access_points 1 {*}$args
  }
  rename ::detailed_route ::stock_detailed_route
  proc ::detailed_route {args} {
    ::stock_detailed_route -min_access_points 1 {*}$args
  }
}

source [file join [file dirname [info script]] padding.tcl]
