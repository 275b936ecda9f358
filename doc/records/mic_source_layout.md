# mic_source layout

Made by `make -C layout mic_source` (batch Magic on `layout/mic_source.tcl`, GDS in
build/layout/) and judged by `signoff run signoff/mic_source.toml`, 2026-12-20.

| check | first cut | VG fenced |
|---|---|---|
| DRC, KLayout (sky130A_mr) and Magic (full) | 0 errors | 0 errors |
| LVS (netgen) | match, 2 of 2 items | match, 2 of 2 items |
| area | 45,715 um2 (238.1 x 192.0 um) | 45,715 um2 (238.1 x 192.0 um) |
| mic_supply tt_1v80_27c, max 63 nA/V | 54.36 | 29.77 |
| mic_supply ss_1v62_0c | **67.72 (missed)** | 40.38 |
| mic_supply ff_1v98_70c | 49.41 | 24.93 |

The row is |d I(MIC) / d VDD| at 1 kHz and 20 uA (benches/mic_source_supply.sp), MIC held at
0.9 V, VG driven only through a 1e9 s servo, so at 1 kHz it is held by C_int and its parasitics.
On the schematic the same bench gives 16.99 nA/V at tt and 29.68 nA/V at ss.

## Parasitics on the extracted netlist

From `signoff extract signoff/mic_source.toml mic_source` (build/extracted/mic_source.spice, Cw lines).

| node | to | first cut | VG fenced |
|---|---|---|---|
| VG | VSS and substrate | 27.8 fF (47 fF before the changes below) | 6.74 fF |
| VG | VDD | 4.05 pF besides C_int's devices | 4.17 pF |
| VG | N1 | 44.8 fF | 43.2 fF |
| VG | NC | 22.5 fF | 21.1 fF |
| VG | IPR | 5.39 fF | 5.12 fF |
| VG | NQ1, NQ, VPC | 2.15, 0.99, 1.00 fF | 2.13, 0.99, 1.00 fF |
| MIC | VDD | 10.6 fF | 10.6 fF |
| MIC | VPC | 20.8 fF | 20.8 fF |
| MIC | NC | 5.96 fF | 5.96 fF |
| MIC | VSS | 1.5 fF | 1.5 fF |

Magic sends the fringe field of a metal edge to the substrate (about 15 aF/um for m4, 40% of the
bare value) even over a wide plate of the metal below, and even over VDD nwell; only a shape on the
same metal within its 8 um halo takes it. A 26 um m4 square over an m3 plate gets 1.55 fF to the
substrate, and none with a VDD m4 ring 0.3 to 3 um away. Hence the first cut's 20.6 fF on C_int's
edges and m5 pick-up strips, and most of the rest on the two VG tracks and M1's gate straps.

The fences (all VDD, on the metal of the VG shape they flank):
- m4 ring around C_int's VG sheet, 1.0 um off it and 1.34 um off the capm2, open only for VG's exit;
- m5 band above the top row's pick-up strips and beside the left ends; the strips joined along each row;
- m2 tracks on both sides of the VG tracks in C4 and C5, and m3 beside the VG bus;
- m1 on M1A's and M1B's ring beside their gate straps, with mcons to the ring.

The remaining 6.7 fF is mostly the gates of M1 and XMQ, the preset gate and the short open ends.
Nothing was added between VG and a net other than VDD.

## Schematic changes for the layout (first cut; none since)

- XCI1, XCI2: `w=100 l=100 m=2` became `w=24.86 l=24.86 m=32` each. The kit's MIM generator
  stops at 30 um. The area is the same (20,000 um2 a layer), and 24.86 um keeps the typical value:
  40.158 pF against 40.152 pF a layer.
- CWVG, CWMIC (estimated wire loads) removed.

The layout follows the schematic's copy branch without its cascode (XSQ's source on NQ).

## Commands

    make -C layout mic_source
    signoff extract signoff/mic_source.toml mic_source
    signoff run signoff/mic_source.toml

## Not done

- The schematic's own figures for the row (16.99 nA/V at tt, 29.68 at ss) were taken before the copy
  branch lost its cascode and were not rerun.
- Mismatch not simulated (the row has no samples).
- The macro's supply rejection at 1 kHz was not rerun with this layout.

## Replica switch XSQ made lvt (design review R13)

XSQ, the power-down switch of the replica branch, became `sky130_fd_pr__pfet_01v8_lvt` 8/0.5 um in
two fingers (was a standard-Vt 2/0.5 um device); one `mos` call in layout/mic_source.tcl changed, at
the same place. `make -C layout mic_source` and `signoff run signoff/mic_source.toml` then passed DRC
(KLayout and Magic) and LVS at the first try, with the area unchanged (45,715 um2). In the clean-clone
CI run of commit d7f7352 the row mic_supply gave 29.07, 35.68 and 24.95 nA/V at tt, ss and ff
(limit 63 nA/V). The picture doc/plots/mic_source_layout.png is drawn by
`$PYTHON_EXE scripts/plot_layout.py build/layout/mic_source.gds doc/plots/mic_source_layout.png`.

## Copy switch XSQ moved to the copy's source, standard Vt

XSQ now cuts the 1:16 copy of M1 at its source: `XSQ NQS PD VDD VDD sky130_fd_pr__pfet_01v8`
8/0.5 um in two fingers (was lvt, between NQ and ND), XMQA's source on NQS, XMQB's drain on ND, and
the net NQ gone. In layout/mic_source.tcl, at the same places:
- `mos xsq` draws a pfet_01v8 in place of the pfet_01v8_lvt;
- XSQ's sources go up to the VDD track in C2 (the m3 drop that took them to NQ, lengthened);
- XSQ's drain goes up to C2 on the old NQ track, now NQS, out to x = 151.5 um, and up on m3 beside
  XMRB (crossing the VG track in C4) to XMQA's source;
- XMQA's source is off the VDD strap of row P1 (the strap now ends at XMRA);
- XMQB's drain drops on to the ND track in C1.
M1, the cascode, C_int and the VDD fences around VG are as they were.

    make -C layout mic_source
    signoff extract signoff/mic_source.toml mic_source
    signoff run signoff/mic_source.toml
    $PYTHON_EXE scripts/plot_layout.py build/layout/mic_source.gds doc/plots/mic_source_layout.png

| check | XSQ on the copy's source |
|---|---|
| verdict | SIGNOFF PASS, at the first try |
| DRC, KLayout (sky130A_mr) and Magic (full) | 0 errors |
| LVS (netgen) | match, 21 devices and 9 ports |
| area | 45,715 um2 (unchanged) |
| mic_supply tt_1v80_27c, max 63 nA/V | 31.51 |
| mic_supply ss_1v62_0c | 41.63 |
| mic_supply ff_1v98_70c | 26.01 |

The same bench on the schematic (`signoff sim signoff/mic_source.toml supply --corner C --schematic`)
gives 20.43, 30.41 and 15.27 nA/V at tt, ss and ff: the layout adds 10.7 to 11.2 nA/V at each
corner. The clean-clone CI run of the lvt drain switch (commit d7f7352) gave 29.07, 35.68 and 24.95 nA/V
for the extracted block; its schematic figures were not taken, so how much of the rise (up to 6 nA/V at ss)
is the new schematic and how much the new wiring is not separated.

Extracted parasitics of VG: to VSS and substrate 6.74 fF (unchanged), to VDD 4.168 pF, to NQ1
2.09 fF, to ND 0.99 fF, and 1.36 fF to the new net NQS (XMQA's source side and the NQS drop
where it crosses the VG track), which was part of VG to VDD before.

Not done: the power-down leakage of the extracted block was not simulated (the sign-off has no row for
it); mismatch not simulated; the macro's supply rejection not rerun with this layout. The run was in a
working tree holding uncommitted changes to other blocks; the supply bench reads only
cells/mic_source.spice and the extracted block.

## Regulated cascode gate: booster, level shift XMX, sink XMNX, XCPC1/XCPC2

The cascode's gate VPC is now driven by a loop in place of the lvt diode stack: the booster
XMBA..XMBD (4 x lvt 6/8 um in series, VDD to VPC, gates on the new net NF) and a level-shift diode
XMX (lvt 2/4 um, NF to M1's drain NC, in an n-well of its own on NC) hold M1's drain one overdrive
below VDD; XMNXA..XMNXD (4 x 1/8 um in series, gates on ND) sink XMX's current, XMNO became 4/8 um,
and VPC's capacitor became two stacked pairs, XCPC1 and XCPC2. In layout/mic_source.tcl:
- row P4: the four booster devices abutted at the old stack's places, 6 um wide and turned gates
  down; NF is one m2 strap along their gates at y = 12.98 um, 42 um long, away from VDD's plates;
- XMX, gates down, left of the booster under the cascode's last source strip, its own n-well
  (ring tied to NC) 4.9 um from VDD's; the VDD n-well now starts at the booster's left edge below
  the cascode row; NC goes down on m3 from that strip to XMX's source and ring;
- row N: XMNXD..XMNXA abutted left of XMND, XMNXA's drain up to the NF strap on m3 (crossing only
  the ND track), their gates on the ND track; XMNXA and XMNO 0.57 um further from XMND than an
  abutment, since rings of unequal heights cannot be shared (see below);
- XCPC1/XCPC2: one column of two C_int-like stacks of 30 um units (cap_mim_m3_1 under a quarter-turned
  cap_mim_m3_2, VDD on m3 and m5, VPC on the m4 between) at x = 213 um, under C_int's right corner,
  fed by the VPC bus on m4; XCND stays where it was, the VSS track ends at 196 um.
M1, the cascode, C_int, the VDD fences around VG, the replica, the preset gate, XMQ, XSQ and XMND
are as they were.

    make -C layout mic_source
    signoff extract signoff/mic_source.toml mic_source
    signoff run signoff/mic_source.toml
    signoff sim signoff/mic_source.toml supply --schematic -j 2 --out build/helper_layout2/sch
    $PYTHON_EXE scripts/plot_layout.py build/layout/mic_source.gds doc/plots/mic_source_layout.png

| check | booster and level shift | schematic |
|---|---|---|
| verdict | SIGNOFF PASS | |
| DRC, KLayout (sky130A_mr) and Magic (full) | 0 errors | |
| LVS (netgen) | match, 27 devices and 9 ports | |
| area | 45,868 um2 (238.1 x 192.64 um) | |
| mic_supply tt_1v80_27c, max 63 nA/V | 17.74 | 6.98 |
| mic_supply ss_1v62_0c | 19.57 | 8.72 |
| mic_supply ff_1v98_70c | 16.37 | 5.90 |

The area grew by 153 um2: the lower XCPC stack reaches 0.64 um below the old bottom edge.

Extracted parasitics (build/extracted/mic_source.spice, Cw lines):

| node | to | fF |
|---|---|---|
| VG | VSS and substrate | 6.72 (unchanged) |
| NF | VDD | 12.85 |
| NF | VSS and substrate | 4.07 |
| NF | NC, ND, VPC | 1.97, 1.43, 0.94 |
| NF | NB1, NB2, NB3 | 1.16, 1.14, 1.14 |

Of NF's 12.85 fF to VDD, 12.0 fF is the booster's own gate poly and gate contacts over its n-well
(2.9 fF a device, in a Magic extraction of the four devices alone, without the strap); the strap
adds 0.4 fF. The layout adds 10.5 to 10.9 nA/V to the schematic's figures, as before. At tt, the
run's deck (build/signoff/mic_source/spec/supply/tt_1v80_27c/run.sp) run again with ngspice on the
extracted netlist with some capacitors taken out gives 17.75 nA/V without any of NF's, 8.95 nA/V
without VG's 6.72 fF to VSS, and 6.95 nA/V with no capacitor but VG's to VDD: VG's parasitic to
VSS is most of what the layout adds, and NF's parasitics make no difference to this row.

Failed attempts:
- first extraction: LVS failed, ND split in three; the ND track in C1 still started at XMND's gate.
  Fix: the track starts at XMNXD's gate.
- first `signoff run`: DRC failed, 17 x licon.2 (KLayout and Magic) where XMNXA (w = 1 um) and XMNO
  (w = 4 um) shared a ring column with XMND (w = 8 um); the generators' ring contacts do not line up
  between rings of unequal heights. Fix: those neighbours 0.43 um apart, rings not shared.

Not done: the loop's stability and settling (the pole at NF against VPC's 7.2 pF) were not
simulated on the extracted block, since the sign-off row is one frequency, 1 kHz; power-down
leakage of the extracted block not simulated; mismatch not simulated; the macro's supply rejection
not rerun with this layout. The run was in a working tree holding uncommitted changes to other
blocks; the supply bench reads only cells/mic_source.spice and the extracted block.

## Cascodes on n-wells of their own sources, XCPC1/XCPC2 doubled

The cascode XMC now has its body on its source NC, and the replica cascode XMRC on its source RS,
so neither sees body effect; VPC's capacitor is doubled to 4 + 4 units of 30 um (14.4 pF) for the
regulation loop's margin. In layout/mic_source.tcl:
- wells: XMC, XMRC and XMX keep their generators' n-wells (XMC's and XMX's on NC, apart; XMRC's on
  RS); VDD's filler n-well is cut back to at least 1.3 um from them (nwell.2a: 1.27 um): from
  38.4 um up over XMC, and with a gap around XMRC;
- XMC's ring (its well) is picked up by a via stack on the m3 drop that already joins XMX's source
  and ring to XMC's last source strip, so NC gains no wiring; XMRC's ring goes up on m3 to its source;
- XCPC1/XCPC2: a second column of two stacks, drawn as the first, west of it at x = 184.9 um (the
  first moved to 218.25 um); VPC's m4 joined across the columns between the west column's two
  pick-up strips, the m3 plates joined and up to C_int's, the m5 bands run across both columns;
  the VPC bus moved to x = 166.7 um, beside XMQB's drain, and feeds the west column;
- XCND moved out of the new column's way, left of the level shift's sink (x = 40 um), on the ND
  track (now 29.2 um to XMQB's drain) and the VSS track (now 38.7 um to XMNO's source);
- the PRESET, PRESET_B and PD tracks end at 168.6 um and their port labels sit at 168.3 um; the VSS
  label sits at 39.5 um. Port names and order are as they were.
M1, XMX, the booster, XMNXA..D, XMNO, XMND, XMQ, XSQ, C_int, the VDD fences around VG and the
preset devices are as they were.

    make -C layout mic_source
    signoff extract signoff/mic_source.toml mic_source
    signoff run signoff/mic_source.toml
    signoff sim signoff/mic_source.toml supply --schematic -j 2 --out build/helper_layout3/sch
    $PYTHON_EXE scripts/plot_layout.py build/layout/mic_source.gds doc/plots/mic_source_layout.png

| check | own-source wells, 14.4 pF on VPC | schematic |
|---|---|---|
| verdict | SIGNOFF PASS | |
| DRC, KLayout (sky130A_mr) and Magic (full) | 0 errors | |
| LVS (netgen) | match, 27 devices and 9 ports | |
| area | 46,603 um2 (241.92 x 192.64 um) | |
| mic_supply tt_1v80_27c, max 63 nA/V | 17.49 | 6.83 |
| mic_supply ss_1v62_0c | 18.97 | 8.24 |
| mic_supply ff_1v98_70c | 16.11 | 5.81 |

The area grew by 735 um2 (1.6%): the east column reaches 3.8 um past C_int's right edge.

Extracted parasitics (build/extracted/mic_source.spice, Cw lines):

| node | to | fF |
|---|---|---|
| VG | VSS and substrate | 6.57 (6.72 before) |
| NC | VSS and substrate | 97.1 |
| NC | VDD | 7.74 |
| NC | VPC, VG, MIC | 42.0, 21.1, 10.9 |
| RS | VSS and substrate, VDD | 6.13, 1.44 |
| VPC | VDD, besides XCPC1/XCPC2 | 673 |

Most of NC's 97 fF to the substrate is XMC's n-well (70.3 x 11.8 um), now on NC in place of VDD.

Failed attempt:
- first `signoff run`, DRC failed: the west XCPC column's plate 0.37 um from the preset gate's m3
  drops (capm.2b, capm.11, met3.3d), the east column's capm2 0.86 um from the west one's m4 strip
  (cap2m.11). Fix: the columns at x = 184.9 and 218.25 um (were 184.0 and 216.8), 1.2 and 1.41 um clear.

Not done: the loop's stability and settling with 14.4 pF on VPC and 97 fF on NC were not simulated
on the extracted block (the sign-off row is one frequency, 1 kHz); NC's parasitics of the previous
layout were not extracted for comparison (it no longer matches the schematic, so no netlist is
written); power-down leakage and mismatch not simulated; the macro's supply rejection not rerun
with this layout. The run was in a working tree holding uncommitted changes to other blocks; the
supply bench reads only cells/mic_source.spice and the extracted block.

## Wider cascode-gate loop, its break point brought out, a 240/2 um cascode

The regulation loop is now about four times wider and the cascode shorter, so that M1's drain
follows the supply, and the cascode's channel charge moves less current into MIC, up to 50 kHz
(design review R23); the loop's break point is brought out for its stability bench (R25).
Schematic:
- two ports after VPC: NF (XMX's gate and drain, the sink XMNXA's drain) and NFB (the booster's
  gate), joined one level up (`XSRC MIC VG VPC NF NF ...` in the analog core, the supply bench
  and the model's source bench); port list `MIC VG VPC NF NFB PRESET PRESET_B IPR PD VDD VSS`;
- the booster XMBA..XMBD (four lvt 6/8 um in series, 192 um2 of gate) became one lvt 1.35/8 um
  device XMB: its gate, with XMX's 1/gm, was the loop's second pole near 100 kHz;
- XCPC1/XCPC2 from 4 + 4 to 1 + 1 units of 30 um: 3.6 pF on VPC (was 14.4 pF);
- the cascode XMC from lvt 160/4 um (16 fingers) to 240/2 um (24 fingers of 10 um), and its
  replica XMRC from 6.4/4 um to 9.6/2 um in two fingers (1:25 of it, as before);
- the booster's load XMNO (4/8 um) became XMNOA and XMNOB, two 8/8 um in series (same ratio,
  four times the gate area): its flicker noise is the regulation's largest part.

In layout/mic_source.tcl:
- row P3: XMC redrawn at 41.995 um so that its last source strip stays over XMX's source
  (69.475 um); NC comes down from M1B's drain strips 1 to 3 (strip 0 is now left of the
  cascode), MIC goes down from the cascode's drain strips 0, 3, 5, 8 and 11, clear of them;
  XMRC in two fingers at the same place, its ring riser at the x of RS's drop; the VDD n-well's
  gap around XMRC 0.3 um wider (151.35 to 160.35 um);
- row P4: XMB at XMBA's old place, gates down; the NB straps and the booster's ring join gone;
  NF is one m2 strap from XMX's gate to XMNXA's drain (17.5 um, was 42 um), passing under XMB;
  NFB is an m2 pad on XMB's gate contact, 4.65 um above the strap; pins NF (m2, 80.0, 12.98)
  and NFB (m2, 85.0, 17.63);
- row N: XMNOB and XMNOA abutted on XMND (rings shared, pitch 9.43 um), NO1 on m2 across the
  abutment, VPC up from XMNOA's drain on the C1 track, VSS from XMNOB's source;
- XCPC: one stack (cap_mim_m3_1 under a quarter-turned cap_mim_m3_2) at the west column's upper
  place (184.9, 47.9 um), VPC's bus on m4 as before, VDD's m3 plate up to C_int's and its m5
  band down to the east pick-up strip on m4; the other three stacks and their joins gone.
M1, C_int, the VDD fences around VG, XMX, the sink XMNXA..D, XMND, XMQ, XSQ, the preset replica
and gate are as they were.

    make -C layout mic_source
    signoff extract signoff/mic_source.toml mic_source
    signoff run signoff/mic_source.toml
    signoff sim signoff/mic_source.toml BENCH --schematic -j 1 --out build/runs/sch_BENCH
    $PYTHON_EXE scripts/plot_layout.py build/layout/mic_source.gds doc/plots/mic_source_layout.png

The bench vpc_loop (benches/vpc_loop.sp) opens the loop between NF and NFB and injects there by
Tian's double injection; supply_hf (benches/mic_source_supply_hf.sp) gives the worst
|d I(MIC) / d VDD| from 10 to 50 kHz at 40 uA, VG held by C_int only. The figures "before" are
the committed layout's extraction (the netlist of `signoff sim signoff/mic_source.toml supply`
before any change) with the booster's four gates, their 12.0 fF to VDD and their 1.1 fF to each
of NB1..NB3 on a separate NFB port (a scratch copy of the netlist), run through the same decks
with the same kit header at each corner (scratch decks in build/, not a sign-off).

| check | wider loop, 240/2 um cascode | schematic | before (previous layout) |
|---|---|---|---|
| verdict | SIGNOFF PASS | | |
| DRC, KLayout (sky130A_mr) and Magic (full) | 0 errors | | |
| LVS (netgen) | match, 36 devices, 22 nets, 11 ports | | |
| area | 45,715 um2 (238.1 x 192.0 um) | | 46,603 um2 |
| mic_supply tt_1v80_27c, max 63 nA/V | 15.46 | 4.78 | 17.49 |
| mic_supply ss_1v62_0c | 15.57 | 4.78 | 18.97 |
| mic_supply ff_1v98_70c | 15.16 | 4.85 | 16.11 |
| mic_supply_hf tt_1v80_27c, max 45 nA/V | 25.76 | 12.92 | 36.36 |
| mic_supply_hf ss_1v62_0c | 29.44 | 25.85 | 106.5 |
| mic_supply_hf ff_1v98_70c | 25.81 | 12.14 | 30.24 |
| vpc_loop_pm tt_1v80_27c, min 45 deg | 82.76 | 83.21 | 67.56 |
| vpc_loop_pm ss_1v62_0c | 82.58 | 83.07 | 67.92 |
| vpc_loop_pm ff_1v98_70c | 82.94 | 83.32 | 67.13 |

The area fell by 888 um2: the three XCPC stacks that reached past C_int's right edge and below
row N are gone; the bounding box is the first cut's again.

The loop at each current (extracted block; margin in deg, crossover in kHz):

| corner | 10 uA | 40 uA | 50 uA | before: 10 uA | 40 uA | 50 uA |
|---|---|---|---|---|---|---|
| tt_1v80_27c | 82.8, 82.8 | 84.2, 186.7 | 84.4, 212.5 | 67.6, 19.8 | 68.7, 47.5 | 69.3, 54.2 |
| ss_1v62_0c | 82.6, 80.2 | 84.6, 172.6 | 85.2, 187.2 | 67.9, 19.0 | 70.3, 44.2 | 72.4, 47.6 |
| ff_1v98_70c | 82.9, 83.2 | 83.9, 191.3 | 84.1, 219.8 | 67.1, 20.1 | 67.7, 48.5 | 68.1, 55.9 |

The supply current with 40 uA at ss (extracted, |d I(MIC) / d VDD| in nA/V, same scratch sweep
before and after): 36.2 / 25.1 at 1 kHz, 46.6 / 25.5 at 13.5 kHz, 118.2 / 30.7 at 55 kHz,
155.5 / 40.8 at 110 kHz, 218.5 / 63.5 at 450 kHz, 362.8 / 60.4 at 900 kHz, 8620 / 3533 at
15 MHz; with 10 uA 11.2 / 9.6 at 1 kHz and 351 / 190 at 900 kHz: lower at every frequency and
both currents. On the schematic alone, the 10 uA case rose by up to 1.8 dB from 90 kHz to
1.5 MHz (the 2 um cascode's lower gain once the loop has run out); the extracted block does not
show it.

Operating points on the schematic (scratch `.op` with the bench servo, `show` of BSIM's vdsat),
volts over Vdsat; M1 is the saturated lower device M1B of its stack:

| corner, current | M1B | XMC | XMNOA | XMNXA | XMND |
|---|---|---|---|---|---|
| tt 10 uA / 40 uA | 0.142 / 0.151 | 0.466 / 0.244 | 0.878 / 0.562 | 0.955 / 0.667 | 0.501 / 0.531 |
| ss 10 uA / 40 uA | 0.148 / 0.161 | 0.314 / 0.110 | 0.589 / 0.295 | 0.673 / 0.404 | 0.540 / 0.569 |
| ff 10 uA / 40 uA | 0.136 / 0.140 | 0.606 / 0.357 | 1.183 / 0.833 | 1.254 / 0.936 | 0.449 / 0.479 |

The previous schematic gave the cascode 0.079 V at ss with 40 uA (M1B 0.136 V).

Noise into MIC from 100 Hz to 10 kHz at ff 70 C with 40 uA (scratch `.noise` of I(MIC), bench
servo): 183.7 pA on the extracted block against 185.8 pA before; on the schematics, the part of
every device but M1 60.0 pA against 64.2 pA (XMNOA 26.6, XMND 23.4, XMNXA 21.3, XMX 21.2, XMB
13.3 pA).

Extracted parasitics (build/extracted/mic_source.spice, Cw lines):

| node | to | fF | before |
|---|---|---|---|
| VG | VSS and substrate | 6.67 | 6.57 |
| NF | VSS and substrate, NC, ND, VDD | 2.02, 1.97, 0.93, 0.44 | 4.07, 1.97, 1.43, 0.85 |
| NFB | VDD, VPC | 3.50, 0.20 | 12.0 (booster's gates) |
| NF | NFB | 0.04 | |
| NC | VSS and substrate | 75.7 | 97.1 |
| NC | VPC, VG, MIC, VDD | 38.9, 20.4, 17.7, 7.3 | 42.0, 21.1, 10.9, 7.7 |
| MIC | VPC, VSS | 24.3, 7.3 | 20.8, 7.0 |
| VPC | VDD besides XCPC1/XCPC2 | 176 | 673 |

NC's capacitance to the substrate fell by 21 fF with the smaller cascode well.

The macro's benches with this block (extracted mic_source and sense_amp, the other blocks'
schematics), `signoff sim signoff/shoal_sense.toml BENCH --corner C --out build/runs/BENCH_C`,
run from a copy of this tree under build/ whose benches/nodeset.inc and nodeset_awake.inc were
written again by `python3 scripts/make_nodeset.py` (the committed guesses name xdut.xsrc.nf and
xdut.xsrc.nb1..nb3, which no longer exist, and ngspice stops on them):

| figure | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c | before |
|---|---|---|---|---|
| psrr_range, dB | -40.17 | -42.21 | -39.27 | -37.9, -37.8, -37.5 |
| psrr_inband_range, dB | -52.29 | -50.05 | -53.86 | -51.2, -46.8, -53.5 |
| noise_range, uV | 5.04 | 4.65 | 5.64 | worst 5.67 at ff |
| psrr (20 uA), dB | -40.16 | -42.95 | -39.35 | -38.06, -40.30, -37.52 |
| psrr_1k, dB | -56.62 | -54.06 | -58.92 | -55.76, -52.83, -58.44 |
| psrr_mismatch (30 samples), dB | -39.89 | -42.44 | -39.07 | -37.76, -39.77, -37.25 |
| rect_26m, uV | 0.35 | 10.64 | 1.84 | 0.68, 12.6, 3.68 |

The supply gain with 40 uA at ss (psrr_range's psrr_hi.txt): -50.05, -49.67 and -48.48 dB at
10, 20 and 50 kHz, against -46.80, -44.75 and -39.77 dB before (the same bench run on the
committed tree); its worst up to 1 MHz -47.2 dB at 141 kHz (-37.76 dB at 94 kHz before). The
"before" psrr rows are the same command on the committed tree.

Failed attempts (see the failure notes on the regulated cascode gate's bandwidth, the loop
bench's low-frequency point and this layout's first cuts):
- first extraction: LVS failed, NC in three pieces; the cascode's last source strip was not over
  XMX's source. Fix: the cascode at 41.995 um.
- first `signoff run`: DRC failed, one m3 sliver (m3.1, met3.1) where XMRC's ring riser and RS's
  drop from XMRB overlapped 0.145 um apart. Fix: the riser at the drop's x.

Not done: the wake-up, power-down and lock-up benches of the macro were not run with this block
(the preset replica's cascode was rescaled with the cascode; VPC's capacitor is a quarter of
what it was, and bias_gen still pulls it to VDD in power-down); power-down leakage of the
extracted block and mismatch of the loop not simulated; the pre-emphasis mode does not exist
yet, so its supply row was not run; rect_26m at ss still misses its 4 uV (see the note on
rectification in the microphone source).
