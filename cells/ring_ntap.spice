* ring_ntap, written by haa::ring -type ntap -around {0 0 10 10} -name ring_ntap from its parameters
.subckt ring_ntap vdd
.ends ring_ntap
