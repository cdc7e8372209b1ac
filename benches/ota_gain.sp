ota open-loop gain at outputs of 0.35, 0.9 and 1.45 V

* Rf as tia draws it (5.5 kOhm of res_xhigh_po_1p41) to the 0.9 V reference
.param level=0.9
Vdd vdd 0 {vdd}
Vref ref 0 0.9
Iref vdd ibias 10u
Xdut vdd 0 inp inn out ibias ota
XRf out ref 0 sky130_fd_pr__res_xhigh_po_1p41 l=3.69
CL out 0 1p
Vd inp ref dc 0 ac 1

* A servo holds the output at the level through the inverting input. Its
* pole is near 1e-10 Hz, so at 1 Hz the loop is open. A dc sweep of the
* input is not used: with the kit's resistor ngspice can jump to a solution
* with tens of volts inside the resistor's body, where its voltage
* coefficient makes the body's resistance negative.
Vlevel level 0 {level}
Eerror error 0 out level 100
Rslow error slow 1g
Cslow slow 0 1
Eservo inn ref slow 0 1

* the op of each level starts from its output, so that it does not settle
* on the far solution either
.nodeset v(out)={level}

.control
alterparam level = 0.35
reset
op
ac lin 1 1 1

alterparam level = 0.9
reset
op
ac lin 1 1 1

alterparam level = 1.45
reset
op
ac lin 1 1 1

* a wrong sense makes the servo's loop positive and the gain's real part
* negative; an output more than 1 mV off its level was not held
let a_low = ac1.out / (ac1.inp - ac1.inn)
let a_mid = ac2.out / (ac2.inp - ac2.inn)
let a_high = ac3.out / (ac3.inp - ac3.inn)
let gain_low = db(a_low)
let gain_mid = db(a_mid)
let gain_high = db(a_high)
let offset_mv = (op2.inp - op2.inn) * 1e3
compose gains values $&gain_low $&gain_mid $&gain_high
let held_low = abs(op1.out - 0.35)
let held_mid = abs(op2.out - 0.9)
let held_high = abs(op3.out - 1.45)
compose held values $&held_low $&held_mid $&held_high
let sense_low = real(a_low)
let sense_mid = real(a_mid)
let sense_high = real(a_high)
compose senses values $&sense_low $&sense_mid $&sense_high
let least = vecmin(gains)
let worst_held = vecmax(held)
let sense = vecmin(senses)
if (sense > 0) & (worst_held < 1e-3)
  echo "gain_035_db = $&gain_low"
  echo "gain_090_db = $&gain_mid"
  echo "gain_145_db = $&gain_high"
  echo "gain_db = $&least"
  echo "offset_mv = $&offset_mv"
else
  echo "the servo did not hold the output, or the gain is inverted: no gain"
end
.endc

.end
