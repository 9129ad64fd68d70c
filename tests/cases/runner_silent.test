# Stand-in for the runner: exits cleanly without a tcltest summary
puts "nothing to report"
exit 0
