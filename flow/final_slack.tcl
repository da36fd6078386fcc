# Worst slacks of the routed design

# Write the worst setup and hold slack of each corner, with the extracted parasitics loaded
set slack_file [open $::env(LNA_CTRL_SLACK_FILE) w]
puts $slack_file "# written by flow/final_slack.tcl"
foreach corner {slow fast} {
    puts $slack_file "setup $corner [sta::worst_slack -max -corner $corner]"
    puts $slack_file "hold $corner [sta::worst_slack -min -corner $corner]"
}
close $slack_file
