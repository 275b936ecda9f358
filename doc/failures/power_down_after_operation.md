# Power-down current after a period awake

**Seen:** 171 nA of power-down current at ff 1.98 V 70 C (limit 100 nA) in a pd run started with
VG at VDD - 0.7 V, where the servo leaves it, against 15 nA from the pd bench's own start with EN
low. It lasts for seconds after every EN fall.

**Cause:** C_int holds VG where the servo left it, so M1's 1:16 copy XMQ stays on in power-down.
Its only cut was the lvt switch XSQ in its drain, at Vsg = 0, which leaked about 70 nA at ff 70 C;
the mirror below copied that current out of VPC, which bias_gen holds at VDD in power-down. The
pd bench started from an operating point with EN low, where VG sits at its leakage balance near
VDD and the copy is off, so it never saw the case.

**Fix:** the copy is cut at its source by a standard-Vt PMOS (8/0.5 um, gate on PD), so its drain
and the mirror are untouched while awake (a standard-Vt switch in the drain had left the copy at
the edge of triode at ss, which the lvt switch was chosen to avoid). The pd bench now also enters
power-down from the awake state, at every corner, and the row holds the worse of its two cases.
