# Stand-in library for tests/current.test
proc stand_in {} {return 1}
