dac16 unit cell output resistance

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref iref 0 10u
Xbias vdd vss iref vcasc ubias
Xcell vdd iref vcasc vss vdd outp outn ucell
Vp outp 0 dc 0.9 ac 1
Vn outn 0 0.9

.control
op
let vsd_src = v(vdd) - v(xcell.a)
let vsd_casc = v(xcell.a) - v(xcell.c)
let vsd_sw = v(xcell.c) - v(outp)
let i_cell = i(vp) * 1e6
echo "vsd_src_v = $&vsd_src"
echo "vsd_casc_v = $&vsd_casc"
echo "vsd_sw_v = $&vsd_sw"
echo "vcasc_v = $&v(vcasc)"
echo "vbias_v = $&v(iref)"
echo "i_cell_ua = $&i_cell"

ac lin 1 1k 1k
let rout_ac = 1e-6 / mag(i(vp))
echo "rout_ac_mohm = $&rout_ac"

* inverse slope between the two ends of the window, signed so that a wrong slope fails
dc Vp 0.85 0.95 0.01
let i_low = i(vp)[0]
let i_high = i(vp)[10]
let rout_dc = 0.1e-6 / (i_low - i_high)
echo "rout_dc_mohm = $&rout_dc"
.endc

.end
