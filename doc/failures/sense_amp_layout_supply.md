# sense_amp layout: supply rejection lost through IB2's and OUT's wiring

**Seen:** with the first drawn block in the whole macro, the supply-to-output gain at ff 1.98 V 70 C
rose from -40.7 dB (extracted devices, no wiring capacitance) to -34.9 dB against the -34 dB limit,
flat from 1 to 10 MHz. Taking single wiring capacitors out of the extracted netlist named the
culprits: IB2 to VSS 24 fF and IB2 to OUT 14 fF (each alone back to -37.0 dB), OUT to VDD 7.2 fF,
INN to PDB 4.2 fF.

**Cause:** IB2 is XM7's gate, held to VDD by CB2. Every femtofarad from IB2 to a net that does not
move with VDD divides the supply onto XM7's gate, and OUT sees VDD directly through its own wiring.
The first cut ran IB2 as two m2 tracks 133 and 116 um long over substrate, one of them beside the
OUT track, with CB2's top-plate bus over substrate; XM7's gate row sat between its drains and
their strap; CC's OUT plate was 3 um from CB2's VDD plate; PDB ran 116 um beside INN.

**Fix:** MB2 and MS2 beside the gap between the two XM7 halves; IB2 one m3 column from their
drains through that gap to CB2, the XM7 gates joined on m3 next to it; XM7 flipped so its gates
face the VDD strap and its drains rise to an OUT strap above; one n-well under the bias and output
rows and CB1 and CB2's VDD plate carried under their top-plate buses and around CB2; CC beyond
Magic's 8 um coupling halo from that plate; IB1 and VDD reach the caps past the left end, OUT
leaves at the right; PDB joined at the left end instead of beside INN. IB2 to VSS 24 to 8.3 fF,
IB2 to OUT 14 to 3.4 fF, OUT to VDD 7.2 to 4.1 fF, OUT to IB1 1.07 to 0.01 fF, INN to PDB 4.2 to
0.01 fF. What is left of IB2 to OUT and OUT to VDD is inside XM7's 24 fingers (drain stubs over
the well and guard ring, drain metal beside the gates), and CB2's top plate still sees 3.6 fF of
substrate past its VDD plate.
