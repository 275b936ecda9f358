# shoal-sense

shoal-sense is a SKY130 hard macro that amplifies the electret microphone of a fully implanted
cochlear-implant processor. The microphone's drain, not its source, is the input: it is held at a
quiet 0.9 V and its AC current is sensed in transimpedance, so that supply noise from switching
logic beside it reaches the output strongly attenuated (section 3). A servo subtracts the
microphone's DC current below about 20 Hz, a sequencer starts the servo at enable, and every bias
gate is capacitively coupled to its own source. The technique follows "An Ultra-Low Power
Programmable Analog Bionic Ear Processor" (Sarpeshkar et al., section II, the microphone front end,
and section V, current-and-voltage biasing).

## 1. Block diagram

```
   VDD ──┬──────────────────┬─────────────────────────────────────────────┐
         │ C_int 80 pF      │ coupling capacitor on every bias gate       │
         │ (VG between      │                                             │
 EN ──┐  │  VDD plates)  ┌──┴───────┐                                     │
 CLK ─┤  VG ◄── VPC ◄────┤ bias_gen │◄── IREF (50 nA into the pin)        │
┌─────┴──┐ ┌───────────┐ └──────────┘ currents to every block             │
│wake_seq├►│mic_source │ M1 + cascode; VPC follows VG; PRESET replica      │
│PRESET  │ └────┬──────┘                                                  │
│BOOST   │      │ I_dc ≈ 20 µA (10 to 40 µA)      Rf 80 kΩ res_xhigh_po     │
│READY   │      ▼                                ┌────/\/\/────┐         │
└───┬────┘ ┌──────────┐ MIC (held at VREFQ) ─────┤-            │         │
    └─────►│servo_ota │◄── OUT                   │  sense_amp  ├──┬── OUT ─► 2 pF
           │ 5T, sub-Vt│◄── VREFQ             ┌──┤+  two-stage │  │
           └──────────┘                       │  └─────────────┘  │
 JFET microphone (bench): drain = MIC         └── VREFQ ◄── ref_buf ◄── VREF (0.9 V, 10 kΩ)
```

## 2. Ports

The macro's ports are listed below; the supply is one domain.

| port | direction | level | note |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, 0 V | |
| MIC | input (current) | held at 0.9 V | electret JFET drain, about 20 uA DC, servo range 10 to 40 uA |
| OUT | output | 0.9 V +- 0.35 V | drives 2 pF; pulled to VSS in power-down |
| VREF | input | 0.9 V behind 10 kOhm | no DC load |
| IREF | input | 50 nA into the pin | NMOS diode to VSS, biased in power-down too |
| CLK | input | 32.768 kHz, 1.8 V CMOS | needed until READY |
| EN | input | 1.8 V CMOS, asynchronous | low: power-down and sequencer reset |
| READY | output | 1.8 V CMOS | high once the servo is released |

## 3. Results

The figures below come from one `signoff run signoff/shoal_sense.toml`, made by `bash .ci/run` on a
clean clone of commit 316a9c6 on 2026-12-19, on the schematic netlists with estimated wire loads and
junction areas; no block is drawn yet. `signoff` writes the same table to build/signoff/shoal_sense/spec/table.md.
The gain at ss and ff misses its window, as finding R1 of the design review foresaw, and stands on
the pending list with the rows not built yet (the model, the sequencer's own checks). The stretch
row `psrr_1k` misses at ss by 0.1 dB; a stretch row gates nothing.

| row | quantity | limit | unit | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c |
|---|---|---|---|---|---|---|
| `gain` | gain at 1 kHz | 11 to 13 | dB | 12.04 | 13.26 | 10.59 |
| `f_high` | upper -3 dB point | >= 10000 | Hz | 276392 | 225074 | 386451 |
| `f_low` | lower -3 dB point | <= 150 | Hz | 17.7 | 18.3 | 15.6 |
| `noise` | input-referred noise, 100 Hz to 10 kHz | <= 6 | uV | 5.10 | 4.73 | 5.64 |
| `thd` | THD, 50 mV rms at 1 kHz, 1.62 V supply | <= -40 | dB | -65.9 | -66.3 | -60.1 |
| `psrr` | supply gain, 100 Hz to 1 MHz | <= -34 | dB | -43.1 | -45.6 | -41.0 |
| `psrr_mismatch` | supply gain, worst of 30 mismatch samples | <= -34 | dB | -42.8 |  |  |
| `psrr_1k` | supply gain at 1 kHz (stretch) | <= -48 | dB | -56.4 | -47.9 | -55.6 |
| `psrr_26m` | supply gain at 26 MHz (stretch) | <= -28 | dB | -43.9 | -41.7 | -45.1 |
| `power` | active power, microphone excluded | <= 36 | uW | 21.0 |  |  |
| `pd_current` | power-down supply current | <= 100 | nA | 4.3 | 3.6 | 9.2 |
| `wake_bias` | bias within 1% after EN | <= 2 | ms | 0.85 | 0.89 | 0.83 |
| `wake_gain` | gain within 0.5 dB after EN | <= 2 | ms | 1.57 | 1.58 | 1.57 |
| `function` | gain after wake-up (whole circuit) | 11 to 13 | dB | 12.13 | 13.32 | 10.65 |
| `sense_pm` | sense loop phase margin | >= 45 | deg | 77.3 | 85.4 | 68.2 |
| `servo_pm` | servo loop phase margin, released | >= 45 | deg | 89.2 | 88.8 | 89.5 |
| `servo_boost_pm` | servo loop phase margin, boosted | >= 45 | deg | 82.7 | 81.4 | 84.0 |
| `buffer_pm` | ref_buf phase margin | >= 45 | deg | 69.7 | 71.0 | 69.2 |
| `range` | bias offset after wake-up, 10 and 40 uA microphones | <= 50 | mV | 6.3 | 8.7 | 5.1 |
| `range_gain` | gain tracking, 10 and 40 uA microphones | <= 0.3 | dB | 0.15 | 0.09 | 0.06 |
| `ac_bias` | bias offset at the operating point | <= 50 | mV | 2.2 | 3.1 | 1.8 |
| `ac_gain_track` | gain against the corner's Rf/20k, ac | <= 0.3 | dB | 0.01 | 0.00 | 0.04 |
| `wake_bias_offset` | bias offset after wake-up | <= 50 | mV | 2.6 | 4.3 | 1.7 |
| `wake_gain_track` | gain against the corner's Rf/20k, wake | <= 0.3 | dB | 0.09 | 0.07 | 0.02 |

The curves below were drawn by `scripts/plot_curves.py` from the same run.

![Gain from the microphone's source to OUT](doc/plots/gain.png)
![Supply-to-output gain](doc/plots/supply.png)
![Wake-up at typical](doc/plots/wake.png)


## 4. Sign-off

The project needs `signoff` (on PATH; `signoff help` describes it), which judges every row of the
specification over the corners and the mismatch run. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is on the pending list,
`signoff/pending`, with its reason and best figure. The locked limits are an equal copy of the
customer's, in `signoff/shoal_sense.limits.toml`; `signoff/shoal_sense.toml` adds the cells, the
benches and the project's own rows.

## 5. Use

Two commands do all the set-up, from the project's root:

```
make        # synthesise the sequencer, run every bench at the typical corner, print the figures
make test   # the unit tests and the whole sign-off, as CI runs them
```

`make test` is the test command that `.ci/run` calls. It needs the kit under `$PDK_ROOT`,
ngspice, Yosys and `signoff` on PATH, and numpy, scipy, pytest and matplotlib for Python
(`requirements.txt`). After a change to the analog core, `make nodeset` rewrites the operating-point
guesses of the small-signal benches.

## 6. Notes on the benches

- Every small-signal deck starts from a guess on every node of the core (`benches/nodeset.inc`,
  written by `scripts/make_nodeset.py`), because the locked-up state of finding R3 is a DC solution
  too. It prints no figure unless |OUT - VREFQ| < 50 mV and 10 uA < I(M1) < 40 uA.
- The kit's res_xhigh_po is a behavioural resistor and makes no noise in `.noise`; the noise
  bench copies the noise current of an equal ideal resistor across Rf.
- The wake-up benches ramp VDD from zero with EN low, so C_int starts with VG at VDD, and the
  clock has a point every 0.1 ns on its edges so that ngspice steps through them.
- The thd bench drives the JFET's gate through the inverse of its square law, so that the source
  carries a clean sine, and reaches its operating point through a wake-up sequence.
- Noise is taken from `.noise` on a circuit whose clocked logic is idle after wake-up.

## 7. Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit per block; `shoal_core.spice` and `shoal_sense.spice` are the levels above |
| `rtl/` | the sequencer in SystemVerilog and its Makefile |
| `scripts/` | synthesis, the netlist converter and the nodeset generator |
| `benches/` | one ngspice deck per group of rows, and the bench's microphone and drivers |
| `python/` | the measurements that the benches' post-scripts make |
| `tests/` | pytest tests of the measurements, with their input cases |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and the notes on design failures |
