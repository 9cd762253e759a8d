"""Lab 1's block: the differential reference ladder (ladder.sch, subckt `ladder`)."""
