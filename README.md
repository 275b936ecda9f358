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
clean clone of commit d7f7352 on 2026-12-20 (SIGNOFF OPEN, 24 min 47 s on 8 cores). sense_amp and
mic_source were simulated from their extracted layouts (capacitance only); bias_gen, ref_buf,
servo_ota and the power-on reset from their schematics with estimated wire loads and junction areas,
and the sequencer as kit cells; signoff therefore marks every row "on the schematic". `signoff`
writes the same table to build/signoff/shoal_sense/spec/table.md. The gain and the whole circuit's
gain miss their window at ss and ff, as finding R1 of the design review foresaw, and stand on the
pending list with the rows not built yet (the model, the sequencer's own checks). Both stretch rows
are met. The rows from `wake_por` down are the project's own.

| row | quantity | limit | unit | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c |
|---|---|---|---|---|---|---|
| `gain` | gain at 1 kHz | 11 to 13 | dB | 12.03 | 13.24 | 10.61 |
| `f_high` | upper -3 dB point | >= 10000 | Hz | 272343 | 230435 | 355283 |
| `f_low` | lower -3 dB point | <= 150 | Hz | 9.4 | 9.5 | 8.8 |
| `noise` | input-referred noise, 100 Hz to 10 kHz | <= 6 | uV | 4.00 | 3.72 | 4.49 |
| `thd` | THD, 50 mV rms at 1 kHz, 1.62 V supply | <= -40 | dB | -67.8 | -69.7 | -65.3 |
| `psrr` | supply gain, 100 Hz to 1 MHz | <= -34 | dB | -41.9 | -42.5 | -38.6 |
| `psrr_mismatch` | supply gain, worst of 30 mismatch samples | <= -34 | dB | -41.3 |  |  |
| `psrr_1k` | supply gain at 1 kHz (stretch) | <= -48 | dB | -52.2 | -48.9 | -55.3 |
| `psrr_26m` | supply gain at 26 MHz (stretch) | <= -28 | dB | -42.1 | -40.7 | -42.9 |
| `power` | active power, microphone excluded | <= 36 | uW | 25.0 |  |  |
| `pd_current` | power-down supply current | <= 100 | nA | 8.82 | 6.78 | 15.2 |
| `wake_bias` | bias within 1% after EN | <= 2 | ms | 0.869 | 0.895 | 0.846 |
| `wake_gain` | gain within 0.5 dB after EN | <= 2 | ms | 1.58 | 1.58 | 1.56 |
| `function_tt` | gain after wake-up, typical | 11 to 13 | dB | 12.06 |  |  |
| `function` | gain after wake-up (whole circuit) | 11 to 13 | dB | 12.06 | 13.33 | 10.69 |
| `sense_pm` | sense loop phase margin | >= 45 | deg | 76.1 | 82.7 | 68.8 |
| `servo_pm` | servo loop phase margin, released | >= 45 | deg | 89.3 | 89.0 | 89.6 |
| `servo_boost_pm` | servo loop phase margin, boosted | >= 45 | deg | 82.9 | 81.4 | 84.3 |
| `buffer_pm` | ref_buf phase margin | >= 45 | deg | 75.5 | 76.8 | 74.3 |
| `ac_bias` | bias offset at the operating point | <= 50 | mV | 2.11 | 3.44 | 1.28 |
| `ac_gain_track` | gain against the corner's Rf/20k, ac | <= 0.3 | dB | 0.017 | 0.015 | 0.024 |
| `wake_bias_offset` | bias offset after wake-up | <= 50 | mV | 2.82 | 4.50 | 1.40 |
| `wake_gain_track` | gain against the corner's Rf/20k, wake | <= 0.3 | dB | 0.019 | 0.073 | 0.052 |
| `wake_por_bias_offset` | bias offset after wake-up, EN high through the ramp | <= 50 | mV | 2.45 | 4.07 | 1.63 |
| `wake_por_gain_track` | gain tracking after wake-up, EN high through the ramp | <= 0.3 | dB | 0.025 | 0.063 | 0.020 |
| `range_10u_bias` | bias offset after wake-up, 10 uA microphone | <= 50 | mV | 0.957 | 0.212 | 1.86 |
| `range_10u_gain` | gain tracking, 10 uA microphone | <= 0.3 | dB | 0.004 | 0.037 | 0.016 |
| `range_40u_bias` | bias offset after wake-up, 40 uA microphone | <= 50 | mV | 6.77 | 9.03 | 4.83 |
| `range_40u_gain` | gain tracking, 40 uA microphone | <= 0.3 | dB | 0.033 | 0.107 | 0.091 |
| `psrr_range` | supply gain, 10 and 40 uA microphones | <= -34 | dB | -40.3 | -36.3 | -37.8 |
| `noise_range` | noise, 10 and 40 uA microphones | <= 6 | uV | 5.09 | 4.72 | 5.63 |
| `ac_bias_mismatch` | bias offset, worst of 30 mismatch samples | <= 50 | mV | 12.7 |  |  |
| `psrr_mismatch_ff` | supply gain at ff, worst of 30 mismatch samples | <= -34 | dB |  |  | -38.2 |

The gain tracks the corner's own Rf over the microphone's 20 kOhm within 0.11 dB everywhere; its
spread is the resistor's. ngspice drops res_xhigh_po's temperature coefficient, so these figures
carry none of Rf's drift over 0 to 70 C. Three attempts at the spread are recorded (section 5):
neither the specified part's length nor its width helps, and a composite of res_xhigh_po and the
kit's n-diffusion resistor in series meets the row at every corner on the schematic, but it is not
the part that the specification names, so the specified part stays. The curves below were drawn by
`scripts/plot_curves.py` from the same run.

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
hand from the commands they name. In the mismatch record the gain after wake-up stays within 12.00
to 12.23 dB over 8 samples, but the gain-tracking figure exceeds 0.3 dB in 3 of them: the bench's
Rf replica and sense_amp's Rf take independent mismatch draws, so that figure measures their
mismatch too under `--samples`; the row is held at the corners, without mismatch, in CI.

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
other blocks are simulated as schematics with estimated wire loads. The drawn blocks' own
sign-offs in the same CI run gave the figures below (SIGNOFF PASS for both; the extraction is
capacitance only, and antenna and density rules are not run).

| block | area (um2) | DRC, LVS | row | limit | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c |
|---|---|---|---|---|---|---|---|
| sense_amp | 31,594 | clean, match | `sense_pm`, loop alone (deg) | >= 45 | 77.0 | 82.4 | 70.7 |
| mic_source | 45,715 | clean, match | `mic_supply`, d I(MIC)/d VDD at 20 uA (nA/V) | <= 63 | 29.1 | 35.7 | 25.0 |

The pictures are drawn from the GDS by `scripts/plot_layout.py`.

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
