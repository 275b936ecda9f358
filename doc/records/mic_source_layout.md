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
