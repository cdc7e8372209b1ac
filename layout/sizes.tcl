# device sizes of the unit cell, shared by its replica in ubias
set sizes(src) {w 3 l 6 nf 1 dummy 0}
set sizes(casc) {w 4 l 0.5 nf 2 dummy 1}
set sizes(sw) {w 2 l 0.15 nf 1 dummy 1}

# bias: the vcasc diode, the source quarter copied for its current, and the
# nmos diode and sink of that current with their fingers
set sizes(weak) {w 1 l 4.5 nf 1 dummy 0}
set sizes(copy) {w 3.5 l 7 nf 1 dummy 0}
set sizes(mirror) {w 8 l 0.5 dummy 0}
set sizes(fingers) {vcasc 2 ref 2}
