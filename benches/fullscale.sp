dac16 full scale, all 16 cells steered to outp

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref iref 0 10u

* d low steers a cell to outp
Xdac vdd vss iref 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd outp outn dac16
Vp outp 0 0.9
Vn outn 0 0.9

.control
op
let i_fs = i(vp) * 1e6
let i_off = i(vn) * 1e6
echo "i_fs_ua = $&i_fs"
echo "i_outn_ua = $&i_off"
echo "vbias_v = $&v(iref)"
echo "vcasc_v = $&v(xdac.vcasc)"
.endc

.end
