# Detailed routing starts from the access points that global routing found
# (-no_pin_access in DETAILED_ROUTE_ARGS). A diode that antenna repair adds
# after the first pass has none, so every later pass finds them again.
rename detailed_route stock_detailed_route

proc detailed_route {args} {
  if {[info exists ::detailed_route_passes]} {
    set args [lsearch -all -inline -not -exact $args -no_pin_access]
  }
  set ::detailed_route_passes 1
  stock_detailed_route {*}$args
}
