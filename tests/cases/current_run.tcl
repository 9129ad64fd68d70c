# Stand-in study script for tests/current.test
puts "run $argv"
