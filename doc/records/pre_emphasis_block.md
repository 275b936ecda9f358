# pre_emphasis block: the closed arm, C_PE's C-V, its precharge and the supply currents

The cell `pre_emphasis` (schematic, not drawn) for the even T-network, R1 = R2 = 40 kOhm: R3 is
three 20 kOhm strips in parallel (6.67 kOhm with the switch), C_PE 5.0 nF (1332 varactor fingers
under 476 MIM tiles a layer), for f_z 1.2 kHz, f_p 4.8 kHz and a boost of 4 at typical. On bench
sources alone: VREFQ 0.9 V, IBP a 250 nA bench sink cut in power-down, logic inputs from pwl
sources with 1 ns edges, TAP from a 0.9 V source (impedance bench) or behind 20 kOhm, R1 || R2 at
typical as the tap sees it (transient bench).

**Commands**, each at `tt_1v80_27c`, `ss_1v62_0c` and `ff_1v98_70c`, one at a time:

    signoff sim build/pe_sim.toml pe_block --corner CORNER --out build/runs/ac_CORNER -j 1
    signoff sim build/pe_sim.toml pe_tran  --corner CORNER --out build/runs/tr_CORNER -j 1

`build/pe_sim.toml` is a scratch configuration, not committed: `kind = "models"`, `kit = "sky130"`,
the three corners of the sense amplifier's sign-off configuration, `[models] no_liberty`,
`[library] cells = ["pre_emphasis"]` with `schematic = "cells/{cell}.spice"`, the benches
`pe_block` (`benches/pre_emphasis_block.sp`) and `pe_tran` (`benches/pre_emphasis_tran.sp`), and two
rows, f_z within 800 to 1800 Hz and the plate within 2 mV of VREFQ at the end of BOOST; both are
met at every corner. `signoff validate build/pe_sim.toml` reads it. The other targets below are
read from the printed figures.

## The closed arm (pe_block)

R1 and R2 are bench replicas of the T's strips, each two `sky130_fd_pr__res_xhigh_po_0p35` units of
l = 2.74 um in series (20 kOhm a unit at typical), with 1 uA each; R3 and C_PE come from the
impedance Z seen at TAP (R3 = Re Z, C_PE = -1/(w Im Z)). f_z = 1/(2 pi C_PE (R3 + R1||R2)),
f_p = 1/(2 pi C_PE R3), boost = 1 + R1||R2 / R3, and the gain ratio is |1 + R1||R2/Z| at 10 kHz
over that at 200 Hz.

| figure | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c |
|---|---|---|---|
| R1, R2 (replicas), kOhm | 39.98, 39.98 | 45.96, 45.96 | 33.97, 33.97 |
| R1 \|\| R2, kOhm | 19.99 | 22.98 | 16.99 |
| R3 with the switch, 1 kHz and 10 kHz, kOhm | 6.670, 6.670 | 7.775, 7.775 | 5.666, 5.666 |
| of which the switch, Ohm | 7.3 | 114.8 | 3.8 |
| C_PE at 1 kHz and 10 kHz, nF | 4.975, 4.975 | 4.978, 4.978 | 4.955, 4.954 |
| f_z, Hz (0.8 to 1.8 kHz) | 1200 | 1039 | 1418 |
| f_p, Hz | 4797 | 4112 | 5670 |
| boost | 4.00 (12.03 dB) | 3.96 (11.94 dB) | 4.00 (12.04 dB) |
| gain at 10 kHz over 200 Hz, dB (at least 9) | 11.09 | 11.17 | 10.83 |
| current into the closed arm from TAP at 0.9 V, pA | 4.9 | 4.5 | 38 |

**C-V over TAP = 0.75 to 1.05 V** (7 points, 1 kHz, each from a fresh operating point), C_PE
through the closed arm and one varactor unit (w = 30, l = 10 um) alone, against their value at
0.9 V:

| figure | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c |
|---|---|---|---|
| C_PE span, % (within 3) | 0.64 | 1.65 | 0.25 |
| C_PE at 0.75 V / 1.05 V, % | -0.51 / +0.13 | -1.30 / +0.34 | -0.20 / +0.05 |
| varactor alone, span, % | 0.99 | 2.70 | 0.36 |
| varactor alone at 0.75 V / 1.05 V, % | -0.79 / +0.20 | -2.14 / +0.56 | -0.28 / +0.07 |
| varactor unit at 0.9 V, fF | 2434 | 2278 | 2569 |
| R3's span over the same range, Ohm | 18 | 160 | 1.3 |

The varactor keeps its 65% share of C_PE (3.24 of 4.97 nF at typical), so the C-V spans are those
of the first cut. At full scale (200 mV rms at OUT, 1 kHz, |Z_T| about 102 kOhm) TAP swings about
0.79 to 1.01 V with R1 = 40 kOhm (computed, not simulated), inside the swept range.

## Precharge, hold, closing the arm, currents (pe_tran)

One transient of 4.5 ms: power-down from the operating point with C_PE's plate at 0 V (`.ic`); PD
falls and BOOST rises at 20 us; BOOST falls 0.73 ms later; the arm stays open to 3.8 ms; PE rises at
3.76 ms and READY at 3.8 ms; PD rises at 4.0 ms. Errors are PL - VREFQ; TAP's are TAP - 0.9 V.

| figure | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c |
|---|---|---|---|
| plate at the end of BOOST, mV (within 2) | -0.44 | -0.59 | -0.69 |
| time from BOOST's rise to within 2 mV, us | 407 | 421 | 449 |
| worst plate error over 1 ms after BOOST, mV (within 2) | 0.53 | 0.66 | 0.91 |
| plate 3 ms after BOOST, mV | -0.28 | -0.10 | -0.99 |
| step at TAP, 2 us / 20 us after READY, mV | -0.20 / -0.20 | -0.04 / -0.03 | -0.73 / -0.66 |
| spike at TAP from the gate edges, mV (few ns) | +8.6 / -18.1 | +4.6 / -17.9 | +13.7 / -23.8 |
| supply current with boost, 0.1 to 0.5 ms, uA | 16.06 | 14.03 | 16.19 |
| supply current in hold, uA (IBP's 0.25 included) | 0.746 | 0.740 | 0.749 |
| hold power, uW | 1.34 | 1.20 | 1.48 |
| supply current, arm closed, nA (IBP's diode) | 250.0 | 250.0 | 250.0 |
| power-down current from the operating point, nA | 0.021 | 0.016 | 0.034 |
| power-down current after operation, nA | 0.024 | 0.019 | 0.038 |

The boost tail is in triode at ss 1.62 V (14.0 of the 16.1 uA drawn at typical). The hold draw is
1.34 uW of the active budget at typical (the macro's 23.9 uW used, 36 uW allowed). The spike at
TAP is larger than behind the first cut's 15 kOhm (14 to 23 mV); it lasts a few ns.

## C_PE's area as drawn

From the kit's generators in batch Magic, bounding boxes of whole arrays
(`magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc build/area/var3.tcl`,
a scratch script):

| array | outline, um | area, mm2 |
|---|---|---|
| `cap_var_lvt` w = 30, l = 10, nf = 36, m = 37 (1332 fingers) | 453.4 x 1190.5 | 0.540 |
| `cap_var_lvt` w = 30, l = 10, nf = 74, m = 18 (1332 fingers) | 932.2 x 579.1 | 0.540 |
| `cap_mim_m3_1` 30 x 30 um, nx = 28, ny = 17 (476 tiles) | 924.5 x 537.2 | 0.497 |
| `cap_mim_m3_2` 30 x 30 um, nx = 28, ny = 17 (476 tiles) | 991.8 x 544.0 | 0.540 |

A finger takes 12.6 x 32.2 um and a tile 35.4 x 32.0 um in `cap_mim_m3_2`. C_PE is **0.54 mm2,
9.2 fF/um2** (4.97 nF at typical: 3.24 nF of varactor, 0.87 nF a MIM layer); the 74 x 18 varactor
array under the 28 x 17 tiles share an outline of 991.8 x 579.1 um, 0.57 mm2, until a floorplan
matches them. The rest of the cell (switch, follower, logic, 1.8 pF bias capacitor) adds about
0.01 mm2.

## The first cut

For R1 = 60 kOhm and R2 = 20 kOhm: R3 four 20 kOhm strips in parallel (5.0 kOhm with the switch),
C_PE 6.6 nF (1767 fingers under 632 tiles a layer, 0.71 mm2 from single-unit boxes), TAP behind
15 kOhm. It met the same targets (f_z 1043 to 1424 Hz, 10.8 to 11.1 dB, the plate within 0.95 mV).
The split changed because with R2 = 20 kOhm the sense amplifier's output stage had to source about
8 uA at 1 kHz for 200 mV rms at OUT (6 uA of bias), and the mode's THD at 1.62 V was -17 dB; with
R1 = R2 = 40 kOhm the mode's THD bench on the whole top (`pe_thd`, in the macro's sign-off)
gives -46.7 to -50.1 dB over the corners. The even split takes 0.17 mm2 less of C_PE
and precharges it 0.13 ms sooner with the same follower.

## Not run

Mismatch (the follower's random offset, the pair alone about 0.6 mV sigma by the kit's lvt
coefficient, adds to the plate's error and to TAP's step); the cell in the whole top (wake-up
with C_PE from 0 V in both modes, PE toggles, the pd bench after operation, where C_PE drains into
TAP through the PMOS switch's well diode); the mode's rows (ac, loop, psrr, noise, thd,
rectification); the flat mode's supply rejection with the open switch's PMOS gate at VDD (about
40 fF of overlap on N3, behind R3); ref_buf's loop with the follower's input on VREFQ (M1,
160 x 4 um lvt, up to about 5 pF when the follower is off); layout and extraction.

## Changed in the cell since these runs

The figures above are of the cell with the kit's varactor in C_PE, R3 as three strips of one
feedback unit's length, and the switch PMOS's gate driver on VDD. Once the cell sat in the macro
three things changed (failure notes varactor_operating_point, t_network_short_units and
pre_emphasis_gate_supply): C_PE's varactor became PMOS gates in accumulation of the same gate area
(its curve over 0.75 to 1.05 V moves 2.8% with the MIM), R3 became six strips of two units' length
(the same 6.67 kOhm), and the PMOS's gate driver sits behind 80 kOhm and 43 pF. The block benches
were not run again for the changed cell; its figures in the macro are the sign-off's pe_* rows.

