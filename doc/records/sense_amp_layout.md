# sense_amp layout: first drawn cut and the supply-rejection cut

**Command:** `make -C layout` (batch Magic on `layout/sense_amp.tcl`), then
`signoff run signoff/sense_amp.toml`. Verdict: `SIGNOFF PASS sense_amp: 6 passed; not applicable: lef,
rebuilt, goals`.

**First cut layout:** 193.6 x 154.5 um, 29,909 um2 (`sense_amp.area_um2`). Rows from the bottom: NMOS mirrors,
output and power-down devices; the input pair, 16 + 16 fingers of 8/2 um in four-finger units,
common centroid in two rows (D A B B A D / D B A A B D, D = dummy with every terminal on TAIL); PMOS
bias row; two 12-finger halves of XM7; the MIM caps (CB1 4 units, CB2 4 units, CC 9 units). Rf and
Rz are fixed-width 0.35 um poly from the kit's generators.

**DRC:** zero errors in the kit's KLayout deck (one thread) and in Magic's full rules.
**LVS:** 21 devices and 9 ports match, port order as configured; the dummies are dropped.
**Extraction:** 1,924 fF of wiring capacitance (`sense_amp.wiring_fF`), most of it the MIM bottom
plates; capacitance only.

**Row sense_pm** (phase margin of the sense loop broken at INN, limit 45 deg), `benches/sense_amp_loop.sp`:

| Corner | Extracted layout | Schematic |
|---|---|---|
| tt_1v80_27c | 77.6 deg, f_u 187 kHz | 77.9 deg, f_u 196 kHz |
| ss_1v62_0c  | 84.4 deg, f_u 182 kHz | 84.8 deg, f_u 190 kHz |
| ff_1v98_70c | 69.8 deg, f_u 189 kHz | 69.9 deg, f_u 199 kHz |

**Fault:** `tests/faults/sense_amp_missing_mic_via.patch` (Rf's lower contact without its via to the
MIC strap) is caught by lvs: port MIC lacks its res_xhigh_po end.

**Not done:** antenna and density rules (signoff does not run them on this block); mismatch on this
row; wire resistance (parasitics "c"). The whole-core rows have not been rerun on the extracted block.

**Schematic changes for the layout** (sizes and totals kept): the CW1 to CW7 wire loads removed; Rf
and Rz named by the fixed-width subcircuits (`sky130_fd_pr__res_xhigh_po_0p35 l=10.88`,
`sky130_fd_pr__res_high_po_0p35 l=50`); CB1 32 x 32 um became 4 units of 16 x 16 um (1,024 um2,
equal); CB2 55 x 55 um became 4 units of 27.5 x 27.5 um (3,025 um2, equal); CC 85 x 85 um became 9
units of 28.33 x 28.34 um (7,225.9 um2 against 7,225, +0.012%), since the generator's unit is at
most 30 x 30 um.

## Second cut: IB2 and OUT wiring (supply rejection)

**Why:** in the whole macro the first cut's wiring raised the supply-to-output gain at ff 1.98 V
70 C from -40.7 dB to -34.9 dB (limit -34 dB); see the failure note on the supply rejection lost
through IB2's and OUT's wiring.

**Commands:** `make -C layout`; `signoff extract signoff/sense_amp.toml sense_amp` (couplings are the
Cw lines of build/extracted/sense_amp.spice); `signoff run signoff/sense_amp.toml`. The plot is
KLayout in batch on build/layout/sense_amp.gds with the kit's layer properties (`sky130A.lyp`), zoomed
to fit, 900 x 1000 pixels.

**Changes** (devices, sizes and the input pair's common centroid and dummies as before):
MB2 and MS2 moved beside the gap between the XM7 halves; IB2 is one m3 column from their drain
strap through that gap to CB2's top-plate bus, and the XM7 gates join it on m3; XM7 flipped so its
gate rows face the VDD source strap and its drain stubs rise to one OUT strap 4 um above the well;
one n-well under the bias and output rows (all bodies on VDD); CB1 and CB2's VDD plate carried 5 um
under their top-plate buses and around CB2; CC moved 10.2 um from CB2, past Magic's 8 um coupling
halo; IB1 and VDD reach the caps past the left end, OUT leaves by a column at the right; PDB joined
at the left end instead of by a track beside INN. The C3 channel (OUT, IB2, IB1, VDD tracks) is gone.

**Layout:** 204.5 x 154.5 um, 31,594 um2 (`sense_amp.area_um2`, +5.6%). Wiring capacitance
1,969 fF (`sense_amp.wiring_fF`).

**Couplings** (fF, extracted, tt; before = first cut):

| Pair | Target | Before | After |
|---|---|---|---|
| IB2 - VSS | < 6 | 24.14 | 8.31 |
| IB2 - OUT | < 2 | 14.42 | 3.45 |
| OUT - VDD | < 2 | 7.20 | 4.12 |
| OUT - IB1 | < 1 | 1.07 | 0.01 |
| INN - PDB | down | 4.19 | 0.01 |
| IB2 - tail | down | 1.98 | 0.00 |
| IB1 - IB2 | | 19.82 | 0.23 |
| VDD - NZ | | 1.28 | 0.00 |
| IB1 - tail | not to grow | 4.48 | 4.78 |
| PDB - tail | not to grow | 0.18 | 0.44 |
| VDD - tail | | 2.29 | 2.31 |
| OUT - PDB | | 0.25 | 0.07 |
| IB2 - VDD | | 328.2 | 351.4 |
| INN - PD | | 0.03 | 1.97 |
| OUT - N1 | | 10.76 | 11.12 |

Where the rest lies (from extractions with one join cut at a time): IB2 to VSS is about 3.6 fF from
CB2's top plate past its VDD plate, 1.3 and 1.6 fF from the two XM7 gate rows, 2 fF from the MB2
strap and the column above the output row; IB2 to OUT (1.6 fF per XM7 half) and OUT to VDD (2 fF
per half) are inside XM7, its drain stubs crossing the well and guard ring beside the gates.

**Sign-off:** `SIGNOFF PASS sense_amp: 6 passed; not applicable: lef, rebuilt, goals`. DRC zero in
KLayout's deck and Magic's full rules; LVS matches; the planted fault (Rf's lower via left out) is
caught: port MIC lacks 1 res_xhigh_po end. Row sense_pm on the extracted block:

| Corner | Phase margin | f_u |
|---|---|---|
| tt_1v80_27c | 77.6 deg | 188 kHz |
| ss_1v62_0c  | 84.4 deg | 182 kHz |
| ff_1v98_70c | 69.7 deg | 189 kHz |

**Open:** the IB2 - VSS, IB2 - OUT and OUT - VDD targets are not met; IB1 - tail and PDB - tail
grew by 0.3 fF each (the sum of VDD-moving nets into tail fell from 8.9 to 7.5 fF). The macro's
supply rejection has not been rerun with this block.

## Third cut: lvt load for the pair's headroom at fs

**Why:** at the crossed corner fs 1.98 V 70 C (res and cap low) the input pair sat at the edge of
triode and the macro's gain fell 0.34 dB below 20 log(Rf/20k) (row ac_gain_track, 0.3 dB); see the
failure note on the input pair's headroom at fs 1.98 V 70 C.

**Commands:** `make -C layout`; `signoff run signoff/sense_amp.toml`; `make nodeset`;
`signoff sim signoff/shoal_sense.toml BENCH --corner CORNER --samples 0` for ac, noise, loop and
psrr at the locked corners; `scripts/crossed_corners.sh RECORD ac loop` (JOBS=2) for the
crossings. Operating points from ngspice `.op` on the ac bench's circuit (the extraction adds
capacitance only, so they hold for the extracted block). Plot as for the second cut.

**Changes:** XM3 and XM4 (nfet_01v8, 3/20 um, two in series) became nfet_01v8_lvt 4/8 um, four in
series a side (W/L 1/8 against 3/40; 128 um2 a side against 120); XM6 (nfet_01v8 1.5/10 x 3) became
nfet_01v8_lvt 2/8 x 3, six times the load's W/L as before; Rz 51 kOhm (l 50) became 37 kOhm
(l 36.5), keeping Rz gm6 near 1.8. Currents unchanged. Layout: the NMOS row holds the eight load
devices mirrored about its centre (3D 3C 3B 3A 4A 4B 4C 4D), flips alternating so each stack join
is one m2 track on a strap line; M6's drain drop moved to its right finger, clear of the pair's N1
drop. The input pair, its common centroid and dummies, the bias, output and capacitor rows are as
before. Area 31,594 um2 (unchanged); wiring capacitance 1,978 fF.

**Operating point at fs_1v98_70c** (V):

| Node | Before | After |
|---|---|---|
| TAIL | 1.077 | 1.072 |
| N1 | 0.963 | 0.746 |
| N2 | 0.953 | 0.749 |
| OUT | 0.912 | 0.912 |
| XM2 Vsd, Vdsat | 0.115, 0.062 | 0.326, 0.061 |
| XM2 Vsd - Vdsat | 0.053 | 0.265 |
| XM2 gm/gds | 12 | 84 |

**Pair margin (Vsd - Vdsat of XM2, V) and tail margin (MT Vsd - Vdsat, V), after:**

| Corner | Pair before | Pair after | Tail after |
|---|---|---|---|
| tt_1v80_27c | 0.322 | 0.523 | 0.417 |
| ss_1v62_0c | 0.435 | 0.635 | 0.097 |
| ff_1v98_70c | 0.177 | 0.381 | 0.766 |
| sf_1v80_27c | 0.504 | 0.698 | 0.286 |
| fs_1v80_27c | 0.136 | 0.343 | 0.553 |
| sf_1v62_0c | 0.564 | 0.754 | 0.057 |
| fs_1v98_70c | 0.053 | 0.265 | 0.802 |
| ss_1v62_70c | 0.279 | 0.491 | 0.226 |
| ss_1v98_70c | 0.278 | 0.490 | 0.586 |
| ff_1v62_0c | 0.332 | 0.525 | 0.276 |
| ff_1v98_70c_rc_high | 0.177 | 0.381 | 0.766 |
| ss_1v62_0c_rc_low | 0.435 | 0.635 | 0.097 |

The tail's margin was 0.095 V at ss_1v62_0c and 0.055 V at sf_1v62_0c before; the pair's source
sets it, and the change leaves it as it was.

**Locked corners, whole macro with the extracted block** (before / after):

| Row | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c |
|---|---|---|---|
| gain (dB) | 12.017 / 12.028 | 13.236 / 13.244 (missed, R1) | 10.574 / 10.609 (missed, R1) |
| ac_gain_track (dB, max 0.3) | 0.029 / 0.017 | 0.023 / 0.015 | 0.059 / 0.024 |
| noise (uV, max 6) | 4.046 / 3.988 | 3.761 / 3.714 | 4.605 / 4.515 |
| vn_sense_amp_uv | 1.597 / 1.533 | 1.347 / 1.293 | 1.994 / 1.913 |
| sense_pm, macro (deg) | 77.0 / 75.9 | 85.1 / 82.6 | 68.0 / 68.6 |
| psrr (dB, max -34) | -40.39 / -41.99 | -40.18 / -42.05 | -37.02 / -38.60 |
| psrr_1k (dB, stretch -48) | -52.08 / -52.08 | -47.77 / -47.97 (missed) | -55.54 / -55.50 |
| psrr_26m (dB, stretch -28) | -42.26 / -42.11 | -40.89 / -40.64 | -42.93 / -42.85 |

With Rz left at 51 kOhm (schematic trial) the supply gain at ss_1v62_0c rose to -35.1 dB at
1 MHz; a wider nfet_01v8 load (6/10 um, two in series) also cleared the pair but gave -32.3 dB
there and 1.9 uV of sense noise at tt.

**Row sense_pm on the extracted block alone** (signoff/sense_amp.toml): tt 77.0 deg, f_u 187 kHz;
ss 82.4 deg, 177 kHz; ff 70.7 deg, 194 kHz.

**Crossings** (`scripts/crossed_corners.sh`, ac and loop; before / after):

| Crossing | gain (dB) | ac_gain_track (dB) | sense_pm (deg) |
|---|---|---|---|
| sf_1v80_27c | 12.02 / 12.03 | 0.024 / 0.015 | 76.4 / 75.4 |
| fs_1v80_27c | 11.98 / 12.02 | 0.063 / 0.021 | 78.1 / 76.4 |
| sf_1v62_0c | 13.24 / 13.25 (missed, R1) | 0.015 / 0.008 | 85.9 / 83.0 |
| fs_1v98_70c | 10.30 / 10.60 (missed, R1) | 0.336 (missed) / 0.032 | 70.3 / 67.7 |
| ss_1v62_70c | 13.22 / 13.24 (missed, R1) | 0.034 / 0.021 | no figure / no figure |
| ss_1v98_70c | 13.22 / 13.24 (missed, R1) | 0.033 / 0.020 | 79.9 / 78.5 |
| ff_1v62_0c | 10.61 / 10.62 (missed, R1) | 0.026 / 0.013 | 72.5 / 72.2 |
| ff_1v98_70c_rc_high | 13.22 / 13.24 (missed, R1) | 0.042 / 0.016 | 83.9 / 81.3 |
| ss_1v62_0c_rc_low | 10.60 / 10.61 (missed, R1) | 0.032 / 0.021 | no figure / 69.4 |

f_high, f_low, ac_bias and the servo and buffer margins are met at every crossing, before and
after. At ss_1v62_70c the loop bench stops at its boosted operating point (OUT 115 mV below
VREFQ with BOOST high), before and after, so that crossing has no loop figures.

**Couplings** (fF, extracted, tt): IB2 - VSS 8.31, IB2 - OUT 3.45, OUT - VDD 4.12, OUT - IB1
0.01, IB2 - tail 0.00, IB1 - tail 4.78, PDB - tail 0.44: as in the second cut; OUT - N1 11.12 to
11.06.

**Sign-off:** `SIGNOFF PASS sense_amp: 6 passed; not applicable: lef, rebuilt, goals`. DRC zero in
KLayout's deck and Magic's full rules; LVS matches; the planted fault (Rf's lower via left out,
patch remade for the new line numbers) is caught: port MIC lacks 1 res_xhigh_po end.

**Open:** the tail's margin at ss_1v62_0c (0.097 V) and sf_1v62_0c (0.057 V) is under 0.1 V, as
before; mismatch was not run on these rows; the ss_1v62_70c loop bench stops at the boosted point.

## Fourth cut: the tail group on a filtered supply (VTF)

**Why:** the tail source has 0.19 V at ss 1.62 V 0 C, so a large fast carrier on VDD drove it into
triode at every trough, and the pair mixed the modulated tail current with the carrier that reaches
MIC: a shift of OUT's mean. The schematic now feeds the tail group (MB1, MT, MS1 and CB1's plate)
from VTF, behind RT (res_high_po_0p35, l 5, 5 kOhm) and CT (8 MIM units of 25 x 25 um, 10 pF),
corner 3.2 MHz, 12 mV drop.

**Commands:** `make -C layout sense_amp`; `signoff extract signoff/sense_amp.toml sense_amp`
(couplings are the Cw lines of build/extracted/sense_amp.spice; the internal net is `vtf`);
`signoff run signoff/sense_amp.toml`; `$PYTHON_EXE scripts/plot_layout.py
build/layout/sense_amp.gds doc/plots/sense_amp_layout.png`. CT's share of VTF - VSS is from a Magic
extraction (signoff's settings, flat) of the script with CT and its wiring left out.

**Changes** (the input pair with its common centroid and dummies, the loads, the second stage, Rz,
Rf, CC, CB2 and the ports as before): MS1, MB1 and MT keep their places in the bias row, each in
its generator's n-well, joined by one n-well on VTF; their sources and ring ties go to a VTF strap
of their own (m2) under the VDD strap. XM7 rose 1.5 um and its n-well is drawn down to 1.3 um from
the VTF well (nwell spacing 1.27 um), so the two wells are apart with XM7's gate rows 2.2 um
inside the VDD well; MB2 and MS2's well starts 1.5 um right of the VTF well; MI1 keeps its own.
The OUT strap rose 1 um. VTF leaves by one m3 column at MS1's source, left of the OUT strap's end,
to CB1's plate and the apron under CB1's bus (IB1 keeps its column at the left end). VDD reaches
CB2's plate by one m3 column on an XM7 source finger, across the OUT strap once; the old VDD column
at the left end is gone, and a VDD strip 1.5 um wide, 1.5 um from CB1's plate, stays at CB2's
left edge. RT stands above CB1, from CB1's plate to that strip, 16 um from CB1's top plate and
6 um from CB2's. CT is 4 x 2 units above CB1 and CB2 (unit gap 2 um), its top plates 8 um from CC's OUT plate, its
m4 bus 2 um above CB2's VDD apron and fed from CB1's plate by one m3 strip; its bottom plate is on
a VSS column up the left edge from the VSS track.

**Layout:** 206.1 x 183.1 um, 37,727 um2 (`sense_amp.area_um2`, +19.4%, nearly all CT). Wiring
capacitance 2,488 fF (`sense_amp.wiring_fF`).

**VTF parasitics** (fF, extracted, tt): VTF - VDD 6.85 (0.65 of it at CT; against CT's
10 pF, a floor of -63 dB for the supply past RT); VTF - VSS 545.9, of which 485 at CT (its
top-plate metal and edges over its own bottom plate) and 61 elsewhere (CB1's plate, apron and
strip, the column, the well). VTF - IB1 128.05 (CB1's fringe, was IB1 - VDD 128.89), VTF - tail
2.32 (was VDD - tail 2.31), VTF - IB2 2.29, VTF - PDB 0.51, VTF - OUT 0.13, VTF - INN 0.01; MIC
has no coupling to VTF or VDD (MIC - VSS 0.91, as before), INN none to VDD (was 0.01).

**Other couplings** (fF, extracted, tt; third cut / fourth cut): IB2 - VSS 8.31 / 8.11; IB2 - OUT
3.45 / 3.51; OUT - VDD 4.12 / 4.35 (the VDD column across the OUT strap); IB1 - VSS 8.84 / 9.18;
IB1 - tail 4.78 / 4.78; PDB - tail 0.44 / 0.44; OUT - N1 11.06 / 11.06; VDD - VSS 257.94 / 216.41
(CB1's plate now on VTF).

**Attempt:** RT in the 3 um gap between CB1's and CB2's plates, XM7 up 0.5 um: it passed, but
IB2 - VSS rose to 9.83 fF (CB2's plate edge saw RT's substrate ring, XM7's gate rows the substrate
between the wells). Fix: the VDD strip back at CB2's edge and RT above CB1; XM7 up 1.5 um with its
well drawn down, then the OUT strap up 1 um (OUT - VDD had reached 4.59 fF).

**Sign-off:** `SIGNOFF PASS sense_amp: 6 passed; not applicable: lef, rebuilt, goals`. DRC zero in
KLayout's deck and Magic's full rules; LVS: 27 devices and 9 ports match, port order as configured.
The planted fault (Rf's lower via left out) is still caught: port MIC lacks 1 res_xhigh_po end. The
patch was not remade: it applies to the new script at an offset of 12 lines. Row sense_pm on the
extracted block:

| Corner | Phase margin | f_u |
|---|---|---|
| tt_1v80_27c | 77.0 deg | 187 kHz |
| ss_1v62_0c  | 82.4 deg | 177 kHz |
| ff_1v98_70c | 70.7 deg | 194 kHz |

**Open:** the macro's rows (gain, noise, psrr, psrr_26m, the rectification benches) have not been
rerun with this extracted block, so the filter's effect on OUT's mean shift is not measured here;
mismatch was not run; antenna and density rules are not run on this block; wire resistance is not
extracted (parasitics "c"), so the straps' resistance in series with CT is not in the netlist.

## Picture

doc/plots/sense_amp_layout.png is now drawn by
`$PYTHON_EXE scripts/plot_layout.py build/layout/sense_amp.gds doc/plots/sense_amp_layout.png`
(KLayout's default colours, 900 x 700 pixels), from the fourth cut's GDS.

