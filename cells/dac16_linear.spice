* dac16_linear, written by layout/dac16_linear.tcl from its parameters
.subckt dac16_linear vdd vss iref d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 db16 outp outn
Xbias vdd vss iref vcasc ubias
X1 vdd iref vcasc d1 db1 outp outn ucell
X2 vdd iref vcasc d2 db2 outp outn ucell
X3 vdd iref vcasc d3 db3 outp outn ucell
X4 vdd iref vcasc d4 db4 outp outn ucell
X5 vdd iref vcasc d5 db5 outp outn ucell
X6 vdd iref vcasc d6 db6 outp outn ucell
X7 vdd iref vcasc d7 db7 outp outn ucell
X8 vdd iref vcasc d8 db8 outp outn ucell
X9 vdd iref vcasc d9 db9 outp outn ucell
X10 vdd iref vcasc d10 db10 outp outn ucell
X11 vdd iref vcasc d11 db11 outp outn ucell
X12 vdd iref vcasc d12 db12 outp outn ucell
X13 vdd iref vcasc d13 db13 outp outn ucell
X14 vdd iref vcasc d14 db14 outp outn ucell
X15 vdd iref vcasc d15 db15 outp outn ucell
X16 vdd iref vcasc d16 db16 outp outn ucell
.ends dac16_linear
