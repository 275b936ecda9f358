# pre_emphasis block: the closed arm, C_PE's C-V, its precharge and the supply currents

The cell `pre_emphasis` (schematic, not drawn) on bench sources alone: VREFQ 0.9 V, IBP a 250 nA
bench sink cut in power-down, logic inputs from pwl sources with 1 ns edges, TAP from a 0.9 V
source (impedance bench) or behind 15 kOhm, R1 || R2 as the tap sees it (transient bench).

**Commands**, each at `tt_1v80_27c`, `ss_1v62_0c` and `ff_1v98_70c`, one at a time:

    signoff sim build/pe_sim.toml pe_block --corner CORNER --out build/runs/ac_CORNER
    signoff sim build/pe_sim.toml pe_tran  --corner CORNER --out build/runs/tr_CORNER

`build/pe_sim.toml` is a scratch configuration, not committed: `kind = "models"`, `kit = "sky130"`,
the three corners of the sense amplifier's sign-off configuration, `[models] no_liberty`,
`[library] cells = ["pre_emphasis"]` with `schematic = "cells/{cell}.spice"`, the benches
`pe_block` (`benches/pre_emphasis_block.sp`) and `pe_tran` (`benches/pre_emphasis_tran.sp`), and two
rows, f_z within 800 to 1800 Hz and the plate within 2 mV of VREFQ at the end of BOOST; both are
met at every corner. `signoff validate build/pe_sim.toml` reads it.

## The closed arm (pe_block)

R1 and R2 are bench replicas of the T's strips (`sky130_fd_pr__res_xhigh_po_0p35`, l = 8.165 and
2.741 um, 60 and 20 kOhm at typical) with 1 uA each; R3 and C_PE come from the impedance Z seen at
TAP (R3 = Re Z, C_PE = -1/(w Im Z)). f_z = 1/(2 pi C_PE (R3 + R1||R2)), f_p = 1/(2 pi C_PE R3),
boost = 1 + R1||R2 / R3, and the gain ratio is |1 + R1||R2/Z| at 10 kHz over that at 200 Hz.

| figure | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c |
|---|---|---|---|
| R1, R2 (replicas), kOhm | 59.98, 20.00 | 68.98, 22.99 | 50.98, 16.99 |
| R1 \|\| R2, kOhm | 15.00 | 17.24 | 12.74 |
| R3 with the switch, 1 kHz and 10 kHz, kOhm | 5.006, 5.006 | 5.862, 5.862 | 4.252, 4.252 |
| of which the switch, Ohm | 7.3 | 114.8 | 3.8 |
| C_PE at 1 kHz and 10 kHz, nF | 6.601, 6.600 | 6.606, 6.606 | 6.574, 6.574 |
| f_z, Hz (0.8 to 1.8 kHz) | 1205 | 1043 | 1424 |
| f_p, Hz | 4816 | 4110 | 5694 |
| boost | 4.00 (12.03 dB) | 3.94 (11.91 dB) | 4.00 (12.04 dB) |
| gain at 10 kHz over 200 Hz, dB (at least 9) | 11.08 | 11.14 | 10.82 |

**C-V over TAP = 0.75 to 1.05 V** (7 points, 1 kHz, each from a fresh operating point), C_PE
through the closed arm and one varactor unit (w = 30, l = 10 um) alone, against their value at
0.9 V:

| figure | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c |
|---|---|---|---|
| C_PE span, % | 0.64 | 1.65 | 0.25 |
| C_PE at 0.75 V / 1.05 V, % | -0.51 / +0.13 | -1.30 / +0.34 | -0.20 / +0.05 |
| varactor alone, span, % | 0.99 | 2.70 | 0.36 |
| varactor alone at 0.75 V / 1.05 V, % | -0.79 / +0.20 | -2.14 / +0.56 | -0.28 / +0.07 |
| varactor unit at 0.9 V, fF | 2434 | 2278 | 2569 |
| R3's span over the same range, Ohm | 18 | 161 | 2 |

The varactor's share (65% of C_PE) falls at ss (thicker oxide, threshold 0.11 V higher) as the
MIM's rises (cap high), and the other way at ff, so C_PE moves by 0.5% over the corners.

## Precharge, hold, closing the arm, currents (pe_tran)

One transient of 4.5 ms: power-down from the operating point with C_PE's plate at 0 V (`.ic`); PD
falls and BOOST rises at 20 us; BOOST falls 0.73 ms later; the arm stays open to 3.8 ms; PE rises at
3.76 ms and READY at 3.8 ms; PD rises at 4.0 ms. Errors are PL - VREFQ; TAP's are TAP - 0.9 V.

| figure | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c |
|---|---|---|---|
| plate at the end of BOOST, mV (within 2) | -0.50 | -0.72 | -0.85 |
| time from BOOST's rise to within 2 mV, us | 537 | 551 | 593 |
| worst plate error over 1 ms after BOOST, mV (within 2) | 0.57 | 0.76 | 0.95 |
| plate 3 ms after BOOST, mV | -0.30 | -0.14 | -0.99 |
| step at TAP, 2 us / 20 us after READY, mV | -0.21 / -0.20 | -0.08 / -0.07 | -0.74 / -0.65 |
| spike at TAP from the gate edges, mV (few ns) | +6.4 / -17.4 | +3.4 / -13.8 | +10.4 / -22.8 |
| supply current with boost, uA | 16.07 | 14.62 | 16.19 |
| supply current in hold, uA (IBP's 0.25 included) | 0.746 | 0.740 | 0.749 |
| hold power, uW | 1.34 | 1.20 | 1.48 |
| supply current, arm closed, nA (IBP's diode) | 250.0 | 250.0 | 250.0 |
| power-down current from the operating point, nA | 0.021 | 0.016 | 0.035 |
| power-down current after operation, nA | 0.024 | 0.019 | 0.038 |

The boost tail is in triode at ss 1.62 V (14.6 of the 16 uA drawn at typical). The hold draw is
1.34 uW of the active budget at typical (the macro's 24 uW used, 36 uW allowed).

## C_PE's area as drawn

From the kit's generators in batch Magic (bounding boxes): a varactor finger of w = 30, l = 10 um
takes 12.6 x 32.0 um (0.745 of it gate), and a MIM tile of 30 x 30 um takes 34.9 x 32.0 um in
`cap_mim_m3_2` (32.7 x 31.6 um in `cap_mim_m3_1`). C_PE is 1767 varactor fingers (0.713 mm2, 4.30 nF
at typical) under 632 tiles of each MIM layer (0.705 mm2, 2.30 nF): **0.71 mm2, 9.3 fF/um2**. The
rest of the cell (switch, follower, logic, 1.8 pF bias capacitor) adds about 0.01 mm2.

## Not run

Mismatch (the follower's random offset, the pair alone about 0.6 mV sigma by the kit's lvt
coefficient, adds to the plate's error and to TAP's step); the cell in the whole top (wake-up
with C_PE from 0 V in both modes, PE toggles, the pd bench after operation, where C_PE drains into
TAP through the PMOS switch's well diode); the mode's rows (ac, loop, psrr, noise, thd,
rectification); the flat mode's supply rejection with the open switch's PMOS gate at VDD (about
40 fF of overlap on N3, behind R3); ref_buf's loop with the follower's input on VREFQ (M1,
160 x 4 um lvt, up to about 5 pF when the follower is off); layout and extraction.
