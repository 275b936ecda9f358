# shoal-sense

shoal-sense is a SKY130 hard macro that amplifies the electret microphone of a fully implanted
cochlear-implant processor. The microphone's drain, not its source, is the input: it is held at a
quiet 0.9 V and its AC current is sensed in transimpedance, so supply noise beside switching logic
reaches the output 40 dB and more below the signal. A servo subtracts the microphone's DC current
below about 20 Hz, a sequencer starts the servo at enable, and every bias gate is capacitively
coupled to its own source. The technique follows "An Ultra-Low Power Programmable Analog Bionic
Ear Processor" (Sarpeshkar et al., section II, the microphone front end, and section V,
current-and-voltage biasing).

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

RESULTS_TABLE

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

## 6. Layout of the repository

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
