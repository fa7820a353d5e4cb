# Hook of the stock flow before its detailed route (PRE_DETAIL_ROUTE_TCL in
# flow/config.mk). The stock detail_route.tcl sources it after loading
# 5_1_grt.odb, before its first detailed_route.
#
# Detailed route takes global route's access points (-no_pin_access in
# DETAILED_ROUTE_ARGS). When the stock script's antenna repair after detailed
# route inserts diodes, it calls detailed_route again with the same arguments,
# and the new diodes have no access points: the router stopped with DRT-0218
# ("Guide is not connected to design", notes/flow-antenna-diode-pin-access.md).
# So every call after the first computes the access points again, one a pin as
# in global route (flow/pre_global_route.tcl). The first call is unchanged.
# (The stock script sources this file inside a procedure: the state is global.)
set ::adsteer_detailed_route_calls 0
if {[info commands adsteer_stock_detailed_route] eq ""} {
    rename detailed_route adsteer_stock_detailed_route
}
proc adsteer_detailed_route_args {call args} {
    if {$call <= 1} {
        return $args
    }
    set out [lsearch -all -inline -not -exact $args -no_pin_access]
    lappend out -min_access_points 1
    return $out
}
proc detailed_route {args} {
    incr ::adsteer_detailed_route_calls
    set run [adsteer_detailed_route_args $::adsteer_detailed_route_calls {*}$args]
    if {$::adsteer_detailed_route_calls > 1} {
        puts "adsteer: detailed_route call $::adsteer_detailed_route_calls (after an\
              antenna repair) computes pin access: $run"
    }
    uplevel 1 [list adsteer_stock_detailed_route {*}$run]
}
