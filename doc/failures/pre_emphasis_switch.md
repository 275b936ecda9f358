# The pre-emphasis arm's NMOS switch turned off at the top of TAP's swing

**Seen:** with an lvt NMOS of 40 um the closed arm's R3 was 7.3 kOhm at ss 1.62 V 0 C (5.0 kOhm at
typical) and the boost fell to 10.5 dB. At 400 um, 157 Ohm at 0.9 V, but the impedance bench's
C-V sweep showed R3 rising from 5.76 kOhm with TAP at 0.75 V to 8.2 kOhm at 1.0 V and 16.9 kOhm at
1.05 V. At full scale (200 mV rms at OUT, 1 kHz) TAP swings about 0.73 to 1.07 V, since the
signal current crosses R1 = 60 kOhm, and C_PE's plate follows it.

**Cause:** the switch sits mid-rail with its body at VSS; at ss its gate has 0.55 to 0.9 V over
the swing against a threshold raised by the body effect, so it leaves strong inversion above
about 0.95 V. No width fixes an exponential.

**Fix:** a CMOS pair: the 400 um lvt NMOS and a 160 um PMOS in an n-well of its own on N3, the
R3 side, so that no junction on the arm sees VDD and the well diode conducts only when C_PE is
above TAP, never into C_PE while it is precharged. R3 now moves by 161 Ohm over 0.75 to 1.05 V at
ss (18 Ohm at tt, 2 Ohm at ff).

**Later:** with the gate driven from a 0.5 um inverter, the closing edge put a 190 mV, 15 ns spike
on TAP behind 15 kOhm through the switch's overlap capacitance; 8 um long drivers slow both gates'
edges, and the spike is 14 to 23 mV for a few ns.
