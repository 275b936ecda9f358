# shoal-sense

shoal-sense is a SKY130 hard macro that amplifies the electret microphone of a fully implanted
cochlear-implant processor. The microphone's drain, not its source, is the input: it is held at a
quiet 0.9 V and its AC current is sensed in transimpedance, so that supply noise from switching
logic beside it reaches the output strongly attenuated (section 3). A servo subtracts the
microphone's DC current below about 10 Hz, a sequencer starts the servo at enable (a power-on reset
starts it when EN is tied high), and every bias gate is capacitively coupled to its own source. The technique follows "An Ultra-Low Power
Programmable Analog Bionic Ear Processor" (Sarpeshkar et al., section II, the microphone front end,
and section V, current-and-voltage biasing).

## 1. Block diagram

```
   VDD ──┬──────────────────┬─────────────────────────────────────────────┐
         │ C_int 80 pF      │ coupling capacitor on every bias gate       │
         │ (VG between      │                                             │
 EN ──┐  │  VDD plates)  ┌──┴───────┐                                     │
 CLK ─┤  VG        VPC ◄─┤ bias_gen │◄── IREF (50 nA into the pin)        │
┌─────┴──┐ ┌───────────┐ └──────────┘ currents to every block             │
│wake_seq├►│mic_source │ M1 + cascode; VPC from a 1:16 replica of M1;     │
│PRESET  │ └────┬──────┘ PRESET replica (drawn)                           │
│BOOST   │      │ I_dc ≈ 20 µA (10 to 40 µA)      Rf 80 kΩ res_xhigh_po     │
│READY   │      ▼                                ┌────/\/\/────┐         │
└──┬─▲───┘ ┌──────────┐ MIC (held at VREFQ) ─────┤-            │         │
   │ └ por │servo_ota │◄── OUT                   │  sense_amp  ├──┬── OUT ─► 2 pF
   │ RST_N │ 5T, sub-Vt│◄── VREFQ             ┌──┤+  (drawn)   │  │
   └──────►└──────────┘                       │  └─────────────┘  │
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
make -j     # synthesise the sequencer, draw the blocks, run every bench at the typical corner
make test   # the unit tests and the whole sign-off of every configuration, as CI runs them
```

`make test` is the test command that `.ci/run` calls. It needs the kit under `$PDK_ROOT`,
ngspice, Yosys, Magic and `signoff` on PATH, and numpy, scipy, pytest and matplotlib for Python
(`requirements.txt`). The wake-up benches take about 8 minutes each on one core; `make -j` runs the
benches side by side. After a change to the analog core, `make nodeset` rewrites the
operating-point guesses of the small-signal benches.

Records too long for CI are make targets of their own; each writes a short file in `doc/records/`
that names the command and the commit that made it.

| target | record | what it runs |
|---|---|---|
| `make r1-attempts` | `r1_centred.md`, `r1_width.md`, `r1_composite.md` | the ac bench with three alternatives for Rf (design review R1) |
| `make crossed-corners` | `crossed_corners.md` | ac, loop, psrr, noise and pd at nine crossings of process, supply, temperature and passives |
| `make mismatch-wake` | `mismatch_wake.md` | the wake-up at typical under fixed-seed mismatch (SAMPLES=10) |

The layouts have records of their own (`sense_amp_layout.md`, `mic_source_layout.md`), made by
hand from the commands they name.

## 6. Notes on the benches

- Every small-signal deck starts from a guess on the nets of the core (`benches/nodeset.inc`,
  written by `scripts/make_nodeset.py`), because the locked-up state of finding R3 is a DC solution
  too. It prints no figure unless |OUT - VREFQ| < 50 mV and M1 carries the microphone's current.
  The guesses are fitted through the three locked corners; the crossed-corner runs use each
  crossing's own solution.
- The kit's res_xhigh_po is a behavioural resistor and makes no noise in `.noise`; the noise
  benches copy the noise current of an equal ideal resistor across Rf. Its temperature coefficient
  is also dropped by ngspice, so no figure here carries Rf's drift with temperature.
- The wake-up benches ramp VDD from zero with EN low, so C_int starts with VG at VDD; `wake_por`
  ties EN high through the ramp and starts the sequencer's flops in a state that would skip the
  preset. The bench clock (`benches/clock_32k.inc`, written by `scripts/make_clock.py`) has a point
  every 0.1 ns on its edges, so that ngspice steps through them, and ends after 46 periods.
- The thd bench and the range benches drive the JFET's gate through the inverse of its square law,
  so that the source carries a clean sine at the wanted DC level.
- Noise is taken from `.noise` on a circuit whose clocked logic is idle after wake-up; it is an
  estimate for a clocked circuit, since ngspice has no periodic noise analysis.

## 7. Layout

sense_amp (with Rf, Rz and Cc; a common-centroid input pair with dummies) and mic_source (M1 and its
preset replica side by side, the cascode, the replica branch, and C_int with VG on the middle
plates, fenced by VDD metal) are drawn by one Magic Tcl script each in `layout/`, from the kit's
device generators; `make -C layout` writes their GDS to `build/layout/`. Each has a configuration
of kind analog (`signoff/sense_amp.toml`, `signoff/mic_source.toml`) with DRC, LVS and one row of
its own, and their extracted netlists replace the schematics in every bench of the macro. The
other blocks are simulated as schematics with estimated wire loads.

![sense_amp layout](doc/plots/sense_amp_layout.png)
![mic_source layout](doc/plots/mic_source_layout.png)

## 8. Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit per block; `shoal_core.spice` and `shoal_sense.spice` are the levels above |
| `layout/` | one Magic Tcl script per drawn block, and their Makefile |
| `rtl/` | the sequencer in SystemVerilog and its Makefile |
| `scripts/` | synthesis, the netlist converter, the nodeset and clock generators, the record scripts |
| `benches/` | one ngspice deck per group of rows, and the bench's microphone, clock and drivers |
| `python/` | the measurements that the benches' post-scripts make |
| `tests/` | pytest tests of the measurements, with their input cases, and the planted faults |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | the design review table, the notes on design failures, the records and the plots |
