# device sizes of the unit cell, shared by its replica in ubias
set sizes(src) {w 3 l 6 nf 1 dummy 0}
set sizes(casc) {w 4 l 0.5 nf 2 dummy 1}
set sizes(sw) {w 2 l 0.15 nf 1 dummy 1}

# bias: vcasc diode, nmos mirror and its fingers a branch
set sizes(weak) {w 1 l 5 nf 1 dummy 0}
set sizes(mirror) {w 8 l 4 dummy 0}
set sizes(fingers) {vcasc 1 vbias 4 ref 4}
