sizes: the passives of the size list at their drawn values

* each capacitor's bottom plate is held at 0 V by its own sense source
Xmim1 t1 b1 mim_smallest
Xmim2 t2 b2 mim_larger
Xmim3 t3 b3 mim_largest
Vt1 t1 0 dc 0 ac 1
Vt2 t2 0 dc 0 ac 1
Vt3 t3 0 dc 0 ac 1
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0

* 0.1 V across each resistor about mid-supply, its ring at 0 V
Xres1 a1 n1 0 res_narrow_shortest
Xres2 a2 n2 0 res_wide_shortest
Xres3 a3 n3 0 res_w0p69
Xres4 a4 n4 0 res_w2p85
Xres5 a5 n5 0 res_larger
Xres6 a6 n6 0 res_longest
Va1 a1 0 {vdd/2 + 0.05}
Va2 a2 0 {vdd/2 + 0.05}
Va3 a3 0 {vdd/2 + 0.05}
Va4 a4 0 {vdd/2 + 0.05}
Va5 a5 0 {vdd/2 + 0.05}
Va6 a6 0 {vdd/2 + 0.05}
Vn1 n1 0 {vdd/2 - 0.05}
Vn2 n2 0 {vdd/2 - 0.05}
Vn3 n3 0 {vdd/2 - 0.05}
Vn4 n4 0 {vdd/2 - 0.05}
Vn5 n5 0 {vdd/2 - 0.05}
Vn6 n6 0 {vdd/2 - 0.05}

.control
ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let c1 = imag(i(vb1)) / w * 1e15
let c2 = imag(i(vb2)) / w * 1e12
let c3 = imag(i(vb3)) / w * 1e12
echo "mim_smallest_ff = $&c1"
echo "mim_larger_pf = $&c2"
echo "mim_largest_pf = $&c3"

op
let r1 = 0.1 / i(vn1) / 1e3
let r2 = 0.1 / i(vn2)
let r3 = 0.1 / i(vn3) / 1e3
let r4 = 0.1 / i(vn4) / 1e3
let r5 = 0.1 / i(vn5) / 1e3
let r6 = 0.1 / i(vn6) / 1e3
echo "res_narrow_shortest_kohm = $&r1"
echo "res_wide_shortest_ohm = $&r2"
echo "res_w0p69_kohm = $&r3"
echo "res_w2p85_kohm = $&r4"
echo "res_larger_kohm = $&r5"
echo "res_longest_kohm = $&r6"
.endc

.end
