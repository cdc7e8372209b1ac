* ring_ptap, written by haa::ring -type ptap -around {0 0 10 10} -name ring_ptap from its parameters
.subckt ring_ptap vss
.ends ring_ptap
