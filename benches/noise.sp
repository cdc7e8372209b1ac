dac16 differential output current noise at codes 0, 8 and 16

Vdd vdd 0 {vdd}
Vss vss 0 0
* the ac value only names the input of the noise analysis; an ideal source adds no noise
Iref iref 0 dc 10u ac 1
Vp outp 0 0.9
Vn outn 0 0.9

* one ohm a source, so v(sp, sn) is the current of outp minus that of outn
Hp sp 0 Vp 1
Hn sn 0 Vn 1

* cells 1 to 8 of the sequence follow dl, cells 9 to 16 follow dh; 0 V steers to outp
Vcode code 0 0
Bdl dl 0 V = v(code) > 7.5 ? 0 : {vdd}
Bdbl dbl 0 V = v(code) > 7.5 ? {vdd} : 0
Bdh dh 0 V = v(code) > 15.5 ? 0 : {vdd}
Bdbh dbh 0 V = v(code) > 15.5 ? {vdd} : 0

Xdac vdd vss iref dl dl dl dl dl dl dl dl dh dh dh dh dh dh dh dh dbl dbl dbl dbl dbl dbl dbl dbl dbh dbh dbh dbh dbh dbh dbh dbh outp outn dac16

* lin keeps 1.11 MHz as the last point; a dec sweep stops short of it
.control
set num_threads=1

destroy all
alter vcode dc=0
noise v(sp, sn) iref lin 200 1k 1.11meg
let in = onoise_total * 1e9
if in > 0
  set in0 = $&in
  echo "in0_na = $in0"
end

destroy all
alter vcode dc=8
noise v(sp, sn) iref lin 200 1k 1.11meg
let in = onoise_total * 1e9
if in > 0
  set in8 = $&in
  echo "in8_na = $in8"
end

destroy all
alter vcode dc=16
noise v(sp, sn) iref lin 200 1k 1.11meg
let in = onoise_total * 1e9
if in > 0
  set in16 = $&in
  echo "in16_na = $in16"
end

* a code whose analysis failed or gave no positive figure withholds the result
if $?in0 & $?in8 & $?in16
  let codes = vector(3)
  let codes[0] = $in0
  let codes[1] = $in8
  let codes[2] = $in16
  let worst = vecmax(codes)
  echo "in_na = $&worst"
else
  echo "error: a noise analysis gave no positive output"
end
.endc

.end
