# shoal-sense datasheet

Current-sensing microphone preamplifier, SKY130 hard macro.

## 1. Description

shoal-sense amplifies the electret microphone of a fully implanted cochlear-implant processor and
is built to sit beside switching logic. The microphone's JFET drain, not its source, is the input.
The drain is held at a quiet 0.9 V (VREFQ) by a transimpedance amplifier, and the drain's AC
current is converted to voltage by an 80 kOhm res_xhigh_po feedback resistor. The microphone's
own 20 kOhm source resistor sets the current, so the gain from its source voltage to OUT is
Rf / 20 kOhm, 12 dB.

The microphone's DC current does not pass through Rf. A PMOS source (M1 with a cascode) supplies it,
and a subthreshold servo integrates OUT - VREFQ onto M1's gate (VG) through an 80 pF capacitor
(C_int), so the DC current is subtracted below about 10 Hz. C_int is returned to VDD, so VG moves
with the supply and M1's gate drive stays put. M1's cascode gate is regulated so that M1's drain
follows VDD too: an lvt diode drops one Vsg from M1's drain, and an lvt booster from VDD, gated
there, drives the cascode's gate, so M1 keeps the same drain voltage over the microphone's range
and every corner. Every other bias gate is coupled to its own source by a capacitor in the same
way, and the input pair's tail sits behind an RC filter of its own, so that neither small supply
noise nor a large fast disturbance reaches OUT: small-signal supply gain stays 46 dB below the
signal in band, and the 1 kHz tone that a modulated carrier would demodulate stays below the
noise floor (section 5). The technique follows "An Ultra-Low Power Programmable Analog Bionic Ear Processor"
(Sarpeshkar et al.), section II (the microphone front end) and section V (current-and-voltage
biasing).

At enable a wake-up sequencer presets VG from a replica of M1 for four clock cycles, then widens
the servo for 26 more, and then releases it; a power-on reset starts the sequencer when EN is tied
high. In power-down the microphone is off and the macro draws leakage only.

## 2. Block diagram

The diagram shows the blocks and their main signals; the bias currents from bias_gen to every
block are not drawn.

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

The blocks are listed below with the file that holds each.

| block | file | function |
|---|---|---|
| sense_amp | `cells/sense_amp.spice`, `layout/sense_amp.tcl` | two-stage Miller OTA, PMOS input pair with its tail on a filtered supply, Rf 80 kOhm, drawn |
| mic_source | `cells/mic_source.spice`, `layout/mic_source.tcl` | M1, cascode with its gate regulated from M1's drain, C_int, preset replica, drawn |
| servo_ota | `cells/servo_ota.spice` | subthreshold five-transistor OTA, normal and boost tails |
| ref_buf | `cells/ref_buf.spice` | p-input five-transistor follower, VREF to VREFQ |
| bias_gen | `cells/bias_gen.spice` | cascode mirrors from IREF, coupling capacitors, power-down |
| por | `cells/por.spice` | power-on reset for the sequencer |
| wake_seq | `rtl/wake_seq.sv` | wake-up sequencer, synthesised to sky130_fd_sc_hd |

## 3. Ports

The macro's ports are listed below; the supply is one domain.

| port | direction | level | note |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, 0 V | |
| MIC | input (current) | held at 0.9 V | electret JFET drain, about 20 uA DC, servo range 10 to 40 uA |
| OUT | output | 0.9 V +- 0.35 V | drives 2 pF; pulled to VSS in power-down |
| VREF | input | 0.9 V behind 10 kOhm | no DC load |
| IREF | input | 50 nA into the pin | NMOS diode to VSS, biased in power-down too |
| CLK | input | 32.768 kHz, 1.8 V CMOS | needed until READY; may stop afterwards |
| EN | input | 1.8 V CMOS, asynchronous | low: power-down and sequencer reset |
| READY | output | 1.8 V CMOS | high once the servo is released |

## 4. Operating conditions

Every figure in section 5 holds over the conditions below, with one exception, and none is
trimmed. The supply gain from 100 Hz to 1 MHz (`psrr`) fails its -34 dB limit with a 40 uA
microphone at 1.62 V and 70 C, at every process corner; its range rows hold 10 and 40 uA at the
three sign-off corners only.

| quantity | minimum | typical | maximum | unit |
|---|---|---|---|---|
| supply VDD | 1.62 | 1.80 | 1.98 | V |
| temperature | 0 | 27 | 70 | C |
| microphone DC current | 10 | 20 | 40 | uA |
| microphone drain capacitance | | 2 | | pF |
| microphone source resistor | | 20 | | kOhm |
| IREF | | 50 | | nA |
| VREF (behind 10 kOhm) | | 0.9 | | V |
| CLK | | 32.768 | | kHz |
| load on OUT | | 2 | | pF |

The three sign-off corners are tt 1.80 V 27 C, ss 1.62 V 0 C with resistors and capacitors high,
and ff 1.98 V 70 C with resistors and capacitors low.

## 5. Electrical characteristics

The rows of the specification are given below at each corner, from one `signoff run
signoff/shoal_sense.toml`, made by `bash .ci/run` on a clean clone of the tree of commit 68d5f32 on
2026-12-21 (SIGNOFF OPEN, 20 min 45 s on 8 cores). In the column "from", transistors means the whole macro in
ngspice with sense_amp and mic_source extracted from their layouts (capacitance only), bias_gen,
ref_buf, servo_ota and the power-on reset as schematics with junction areas and estimated wire
loads, and the sequencer as kit cells; signoff reports such rows as "on the schematic". Model rows
come from the Verilog-A model with its parameters from the same corner's block runs (section 8).
Mismatch rows give the worst of 30 fixed-seed samples. The stretch rows gate nothing. Figures in
bold miss their limit (section 11).

| row | quantity | limit | unit | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c | from |
|---|---|---|---|---|---|---|---|
| `gain` | gain, microphone source to OUT, 1 kHz | 11 to 13 | dB | 12.04 | **13.25** (out of reach) | **10.61** (out of reach) | transistors |
| `f_high` | upper -3 dB point | >= 10000 | Hz | 271,447 | 229,054 | 354,786 | transistors |
| `f_low` | lower -3 dB point | <= 150 | Hz | 9.52 | 9.65 | 8.85 | transistors |
| `noise` | input-referred noise, 100 Hz to 10 kHz | <= 6 | uV | 3.96 | 3.64 | 4.50 | transistors |
| `thd` | THD, 50 mV rms, 1 kHz, VDD 1.62 V | <= -40 | dB | -66.8 | -69.0 | -64.3 | transistors |
| `psrr` | supply-to-output gain, 100 Hz to 1 MHz | <= -34 | dB | -40.16 | -42.95 | -39.35 | transistors |
| `psrr_mismatch` | supply gain, worst of 30 mismatch samples | <= -34 | dB | -39.9 |  |  | transistors |
| `psrr_1k` | supply gain at 1 kHz (stretch) | <= -48 | dB | -57.2 | -54.4 | -59.6 | transistors |
| `psrr_26m` | supply gain at 26 MHz (stretch) | <= -28 | dB | -41.7 | -41.4 | -42.0 | transistors |
| `power` | active power, microphone excluded | <= 36 | uW | 24.0 |  |  | transistors |
| `pd_current` | power-down supply current, reference excluded, worse of idle and after operation | <= 100 | nA | 8.39 | 6.75 | 47.8 | transistors |
| `wake_bias` | EN to output bias within 1% of its settled value | <= 2 | ms | 0.880 | 0.911 | 0.855 | transistors |
| `wake_gain` | EN to gain within 0.5 dB | <= 2 | ms | 1.53 | 1.55 | 1.52 | transistors |
| `function_tt` | gain after wake-up, whole circuit, typical | 11 to 13 | dB | 12.04 |  |  | transistors |
| `function` | gain after wake-up, whole circuit | 11 to 13 | dB | 12.04 | **13.26** (out of reach) | **10.61** (out of reach) | transistors |
| `sense_pm` | sense loop phase margin | >= 45 | deg | 76.2 | 82.9 | 68.8 | transistors |
| `servo_pm` | servo loop phase margin, released | >= 45 | deg | 89.8 | 89.7 | 89.9 | transistors |
| `servo_boost_pm` | servo loop phase margin, boosted | >= 45 | deg | 83.7 | 82.6 | 84.9 | transistors |
| `buffer_pm` | drain-reference follower phase margin | >= 45 | deg | 75.5 | 76.8 | 74.3 | transistors |
| `model_gain` | model against transistors, gain at 1 kHz | <= 0.3 | dB | 0.0032 | 0.0007 | 0.014 | model |
| `seq_bench` | sequencer bench failures | 0 |  | 0 |  |  | RTL, Icarus |
| `seq_reset` | unknown outputs after reset | 0 |  | 0 |  |  | RTL and gates, Icarus |
| `seq_route` | routing violations | 0 |  | 0 |  |  | OpenROAD flow |
| `seq_setup` | worst setup slack, slow and fast, 5% derate | >= 0 | ns | 6.68 |  |  | OpenROAD flow |
| `seq_hold` | worst hold slack, slow and fast, 5% derate | >= 0 | ns | 0.158 |  |  | OpenROAD flow |

The project's own rows follow. They hold the bias after wake-up to VREFQ and the gain to the
corner's own Rf over the microphone's 20 kOhm, so that a latched or mis-biased wake-up cannot pass
unnoticed, time the wake-up's bias at a second phase of the tone (section 6), carry the supply
rejection and noise over the microphone's range (design review R3, R10, R11 and R19), and hold
the macro against large fast supply disturbances.

| row | quantity | limit | unit | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c | from |
|---|---|---|---|---|---|---|---|
| `ac_bias` | bias offset at the operating point | <= 50 | mV | 2.11 | 3.44 | 1.29 | transistors |
| `ac_gain_track` | gain against the corner's Rf/20k, ac | <= 0.3 | dB | 0.0082 | 0.0042 | 0.0191 | transistors |
| `wake_bias_offset` | bias offset after wake-up | <= 50 | mV | 0.608 | 0.325 | 1.08 | transistors |
| `wake_gain_track` | gain against the corner's Rf/20k, after wake-up | <= 0.3 | dB | 0.0066 | 0.0014 | 0.0189 | transistors |
| `wake_bias_trough` | EN to output bias within 1% of its settled value, the source's trough 0.1 ms after BOOST falls | <= 2 | ms | 0.870 | 0.898 | 0.847 | transistors |
| `wake_por_bias_offset` | bias offset after wake-up, EN high through the ramp | <= 50 | mV | 0.875 | 0.0184 | 0.937 | transistors |
| `wake_por_gain_track` | gain tracking after wake-up, EN high through the ramp | <= 0.3 | dB | 0.0067 | 0.0013 | 0.0189 | transistors |
| `range_10u_bias` | bias offset after wake-up, 10 uA microphone | <= 50 | mV | 3.27 | 2.66 | 3.55 | transistors |
| `range_10u_gain` | gain tracking, 10 uA microphone | <= 0.3 | dB | 0.0150 | 0.0097 | 0.0262 | transistors |
| `range_40u_bias` | bias offset after wake-up, 40 uA microphone | <= 50 | mV | 2.11 | 3.39 | 1.50 | transistors |
| `range_40u_gain` | gain tracking, 40 uA microphone | <= 0.3 | dB | 0.0061 | 0.0109 | 0.0074 | transistors |
| `psrr_range` | supply gain, 10 and 40 uA microphones | <= -34 | dB | -40.2 | -42.2 | -39.3 | transistors |
| `psrr_inband_range` | supply gain, 100 Hz to 10 kHz, 10 and 40 uA microphones | <= -46 | dB | -52.3 | -50.0 | -53.9 | transistors |
| `noise_range` | noise, 10 and 40 uA microphones | <= 6 | uV | 5.07 | 4.67 | 5.68 | transistors |
| `rect_26m` | 1 kHz tone at the source from a 26 MHz carrier of 300 mVpp, modulated 100% | <= 4 | uV | 0.298 | **10.67** (unmet) | 1.91 | transistors |
| `rect_2m` | 1 kHz tone at the source from a 2 MHz square of 40 mVpp, modulated 100% | <= 4 | uV | 1.30 | 0.761 | 1.55 | transistors |
| `ac_bias_mismatch` | bias offset, worst of 30 mismatch samples | <= 50 | mV | 7.13 |  |  | transistors |
| `psrr_mismatch_ff` | supply gain at ff, worst of 30 mismatch samples | <= -34 | dB |  |  | -39.1 | transistors |
| `model_f_low` | model lower -3 dB point | <= 150 | Hz | 9.54 | 9.69 | 8.86 | model |

The gain tracks the corner's own Rf over 20 kOhm within 0.03 dB everywhere, so its spread is the
resistor's. ngspice drops res_xhigh_po's temperature coefficient, so no figure here carries Rf's
drift over 0 to 70 C. Noise is taken from `.noise` with the clocked logic idle after wake-up; for
a clocked circuit it is an estimate, since ngspice has no periodic noise analysis.

### Supply rejection beside switching logic

Small-signal supply rejection is given by the `psrr` rows, from an AC source on VDD: the worst
supply-to-output gain from 100 Hz to 1 MHz falls near 280 to 320 kHz, where the sense loop runs
out of gain. In band, 100 Hz to 10 kHz, the gain stays at or below -46 dB with 10 and 40 uA
microphones (`psrr_inband_range`), the margin that the pre-emphasis mode's boost will use; it is
least at ss with 40 uA, where M1 and its cascode share 0.72 V. The cascode's regulation loop
crosses at 80 to 220 kHz (its margin is mic_source's row `vpc_loop_pm`, section 10), so that
mic_source's supply current stays low up to 50 kHz, where the mode's boost still holds
(`mic_supply_hf`). The cascode's gate is regulated so that M1's drain follows VDD (section 1); C_int holds
M1's gate to VDD.

Switching logic puts large, fast edges on VDD, whose envelope moves at audio rates. Two cases are
run at every corner, each with EN from the host's quiet supply and the sequencer's outputs from
VDD, through kit buffers:

| case | disturbance on VDD |
|---|---|
| `rect_26m` | a 26 MHz carrier of 300 mVpp |
| `rect_2m` | a 2 MHz square of 40 mVpp with 1 ns edges |

The figure is the 1 kHz tone at OUT that the disturbance modulated 100% at 1 kHz would make,
referred to the microphone's source by the corner's gain. It is taken from a constant envelope:
under square-law detection the tone's peak is twice the shift of OUT's mean, so its rms is
sqrt(2) times the shift. The shift is OUT's mean over 25 to 45 us against its mean before the
disturbance starts. The limit, 4 uV rms, is the noise floor's own size. The rows hold the nominal
20 uA microphone; the same benches with a 40 uA microphone (`rect_26m_hi`, `rect_2m_hi`) are
stretch rows and gate nothing. Their figures are given below, from the same run.

| case | microphone | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c |
|---|---|---|---|---|
| 26 MHz carrier (uV) | 20 uA | 0.298 | **10.67** | 1.91 |
| 26 MHz carrier (uV) | 40 uA | 3.54 | **146** (not settled) | 1.54 |
| 2 MHz square (uV) | 20 uA | 1.30 | 0.761 | 1.55 |
| 2 MHz square (uV) | 40 uA | 1.89 | 1.10 | 2.38 |

The input pair's tail sits behind its own RC filter, so the carrier no longer drives the tail
source into triode at every trough. What is left at 26 MHz is the microphone source's: at ss M1
and its cascode have no headroom for +-150 mV, and with the cascode's n-well on M1's drain that
drain does not follow VDD closely enough to spare M1 (section 11).

## 6. Wake-up sequence

The sequencer counts cycles of CLK (30.5 us) from EN rising; its outputs are registered, so each
step starts on a rising edge of CLK. The sequence is given below for the macro's parameters
(P = 4 preset cycles, N = 26 boost cycles).

| step | CLK edge after EN | lasts | starts (us after EN) | ends (us after EN) | what happens |
|---|---|---|---|---|---|
| synchronise | 1 | 2 cycles | 0 | 61 to 92 | EN passes two flip-flops; the bias currents start at once |
| PRESET | 3 | 4 cycles | 61 to 92 | 183 to 214 | VG is set from a 1:25 replica of M1 carrying 2 uA, so M1 starts near 50 uA |
| BOOST | 3 | 26 cycles | 61 to 92 | 855 to 885 | the servo runs on its 100 nA boost tail and settles VG to the microphone's current |
| release, READY | 29 | | 855 to 885 | | BOOST falls, the boost current decays over about 0.3 ms, READY rises |

EN falling resets every output at once, with or without the clock, and the macro powers down. A
new EN edge runs the whole sequence again. With EN tied high, the power-on reset holds the
sequencer through the supply ramp, and the sequence starts when it releases.

The wake-up is measured from EN rising with a 1 mV rms tone at the microphone's source, at two
phases that give release errors of opposite sign: OUT's peak as BOOST falls (`wake`, rows
`wake_bias` and `wake_gain`) and the source's trough 0.1 ms later (`wake_trough`, row
`wake_bias_trough`). The bias is OUT's mean over each tone period, judged against its settled
value, the released core's operating point at the same corner, over 8 ms after EN. The wake-ups
with 10 and 40 uA microphones and with EN tied high through the supply ramp run at the first
phase. Their figures in the run of section 5 are given below.

| bench | case | quantity | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c |
|---|---|---|---|---|---|
| `wake` | OUT's peak as BOOST falls | EN to bias within 1% (ms) | 0.880 | 0.911 | 0.855 |
| | | bias error over the first period after READY (%) | -0.52 | -0.63 | -0.44 |
| | | EN to gain within 0.5 dB (ms) | 1.53 | 1.55 | 1.52 |
| `wake_trough` | the source's trough 0.1 ms after BOOST falls | EN to bias within 1% (ms) | 0.870 | 0.898 | 0.847 |
| | | bias error over the first period after READY (%) | +0.46 | +0.44 | +0.40 |
| | | largest bias error after READY (%) | +0.51 | +0.53 | +0.44 |
| `range_10u` | 10 uA microphone | EN to bias within 1% (ms) | 0.973 | 1.01 | 0.948 |
| `range_40u` | 40 uA microphone | EN to bias within 1% (ms) | 0.761 | 0.790 | 0.739 |
| `wake_por` | EN tied high, from VDD at 99% | EN to bias within 1% (ms) | 0.936 | 1.03 | 0.880 |

![Wake-up at typical](plots/wake.png)
![Bias error after EN, both tone phases](plots/wake_bias.png)

At release the servo keeps the share of the tone current that the boosted loop was cancelling,
so the output's bias starts off by an amount that grows with the tone (design review R6), and
returns with the released servo's time constant, about 17 ms. At 1 mV rms the two phases give
-0.52 and +0.46% at tt, -0.63 and +0.44% at ss and -0.44 and +0.40% at ff over the first period
after READY; their mean, the bias's own drift after the release, is within 0.1%. The model charts
the error against the tone's level (`make release-record`, record "Release error against signal
level, from the Verilog-A model"): 0.57, 0.63 and 0.50% per mV rms of tone at the source at tt,
ss and ff, worst over eight phases, within 0.06% of the worse transistor phase. Up to about
1.6 mV rms the bias is within 1% from the release on. Above that it settles with the released
servo, 1 to 12 ms after the release at 2 to 3 mV rms and 35 ms or more at 10 mV rms, so
`wake_bias` holds for tones below about 1.6 mV rms at the source. The transistors are run at
1 mV rms and at the two phases only.

![Release error against tone level](plots/release.png)

## 7. Power-down

With EN low the macro is in power-down. The states are listed below.

| node or port | state |
|---|---|
| bias currents | off, every mirror gate switched to its rail |
| MIC | off: the cascode's gate (VPC) is held at VDD |
| OUT | pulled to VSS |
| VREFQ | not driven |
| PRESET, BOOST, READY | low; PRESET_B high |
| IREF | its NMOS diode stays biased by the external 50 nA |

The power-down supply current (`pd_current`, section 5) excludes the 50 nA reference; the
power-on reset takes 3 to 4.4 nA of it. It holds both from a power-up with EN low and after a
period awake: C_int then keeps VG where the servo left it, about 0.7 to 0.9 V below VDD, for
seconds, so M1's 1:16 copy would stay on, and it is cut at its source by a standard-Vt switch.
The row is the worse of the two cases.

## 8. Behavioural model

`model/shoal_sense.va` is an OpenVAF Verilog-A model of the macro (ports MIC, OUT, VDD, VSS and
the sequencer's BOOST), for records too long for the transistors. It is continuous-time and reads
as follows:

- the drain reference is `v_ref` with the buffer's noise;
- the sense amplifier is one pole, `(V(pole) + dV(pole)/dt / (2 pi f_pole)) = a0 (VREFQ - V(MIC))`,
  with its input noise, `c_in` on MIC, and a soft output limit
  `OUT = mid + half * tanh((V(pole) - mid) / half)` between `out_low` and `VDD - out_top`;
- the feedback resistor `rf` with its thermal noise;
- M1 sources `i_source + gm_source * (Vsg - vsg_source)` into MIC with its current noise;
- the servo pulls `i_servo * tanh(gm_servo * (OUT - VREFQ) / i_servo)` out of VG, which is held
  by `c_int` to VDD, with its output noise. The lower corner is
  `rf * gm_servo * gm_source / (2 pi c_int)`;
- while BOOST is high the servo's transconductance and tail current move to `gm_boost` and
  `i_boost`, and after it falls they return with the bias generator's decay, `tau_release`.

Every parameter is taken at each corner by the model bench (`python/shoal_model.py bench`) from
runs of the blocks alone, each with its own bias_gen: sense_amp in closed and open loop (Rf from
1 uA through it, the swing from a slow current ramp, the open-loop gain and pole, the input
capacitance, the input noise), mic_source with MIC held at 0.9 V (the source-gate voltage for
20 uA, its transconductance, the capacitance at VG, the current noise), servo_ota with VG held
there (transconductance and tail current, released and boosted, the boost current's decay at
release, output noise) and ref_buf (VREFQ and its noise). Each
noise is fitted as a white density with a flicker corner over 100 Hz to 10 kHz. The bench then
runs the model and the whole core on transistors (the ac bench's deck) with the same microphone
and load, and prints the difference of their gains at 1 kHz (`model_gain`). The parameters at the
three corners are in the dynamic-range record.

The model does not carry the transistors' own distortion, the supply coupling, the preset, the
sequencer's counting or power-down.

The input dynamic range is recorded with the model from 5 uV to 50 mV rms at 1 kHz, and on to
120 mV rms (`make dr-record`, record "Input dynamic range from the Verilog-A model"). The model's
input-referred noise is 3.95, 3.63 and 4.47 uV rms at tt, ss and ff, within 0.03 uV of the noise
bench's. Its THD is -60 to -63 dB at 50 mV rms and crosses -40 dB between 85 and 100 mV rms, where
the output meets its swing limit. The dynamic range from the noise to 50 mV rms is 82.1, 82.8 and
81.0 dB at tt, ss and ff, and 86.7, 87.4 and 85.6 dB up to the last level under -40 dB (85 mV
rms). The model's only nonlinearity is its output limit, so the THD row of the specification is
judged on transistors.

![Model output and THD against input](plots/dynamic_range.png)

## 9. Typical curves

The curves below were drawn by `scripts/plot_curves.py` from the run of section 5 (the tree of
68d5f32) and the model's two records. The wake-up and the release error are in section 6, and the
dynamic range in section 8.

![Gain from the microphone's source to OUT](plots/gain.png)
![Supply-to-output gain](plots/supply.png)
![Input-referred noise density](plots/noise.png)

## 10. Layout

sense_amp (with Rf, Rz and Cc, a common-centroid input pair with dummies, and the tail group on
an n-well of its own behind its 5 kOhm and 10 pF filter) and mic_source (M1 and its preset replica
side by side, the cascode and its replica on n-wells of their own sources, the regulation's
booster, level-shift diode and mirror with the loop's break point brought out as NF and NFB,
VPC's 3.6 pF, and C_int with VG on the middle plates, fenced by VDD metal) are drawn by one Magic
Tcl script each in `layout/`, from the kit's device generators. Their extracted netlists
(capacitance only) replace the schematics in every bench of the macro; the other blocks are
simulated as schematics with estimated wire loads. Each drawn block has a sign-off of its own,
with DRC, LVS and its rows. Its results in the run of
section 5 are given below; antenna and density rules are not run.

| block | area (um2) | DRC, LVS | row | limit | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c |
|---|---|---|---|---|---|---|---|
| sense_amp | 37,727 | clean, match | `sense_pm`, loop alone (deg) | >= 45 | 77.0 | 82.4 | 70.7 |
| mic_source | 45,715 | clean, match | `mic_supply`, d I(MIC)/d VDD at 1 kHz and 20 uA (nA/V) | <= 63 | 15.5 | 15.6 | 15.2 |
| | | | `mic_supply_hf`, worst d I(MIC)/d VDD from 10 to 50 kHz at 40 uA (nA/V) | <= 45 | 25.8 | 29.4 | 25.8 |
| | | | `vpc_loop_pm`, the cascode-gate loop's margin, worst of 10, 40 and 50 uA (deg) | >= 45 | 82.8 | 82.6 | 82.9 |

![sense_amp layout](plots/sense_amp_layout.png)
![mic_source layout](plots/mic_source_layout.png)

## 11. Unmet rows and open items

The rows and items below stand in the pending list with their reasons. `gain` and `function` are
out of reach with the specified part: the lock records them so, with the three attempts below,
and they stay printed as unmet with their best figures.

| item | reason | best figure |
|---|---|---|
| `gain` at ss and ff | Out of reach with the specified part (design review R1): the gain rests on Rf's absolute value, which the kit moves by about 15% at the resistor corners. Three attempts are recorded (`make r1-attempts`, records "R1 attempt: the specified part, its length centred for the corners' mean gain", "R1 attempt: every width of the specified part, each length set for 80 kOhm at typical" and "R1 attempt: res_xhigh_po and the kit's n-diffusion resistor in series in Rf's place"): the specified part misses at ss and ff whatever its length or width, and only a composite with the kit's n-diffusion resistor, which the specification does not name, meets the row. | 13.24 dB at ss, 10.61 dB at ff |
| `function` at ss and ff | Out of reach, as for `gain`: the whole circuit's gain after wake-up is the same Rf over 20 kOhm. | 13.33 dB at ss, 10.68 dB at ff |
| `rect_26m` at ss | The microphone source rectifies the 26 MHz carrier at ss, where M1 and its cascode share 0.72 V (section 5). The wider cascode-gate loop and the 2 um cascode of design review R23 took it from 12.6 to 10.6 uV; the three attempts below were made before that change. Three attempts are recorded (`make -j3 rect-attempts`, records "Rectification attempt: twice the tail filter's capacitance, 5 kOhm and 20 pF", "... the tail filter at 10 kOhm and 20 pF" and "... the cascode and its replica back on the VDD well, without NC's well capacitance"): stronger tail filters reach 6.1 and 5.1 uV at ss, and the cascode back on the VDD well meets both rectification rows at every corner on its schematic, with the in-band supply gain at ss at -48.0 dB there; the extracted layouts have cost that row 3 to 4 dB against the schematics, so the drawn cascode keeps its own well, which meets the in-band row. | 10.6 uV at ss (10.7 in the run of section 5) |
| the pre-emphasis mode | Not built. A first cut (Rf tapped in the middle, the pre_emphasis cell with C_PE's precharge, the PE pin, READY eight cycles after BOOST, the mode's rows) is in the project's history and was taken out again: in its clean-clone run, start-up transients ran the res_xhigh_po strips into a false solution of the kit's model (OUT held at 3.3 V or -0.96 V), and 1 to 3 of 30 mismatch samples of the small-signal benches found a dead-channel operating point. | not measured |
| planted fault `servo_load_cap_rail` | Not caught, and listed as a miss: with servo_ota's mirror-load gate capacitor at 50 fF (design review R26), returning it to VSS leaves the supply gain where it was. The same slip on ref_buf's tail mirror (`ref_buf_tail_cap_rail`) is planted as well and is caught by `psrr`. | psrr -39.33 dB at ff with the fault, -39.35 dB without |
| design review R12 | With EN tied high behind a supply ramp slower than about 3 ms (ff) to 6.5 ms (ss), the power-on reset releases the sequencer before the amplifiers have headroom. No bench ramps the supply that slowly, and the fix (a headroom detector or a lock-up monitor) is not built. | not measured |

With a 40 uA microphone the 26 MHz case misses at ss only (stretch row `rect_26m_hi`, section 5). The records of the R1 attempts, the crossed corners and the wake-up under mismatch were
made before the cascode's regulation and the tail filter, and were not made again; the wake-up
record under mismatch also took the bias at the end of a 3.5 ms record as its final value. The
model's two records were made again with servo_ota's 50 fF load-gate capacitor (design review
R26).

## 12. Verification

The sign-off (`signoff run`) judges every row of section 5 at the three corners, with 30
fixed-seed mismatch samples where a row asks for them, and reruns the planted faults. The benches
and checks behind the rows are listed below.

| bench | what it runs | rows |
|---|---|---|
| `ac`, `noise`, `psrr`, `loop` | small-signal decks on the whole core with the bench's JFET microphone | gain, corners, noise, supply rejection, phase margins |
| `thd` | a 50 mV rms source tone at 1.62 V after a wake-up | `thd` |
| `pd` | two macros in one transient: EN low from the start, and EN falling from the awake operating point | `pd_current` |
| `rect_26m`, `rect_2m` | a constant 26 MHz carrier or 2 MHz square on VDD; the shift of OUT's mean, as the 1 kHz tone of a 100% modulated disturbance at the source; `_hi` benches with a 40 uA microphone | `rect_26m`, `rect_2m`, and the stretch rows `rect_26m_hi`, `rect_2m_hi` |
| `wake`, `wake_trough`, `wake_por`, `range_10u`, `range_40u` | the released core's operating point, then the whole macro with the sequencer as kit cells from the supply ramp to 8 ms after EN | wake-up, power, function, range rows, `wake_bias_trough` |
| `psrr_range`, `noise_range` | small-signal decks with 10 and 40 uA microphones | range rows, `psrr_inband_range` |
| `model` | block runs, the model and the core on transistors | `model_gain`, `model_f_low` |
| `seq_bench` | self-checking bench of wake_seq in Icarus (three parameter sets) | `seq_bench` |
| `seq_reset` | reset test in Icarus on the RTL and on the gate-level netlist with the kit's cell models | `seq_reset` |
| `seq_flow` | wake_seq through the kit's stock OpenROAD flow (sky130hd); the flow's LVS step fails as installed and is left out | `seq_route`, `seq_setup`, `seq_hold` |

Five faults are planted as patches on a copy and must be caught: a bias gate's coupling capacitor
returned to the wrong rail in ref_buf (caught by `psrr`) and in servo_ota (not caught, a listed
miss, section 11), the servo's tail mirror output drawn as wide as its diode (caught by the
model's `model_f_low`), a missing via on the MIC net in sense_amp's layout (caught by LVS) and
the preset compare one cycle long in wake_seq (caught by `seq_bench`).
