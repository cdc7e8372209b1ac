dac16 with mismatch: every cell alone, then every code

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref iref 0 10u
Vp outp 0 0.9
Vn outn 0 0.9

* code steers cells 1 to k to outp, cell steers one cell alone; d1 .. d16 are in switching order
Vcode code 0 0
Vcell cell 0 0
Bd1 d1 0 V = (v(code) > 1 - 0.5) || (abs(v(cell) - 1) < 0.5) ? 0 : {vdd}
Bdb1 db1 0 V = (v(code) > 1 - 0.5) || (abs(v(cell) - 1) < 0.5) ? {vdd} : 0
Bd2 d2 0 V = (v(code) > 2 - 0.5) || (abs(v(cell) - 2) < 0.5) ? 0 : {vdd}
Bdb2 db2 0 V = (v(code) > 2 - 0.5) || (abs(v(cell) - 2) < 0.5) ? {vdd} : 0
Bd3 d3 0 V = (v(code) > 3 - 0.5) || (abs(v(cell) - 3) < 0.5) ? 0 : {vdd}
Bdb3 db3 0 V = (v(code) > 3 - 0.5) || (abs(v(cell) - 3) < 0.5) ? {vdd} : 0
Bd4 d4 0 V = (v(code) > 4 - 0.5) || (abs(v(cell) - 4) < 0.5) ? 0 : {vdd}
Bdb4 db4 0 V = (v(code) > 4 - 0.5) || (abs(v(cell) - 4) < 0.5) ? {vdd} : 0
Bd5 d5 0 V = (v(code) > 5 - 0.5) || (abs(v(cell) - 5) < 0.5) ? 0 : {vdd}
Bdb5 db5 0 V = (v(code) > 5 - 0.5) || (abs(v(cell) - 5) < 0.5) ? {vdd} : 0
Bd6 d6 0 V = (v(code) > 6 - 0.5) || (abs(v(cell) - 6) < 0.5) ? 0 : {vdd}
Bdb6 db6 0 V = (v(code) > 6 - 0.5) || (abs(v(cell) - 6) < 0.5) ? {vdd} : 0
Bd7 d7 0 V = (v(code) > 7 - 0.5) || (abs(v(cell) - 7) < 0.5) ? 0 : {vdd}
Bdb7 db7 0 V = (v(code) > 7 - 0.5) || (abs(v(cell) - 7) < 0.5) ? {vdd} : 0
Bd8 d8 0 V = (v(code) > 8 - 0.5) || (abs(v(cell) - 8) < 0.5) ? 0 : {vdd}
Bdb8 db8 0 V = (v(code) > 8 - 0.5) || (abs(v(cell) - 8) < 0.5) ? {vdd} : 0
Bd9 d9 0 V = (v(code) > 9 - 0.5) || (abs(v(cell) - 9) < 0.5) ? 0 : {vdd}
Bdb9 db9 0 V = (v(code) > 9 - 0.5) || (abs(v(cell) - 9) < 0.5) ? {vdd} : 0
Bd10 d10 0 V = (v(code) > 10 - 0.5) || (abs(v(cell) - 10) < 0.5) ? 0 : {vdd}
Bdb10 db10 0 V = (v(code) > 10 - 0.5) || (abs(v(cell) - 10) < 0.5) ? {vdd} : 0
Bd11 d11 0 V = (v(code) > 11 - 0.5) || (abs(v(cell) - 11) < 0.5) ? 0 : {vdd}
Bdb11 db11 0 V = (v(code) > 11 - 0.5) || (abs(v(cell) - 11) < 0.5) ? {vdd} : 0
Bd12 d12 0 V = (v(code) > 12 - 0.5) || (abs(v(cell) - 12) < 0.5) ? 0 : {vdd}
Bdb12 db12 0 V = (v(code) > 12 - 0.5) || (abs(v(cell) - 12) < 0.5) ? {vdd} : 0
Bd13 d13 0 V = (v(code) > 13 - 0.5) || (abs(v(cell) - 13) < 0.5) ? 0 : {vdd}
Bdb13 db13 0 V = (v(code) > 13 - 0.5) || (abs(v(cell) - 13) < 0.5) ? {vdd} : 0
Bd14 d14 0 V = (v(code) > 14 - 0.5) || (abs(v(cell) - 14) < 0.5) ? 0 : {vdd}
Bdb14 db14 0 V = (v(code) > 14 - 0.5) || (abs(v(cell) - 14) < 0.5) ? {vdd} : 0
Bd15 d15 0 V = (v(code) > 15 - 0.5) || (abs(v(cell) - 15) < 0.5) ? 0 : {vdd}
Bdb15 db15 0 V = (v(code) > 15 - 0.5) || (abs(v(cell) - 15) < 0.5) ? {vdd} : 0
Bd16 d16 0 V = (v(code) > 16 - 0.5) || (abs(v(cell) - 16) < 0.5) ? 0 : {vdd}
Bdb16 db16 0 V = (v(code) > 16 - 0.5) || (abs(v(cell) - 16) < 0.5) ? {vdd} : 0

Xdac vdd vss iref d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 db16 outp outn dac16

.control
set num_threads=1
dc vcell 0 16 1
let single = i(vp) - i(vp)[0]
let cells = single[1,16]
let mean = mean(cells)
let dev = 100 * (cells - mean) / mean
let unit_dev = dev[0]
echo "unit_dev_pct = $&unit_dev"
let d1 = dev[0]
echo "dev1_pct = $&d1"
let d2 = dev[1]
echo "dev2_pct = $&d2"
let d3 = dev[2]
echo "dev3_pct = $&d3"
let d4 = dev[3]
echo "dev4_pct = $&d4"
let d5 = dev[4]
echo "dev5_pct = $&d5"
let d6 = dev[5]
echo "dev6_pct = $&d6"
let d7 = dev[6]
echo "dev7_pct = $&d7"
let d8 = dev[7]
echo "dev8_pct = $&d8"
let d9 = dev[8]
echo "dev9_pct = $&d9"
let d10 = dev[9]
echo "dev10_pct = $&d10"
let d11 = dev[10]
echo "dev11_pct = $&d11"
let d12 = dev[11]
echo "dev12_pct = $&d12"
let d13 = dev[12]
echo "dev13_pct = $&d13"
let d14 = dev[13]
echo "dev14_pct = $&d14"
let d15 = dev[14]
echo "dev15_pct = $&d15"
let d16 = dev[15]
echo "dev16_pct = $&d16"
dc vcode 0 16 1
let steps = i(vp)
let lsb = (steps[16] - steps[0]) / 16
let code = v(code)
let inl = abs((steps - steps[0]) / lsb - code)
let inl_worst = vecmax(inl)
let full = (steps[16] - steps[0]) * 1e6
echo "inl_lsb = $&inl_worst"
echo "i_fs_ua = $&full"
.endc

.end
