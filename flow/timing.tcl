# Routed counter at one corner with a 5% derate, in OpenSTA

read_liberty $::env(CORNER_LIB)
read_verilog $::env(NETLIST)
link_design counter
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
check_setup -verbose

# A design with no timed path would show an infinite slack, which must not pass.
set setup [sta::worst_slack_cmd max]
set hold  [sta::worst_slack_cmd min]
foreach slack [list $setup $hold] {
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        puts stderr "timing: no timed path (worst slack $slack)"
        exit 1
    }
}

puts [format "period = %.4f" [get_property [get_clocks clk] period]]

# slack from seconds to ns
puts [format "setup_slack = %.4f" [expr $setup * 1e9]]
puts [format "hold_slack = %.4f" [expr $hold * 1e9]]
