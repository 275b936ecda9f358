# Power-down current from a pull-up and from short inverters

**Seen:** 61.6 nA of power-down current at typical (pd bench) and 44 nA of analog leakage at ff
(operating point, EN low).

**Cause:** the PMOS feed of the cascode-gate generator was pulled to VDD in power-down while the
NMOS mirror below it kept sinking 57 nA, since the reference diode stays biased. At ff 70 C the
0.15 um inverters that make the power-down levels leaked 21 nA each through their off PMOS.

**Fix:** a series NMOS switch cuts the 50 nA copy in power-down, and the inverters are 0.5 um
long. Analog leakage in power-down is now 0.15 nA at typical and 2.4 nA at ff
(operating point with EN low, one run at each corner), and the pd bench gives 4.3 nA and 9.2 nA
with the sequencer in the sign-off run of 2026-12-19 whose figures the README lists.
