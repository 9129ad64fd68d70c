library (stand_in) { }
