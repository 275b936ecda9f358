# C_int's layout loaded VG towards the substrate

**Seen:** on the first extracted mic_source, the microphone current's supply sensitivity at 1 kHz
was 79.4 nA/V at typical against a 63 nA/V limit (17.0 nA/V on the schematic). VG had 47 fF to
VSS; VG follows VDD only by C_int over VG's total capacitance, and M1's gm turns the shortfall
into current.

**Cause:** the top row of cap_mim_m3_2 units, their m5 pick-up strips and the m4 sheet's edges
lay outside the VDD m3 plate, over bare substrate; and every VG edge, even over that plate, kept
part of its fringe field to the substrate in the extraction.

**Fix:** the VDD m3 plate reaches 2 um past every VG shape, and the PMOS rows' nwell (VDD,
tapped) runs under the whole stack: 27.8 fF, still 67.7 nA/V at ss_1v62_0c. The rest of it was
the extraction's fringe: Magic sends a metal edge's fringe field to the substrate even over a wide
plate of the metal below or over nwell, and only a shape on the same metal within 8 um takes it.
Every VG edge now has a VDD neighbour on its own metal: an m4 ring round C_int's sheet, an m5 band
over the top row's pick-up strips (joined along each row), m2 tracks beside VG's tracks, m3 beside
its bus and m1 on M1's ring beside the gate straps. VG to VSS is 6.7 fF; the row gives 29.8,
40.4 and 24.9 nA/V at tt, ss and ff, with the same C_int and area.
