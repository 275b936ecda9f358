# shoal-sense

shoal-sense is a SKY130 hard macro that amplifies the electret microphone of a fully implanted
cochlear-implant processor. The microphone's drain, not its source, is the input: it is held at a
quiet 0.9 V and its AC current is sensed in transimpedance, so that supply noise from switching
logic beside it reaches the output strongly attenuated. A servo subtracts the microphone's DC
current below about 10 Hz, a sequencer starts the servo at enable (a power-on reset starts it when
EN is tied high), and every bias gate is capacitively coupled to its own source. The technique
follows "An Ultra-Low Power Programmable Analog Bionic Ear Processor" (Sarpeshkar et al., section
II, the microphone front end, and section V, current-and-voltage biasing).

The blocks and their main signals are shown below; the bias currents from bias_gen to every block
are not drawn (datasheet, section 2, lists each block's file).

```
   VDD ──┬──────────────────┬─────────────────────────────────────────────┐
         │ C_int 80 pF      │ coupling capacitor on every bias gate       │
         │ (VG between      │                                             │
 EN ──┐  │  VDD plates)  ┌──┴───────┐                                     │
 CLK ─┤  VG        VPC ◄─┤ bias_gen │◄── IREF (50 nA into the pin)        │
┌─────┴──┐ ┌───────────┐ └──────────┘ currents to every block             │
│wake_seq├►│mic_source │ M1 + cascode, its gate regulated from M1's drain;│
│PRESET  │ └────┬──────┘ PRESET replica (drawn)                           │
│BOOST   │      │ I_dc ≈ 20 µA (10 to 40 µA)      Rf 80 kΩ res_xhigh_po     │
│READY   │      ▼                                ┌────/\/\/────┐         │
└──┬─▲───┘ ┌──────────┐ MIC (held at VREFQ) ─────┤-            │         │
   │ └ por │servo_ota │◄── OUT                   │  sense_amp  ├──┬── OUT ─► 2 pF
   │ RST_N │ 5T, sub-Vt│◄── VREFQ             ┌──┤+  (drawn)   │  │
   └──────►└──────────┘                       │  └─────────────┘  │
 JFET microphone (bench): drain = MIC         └── VREFQ ◄── ref_buf ◄── VREF (0.9 V, 10 kΩ)
```

## 1. Results

The datasheet, `doc/datasheet.md`, describes the macro in full: its ports, operating conditions,
every row at each corner with the run that made it, supply rejection beside switching logic, the
wake-up sequence, power-down, the Verilog-A model and its dynamic range, the curves, the layout and
the unmet rows. The main figures are given below, from one `signoff run signoff/shoal_sense.toml`,
made by `bash .ci/run` on a clean clone of the tree of commit 68d5f32 on 2026-12-21 (SIGNOFF
OPEN, 20 min 45 s on 8 cores).

| row | quantity | limit | unit | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c | from |
|---|---|---|---|---|---|---|---|
| `gain` | gain, microphone source to OUT, 1 kHz | 11 to 13 | dB | 12.04 | **13.25** (out of reach) | **10.61** (out of reach) | transistors |
| `f_high` | upper -3 dB point | >= 10000 | Hz | 271,447 | 229,054 | 354,786 | transistors |
| `f_low` | lower -3 dB point | <= 150 | Hz | 9.52 | 9.65 | 8.85 | transistors |
| `noise` | input-referred noise, 100 Hz to 10 kHz | <= 6 | uV | 3.96 | 3.64 | 4.50 | transistors |
| `thd` | THD, 50 mV rms, 1 kHz, VDD 1.62 V | <= -40 | dB | -66.8 | -69.0 | -64.3 | transistors |
| `psrr` | supply-to-output gain, 100 Hz to 1 MHz | <= -34 | dB | -40.16 | -42.95 | -39.35 | transistors |
| `psrr_inband_range` | supply gain, 100 Hz to 10 kHz, 10 and 40 uA microphones | <= -46 | dB | -52.3 | -50.0 | -53.9 | transistors |
| `rect_26m` | 1 kHz tone at the source, 26 MHz carrier of 300 mVpp on VDD | <= 4 | uV | 0.298 | **10.67** (unmet) | 1.91 | transistors |
| `rect_2m` | 1 kHz tone at the source, 2 MHz square of 40 mVpp on VDD | <= 4 | uV | 1.30 | 0.761 | 1.55 | transistors |
| `power` | active power, microphone excluded | <= 36 | uW | 24.0 |  |  | transistors |
| `pd_current` | power-down supply current, idle or after operation | <= 100 | nA | 8.39 | 6.75 | 47.8 | transistors |
| `wake_bias` | EN to output bias within 1% of its settled value | <= 2 | ms | 0.880 | 0.911 | 0.855 | transistors |
| `wake_bias_trough` | the same, the tone's second phase (project row) | <= 2 | ms | 0.870 | 0.898 | 0.847 | transistors |
| `wake_gain` | EN to gain within 0.5 dB | <= 2 | ms | 1.53 | 1.55 | 1.52 | transistors |
| `function` | gain after wake-up, whole circuit | 11 to 13 | dB | 12.04 | **13.26** (out of reach) | **10.61** (out of reach) | transistors |
| `model_gain` | model against transistors, gain at 1 kHz | <= 0.3 | dB | 0.0032 | 0.0007 | 0.014 | model |
| `seq_bench` | sequencer bench failures | 0 |  | 0 |  |  | RTL, Icarus |
| `seq_reset` | unknown outputs after reset | 0 |  | 0 |  |  | RTL and gates, Icarus |
| `seq_route` | routing violations | 0 |  | 0 |  |  | OpenROAD flow |
| `seq_setup` | worst setup slack, slow and fast, 5% derate | >= 0 | ns | 6.68 |  |  | OpenROAD flow |
| `seq_hold` | worst hold slack, slow and fast, 5% derate | >= 0 | ns | 0.158 |  |  | OpenROAD flow |

The gain and the whole circuit's gain miss their window at ss and ff, as finding R1 of the design
review foresaw: they rest on Rf's absolute value, which the kit moves by about 15% at the
resistor corners, and three recorded attempts show that the specified resistor misses at any
length or width. Both rows are out of reach with the specified part and stay on the pending list
with their best figures. The 26 MHz case misses at ss, where the microphone source has no
headroom for the carrier; it stands pending with three recorded attempts (datasheet, section 11).
The wake-up's bias is timed at two phases of a 1 mV rms tone against its settled value, the
released core's operating point (datasheet, section 6). One planted fault, servo_ota's load-gate
capacitor returned to VSS, is no longer caught with that capacitor at 50 fF and stands pending as a
listed miss.

## 2. Sign-off

The project needs `signoff` (on PATH; `signoff help` describes it), which judges every row of the
specification over the corners and the mismatch run. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is on the pending list,
`signoff/pending`, with its reason and best figure. The locked limits are an equal copy of the
customer's, in `signoff/shoal_sense.limits.toml`; `signoff/shoal_sense.toml` adds the cells, the
benches and the project's own rows.

## 3. Use

Two commands do all the set-up, from the project's root:

```
make -j     # synthesise the sequencer, draw the blocks, run every bench at the typical corner
make test   # the unit tests and the whole sign-off of every configuration, as CI runs them
```

`make test` is the test command that `.ci/run` calls. It needs the kit under `$PDK_ROOT`,
ngspice, OpenVAF, Yosys, Icarus Verilog, OpenROAD with the flow in `$FLOW_HOME`, Magic, netgen,
KLayout and `signoff` on PATH, and numpy, scipy, pytest and matplotlib for Python
(`requirements.txt`). The wake-up benches take 5.7 to 8.3 minutes each on one core (section 4);
`make -j` runs the benches side by side. After a change to the analog core, `make nodeset` rewrites the
operating-point guesses of the small-signal benches.

Records too long for CI are make targets of their own; each writes a short file in `doc/records/`
that names the command and the commit that made it.

| target | record | what it runs |
|---|---|---|
| `make r1-attempts` | `r1_centred.md`, `r1_width.md`, `r1_composite.md` | the ac bench with three alternatives for Rf (design review R1) |
| `make -j3 rect-attempts` | `rect_tail_20p.md`, `rect_tail_10k_20p.md`, `rect_cascode_vdd_well.md` | the rectification benches with three alternatives against the 26 MHz carrier at ss |
| `make crossed-corners` | `crossed_corners.md` | ac, loop, psrr, noise and pd at nine crossings of process, supply, temperature and passives |
| `make mismatch-wake` | `mismatch_wake.md` | the wake-up at typical under fixed-seed mismatch (SAMPLES=10) |
| `make dr-record` | `dynamic_range.md` | the model bench at three corners, then the model from 5 uV to 120 mV rms at 1 kHz |
| `make release-record` | `release_error.md` | the model bench at three corners, then the model's release of the boosted servo with tones of 0.1 to 50 mV rms (design review R6) |

The layouts have records of their own (`sense_amp_layout.md`, `mic_source_layout.md`), made by
hand from the commands they name. In the mismatch record the gain after wake-up stays within 12.00
to 12.23 dB over 8 samples, but the gain-tracking figure exceeds 0.3 dB in 3 of them: the bench's
Rf replica and sense_amp's Rf take independent mismatch draws, so that figure measures their
mismatch too under `--samples`; the row is held at the corners, without mismatch, in CI. That
record was made before the wake-ups were judged against the released core's operating point.
Under `--samples` the released core, a deck of its own, takes mismatch draws of its own too, so
a mismatch sample's bias timing would be judged against a settled value that is not the
sample's.

## 4. CI time

CI runs `bash .ci/run` on 8 cores and aims at 30 minutes; a bench gets its line below before it is
added. The times are of one run on one core, taken from the run folders of the clean-clone run of
68d5f32's tree (20 min 45 s in all), where signoff runs the benches side by side, the long
wake-ups first.

| bench | runs in CI | minutes a run | CPU-minutes |
|---|---|---|---|
| `wake`, `wake_trough`, `wake_por`, `range_10u`, `range_40u` | 5 benches x 3 corners, each with the released core's operating point | 5.7 to 8.3 | 108 |
| `pd` (two macros, idle and from operation) | 3 corners | 3.2 to 4.2 | 11 |
| `rect_26m`, `rect_26m_hi` | 3 corners each | 2.2 to 2.4 | 14 |
| `rect_2m`, `rect_2m_hi` | 3 corners each | 0.4 to 0.5 | 3 |
| `model` | 3 corners, and the fault on `model_f_low` | 0.4 to 0.6 | 3 |
| `seq_flow` | once | 1.3 | 2 |
| `ac`, `noise`, `thd`, `psrr`, `loop`, `psrr_range`, `noise_range` | 3 corners, and the two faults on `psrr` | under 0.5 each | 3 |
| mismatch (`ac`, `psrr`) | 30 samples each, three rows | under 0.1 | 8 |
| `seq_bench`, `seq_reset` | once, and the fault on `seq_bench` | under 1 | 2 |
| sense_amp and mic_source sign-offs | DRC, LVS, extraction, their rows (mic_source's `vpc_loop_pm` and `mic_supply_hf` among them), the layout fault | under 1 | 2 |

The pre-emphasis mode's first cut, in the history, added a wake-up with PE high and both PE
toggles (`pe_wake`, 8 to 9 minutes a corner in the clean-clone run of added28's tree) and seven
short decks; that run took 21 minutes.

## 5. Notes on the benches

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
  preset. Each is a command bench (`python/shoal_wake.py`) that first solves the released core's
  operating point at the same corner (`benches/settled.sp`, the small-signal benches' circuit with
  a microphone at the wake-up's DC level), then runs the wake-up deck to 8 ms after EN, and judges
  each tone period's mean of OUT against that operating point. It gives no figure unless the
  released core is live and carries the wake-up's microphone current, or while the bias, more
  than a quarter of the band off its settled value, still moves away from it at the end of the
  record. The bench clock (`benches/clock_32k.inc`, written by `scripts/make_clock.py`) has a point
  every 0.1 ns on its edges, so that ngspice steps through them, and ends after 46 periods.
- The thd bench and the range benches drive the JFET's gate through the inverse of its square law,
  so that the source carries a clean sine at the wanted DC level.
- Noise is taken from `.noise` on a circuit whose clocked logic is idle after wake-up; it is an
  estimate for a clocked circuit, since ngspice has no periodic noise analysis.
- The pd bench runs two macros in one transient, each on a supply of its own: one has had EN low
  since its operating point, the other starts awake (the servo's own operating point, the
  sequencer's flops set done by `.ic`, guesses from `benches/nodeset_awake.inc`) and EN falls
  at 5 us. The row takes the worse of the two means over the last three clock periods, and no
  figure is given unless the second macro really was awake, or while a current still rises.
- The rectification benches (`rect_26m`, `rect_2m`) take the 1 kHz tone that a disturbance on
  VDD modulated 100% at 1 kHz would make, from a constant envelope: under square-law detection
  its peak is twice the shift of OUT's mean, so its rms is sqrt(2) times the shift, referred to
  the microphone's source by the corner's own gain. The shift is OUT's mean over 25 to 45 us
  (whole periods) against its mean before the disturbance starts at 5 us. EN comes from the
  host's quiet supply and the sequencer's outputs from the macro's VDD, through kit buffers. A
  second macro on the same supply carries a 40 uA microphone; its figures (`_hi`) are printed
  and judge nothing.

## 6. Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit per block; `shoal_core.spice` and `shoal_sense.spice` are the levels above |
| `layout/` | one Magic Tcl script per drawn block, and their Makefile |
| `rtl/` | the sequencer in SystemVerilog, its Makefile, and its Icarus bench and reset test in `rtl/tb/` |
| `model/` | the Verilog-A model and its Makefile (OpenVAF) |
| `flow/` | the sequencer's configuration for the kit's stock OpenROAD flow |
| `scripts/` | synthesis, the netlist converter, the sequencer's simulation and flow scripts, the nodeset and clock generators, the record scripts |
| `benches/` | one ngspice deck per group of rows, the model bench's block decks in `benches/model/`, and the bench's microphone, clock and drivers |
| `python/` | the measurements that the benches' post-scripts make, the wake-up runner, and the model bench |
| `tests/` | pytest tests of the measurements, with their input cases, and the planted faults |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | the datasheet, the design review table, the notes on design failures, the records and the plots |
