# Worst slack at each corner, after the flow's own final report

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner {slow fast} {
    puts $report "$corner setup [format %.4f [sta::worst_slack -scene $corner -max]]"
    puts $report "$corner hold [format %.4f [sta::worst_slack -scene $corner -min]]"
}
close $report

# Crossings at each corner
set crossings $::env(REPORTS_DIR)/6_crossings.rpt
file delete $crossings
foreach corner {slow fast} {
    report_checks -scenes $corner -from [get_cells {window$*}] -to [get_clocks div_clk] \
        -endpoint_path_count 2 -format full_clock_expanded >> $crossings
    report_checks -scenes $corner -from [get_cells {count_clear$*}] -to [get_clocks div_clk] \
        -format full_clock_expanded >> $crossings
    report_checks -scenes $corner -from [get_clocks div_clk] -to [get_clocks clk] \
        -format full_clock_expanded >> $crossings
}
