.. ---- design_review.rst : review findings and what covers them --------------------------------

Design review
=============

The plan was reviewed before any design work, by reading and hand computation. A second reading of
the plan added two cases (R8 and R9), a review of the first cut's departures from the plan two more
(R10 and R11), and a review of those two fixes, by a reviewer with no part in them, reading the
netlists and computing by hand, four more (R12 to R15). A review of the drawn core, by simulation
at one corner and by hand, and of the plan for the pre-emphasis mode and the lock-up monitor, by
hand computation only, added R16 to R21. A review of the supply figure as built, which simulated
the pre-emphasis mode with an ideal T-network on the extracted core, added R22 to R25. The table
below gives each failing case in the project's terms, its severity, the fix or the reason for
none, and the bench or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 30 15

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - The gain rests on Rf's absolute value against the microphone's fixed 20 kOhm.
       res_xhigh_po moves by about +-15% at the resistor corners, which puts the gain at about
       13.2 dB at ss and 10.6 dB at ff against the specification's 11 to 13 dB.
     - Blocks ``gain`` and ``function`` at ss and ff
     - None with the specified part, and the limit stands. Rf uses w = 0.35 um. Three attempts
       are recorded: the part centred (13.34 and 10.71 dB), every width of the part (no width
       spreads less), and a composite of res_xhigh_po and the kit's n-diffusion resistor in
       series, which meets the row at all three corners on the schematic but is not the part
       that the specification names.
     - ``ac`` and ``wake`` at ss and ff; ``make r1-attempts``; pending, with the figures of the
       last run
   * - R2
     - The servo's integrator noise is VG's kT/C times gm1 Rf and does not depend on the servo's
       gm, so a small C_int or a high f_c breaks the noise limit.
     - Blocks ``noise`` at every corner
     - C_int 80 pF (two stacked MIM layers), f_c about 15 to 19 Hz, gm1 about 110 uS, ref_buf
       1 uA, first stage 2 uA.
     - ``noise`` prints each block's share, the servo's too
   * - R3
     - With M1 off at enable, the second stage cannot supply the microphone, MIC collapses, OUT
       falls below VREFQ and the servo drives VG the wrong way. The same locked state is a DC
       solution that an operating point can land on.
     - Blocks the wake rows and ``function``; small-signal rows may read a locked amplifier
     - PRESET sets VG from a 1:25 replica carrying 2 uA, so M1 starts near 50 uA and the servo
       only reduces it. Small-signal decks start from a guess on every node
       (benches/nodeset.inc) and print no figure unless \|OUT - VREFQ\| < 50 mV and
       10 uA < I(M1) < 40 uA after each operating point, the boosted one too.
     - ``wake``; ``range_10u`` and ``range_40u``; the checks in ``ac``, ``noise``,
       ``psrr``, ``loop``
   * - R4
     - A boost defined as a multiple of the normal tail cannot slew C_int in time.
     - Blocks ``wake_bias``, ``wake_gain``, ``function``
     - The boost is an absolute 100 nA through the same input pair, released over about 0.3 ms.
     - ``wake``; ``loop`` row ``servo_boost_pm``
   * - R5
     - A switch with a rail on one side at VG leaks 0.2 to 0.9 nA at ff 70 C, more than the
       servo's whole output, and M1 loses its bias.
     - Blocks ``f_low``, ``gain``, ``function`` and the wake rows at ff
     - No rail switch touches VG. Power-down cuts M1 through the cascode gate VPC, which is
       pulled to VDD. The PRESET gate has both sides mid-rail. The boost is switched at the
       microampere level in bias_gen.
     - ``ac`` at ff prints the bias offset at the operating point (row ``ac_bias``)
   * - R6
     - At release the servo keeps the tone current it was cancelling, and the bias error decays
       only with the released loop's time constant.
     - Blocks ``wake_bias`` for a tone above about 2 mV rms
     - The wake benches' tone is 1 mV rms at the source, peaking at OUT on BOOST's falling edge
       (``wake``) or at its trough 0.1 ms later (``wake_trough``); bias is taken as the mean over
       whole tone periods; the boost is released softly. The model charts the release error
       against the tone's level: about 0.6% per mV rms at the source, so the bias is within 1%
       from the release on up to about 1.6 mV rms.
     - ``wake`` and ``wake_trough`` print the error over the first period after READY;
       ``make release-record``
   * - R7
     - The supply-rejection allocations add in phase and were referred at nominal gain.
     - Degrades the ``psrr`` margin; threatens ``psrr_mismatch``
     - Every bias gate is coupled to its own source; C_int sandwiches VG between VDD plates; the
       cascode gate follows VG.
     - ``psrr`` at every corner and 30 mismatch samples
   * - R8
     - At the first enable after power-up, C_int has pulled VG up to VDD. With PRESET of two
       cycles and no budget for its current, a 1 uA replica moves VG only 0.6 V, M1 stays almost
       off, the servo drives VG the wrong way, and READY rises on a dead channel. A bench that
       starts from an operating point does not see it.
     - Blocks every wake row at the first enable
     - PRESET lasts four clock cycles (122 us) and the replica's current is 2 uA, which moves
       C_int at cap high (89 pF) by 1.1 V in 49 us. The wake and range benches ramp VDD with
       EN low from zero, so VG starts at VDD, and only then raise EN.
     - ``wake``, ``range_10u``, ``range_40u``
   * - R9
     - Once ``gain`` and ``function`` are printed unmet at ss and ff, a locked or mis-biased
       wake-up there, or a gain error unrelated to Rf, passes: the wake rows compare with the
       run's own final value and the operating-point checks apply to small-signal decks only.
     - A latched circuit passes sign-off at ss and ff
     - Project rows at every corner: the bias after wake-up within 50 mV of VREFQ, and the gain
       within 0.3 dB of the corner's own Rf over 20 kOhm, with Rf taken from a replica of the
       same geometry, in both ``ac`` and ``wake``, and after wake-up with both range
       microphones.
     - Rows ``ac_bias``, ``ac_gain_track``, ``wake_bias_offset``, ``wake_gain_track``,
       ``range_10u_bias``, ``range_10u_gain``, ``range_40u_bias``, ``range_40u_gain``
   * - R10
     - With EN tied high while VDD ramps, the sequencer's flops power up in any state; from
       counts 4 to 26 PRESET is never asserted, C_int has carried VG to VDD, M1 stays off and
       the channel locks up (R3) while READY still rises.
     - Breaks the wake rows and ``function`` whenever a host ties EN high
     - A power-on reset cell (por) holds the sequencer's asynchronous reset through the ramp
       and about 0.1 ms after it, from a copy of IREF, inside the power-down budget.
     - ``wake_por`` at every corner, with EN high from the start and the counter's flops started
       in states that skip the preset; rows ``wake_por_bias_offset`` and ``wake_por_gain_track``
   * - R11
     - The cascode gate VPC, one NMOS Vgs below VG, fixed M1's drain a threshold below its gate,
       so the cascode took all of the process and supply spread: at ss 1.62 V 0 C with a 40 uA
       microphone it reached triode and the supply gain rose to -26.8 dB.
     - Threatens ``psrr`` and ``noise`` over the microphone's range, and ``psrr_1k`` at ss
     - VPC is made from a 1:16 replica of M1 whose current is mirrored out of a long lvt diode,
       so M1's drain sits about one overdrive below its source at every corner and current. M1
       is two 8 um devices in series at W/L 8, the cascode W/L 40 at 4 um, and the servo's
       tail is halved. At ss 1.62 V 0 C with 40 uA the 0.72 V of headroom leaves M1 and the
       cascode about 140 and 80 mV over their saturation voltages; the 100 mV that the review
       asked for both is not reached there, and the supply rows are met instead.
     - Rows ``psrr_range`` and ``noise_range`` (10 uA and 40 uA microphones) at every corner
   * - R12
     - With EN tied high and a supply ramp of more than about 3 ms (ff) to 6.5 ms (ss), the
       power-on reset releases at 1.0 to 1.4 V, and the preset and the boost end before the
       supply reaches 1.62 V, while the amplifiers have no headroom. The released servo then
       needs about 0.5 s to correct M1, or the channel locks up (R3).
     - Breaks the wake rows and ``function`` for a host that ties EN high behind a slow supply
     - Not fixed yet. A release from a headroom detector (a copy of an input pair that must
       carry its full tail current), or a lock-up monitor that runs the preset again, is the
       fix the review proposed.
     - Not covered: no bench ramps the supply slower than 50 us; listed in the pending list
   * - R13
     - The replica branch's power-down switch XSQ was a standard-Vt PMOS with its gate at VSS;
       its threshold held the replica's drain so high that the replica sat at the edge of
       triode at ss 1.62 V 0 C, VPC followed VDD only about 93%, and that path alone gave
       -41 dB of supply gain with a 40 uA microphone.
     - Threatens ``psrr_range`` at ss and the stretch ``psrr_1k``
     - XSQ is an lvt device, 8/0.5 um in two fingers. The supply gain at 1 kHz with a 40 uA
       microphone at ss improved by 3.3 dB on the schematic.
     - ``psrr_range``, ``psrr`` (``psrr_1k``) at every corner
   * - R14
     - M1 keeps less than 100 mV over its saturation voltage with a 10 uA microphone (about
       80 mV at ss 1.62 V 0 C), since its drain sits about one overdrive below its source.
     - Against R11's own rule; raises M1's output conductance
     - The review's fix, a longer diode stack (3.6/32), was simulated and not taken: it left
       the cascode too little at 40 uA, and the supply gain at ss with a 40 uA microphone rose
       to -32.2 dB on the schematic. The supply and noise rows over the range are met instead.
     - ``psrr_range``, ``noise_range``
   * - R15
     - The cascode XMC (160/4 um) puts about 40 fF of drain junction from MIC onto its VDD
       well, four times the plan's allocation for MIC-to-VDD capacitance.
     - Threatens ``psrr`` from 100 kHz to 1 MHz and its mismatch rows
     - Not changed: the 4 um length buys the low-frequency rejection at ss with 40 uA. The
       psrr rows hold on the extracted blocks with 3 to 4 dB to spare.
     - ``psrr``, ``psrr_mismatch``, ``psrr_mismatch_ff``
   * - R16
     - Power-down after a period awake at ff 1.98 V 70 C: C_int holds VG near VDD - 0.7 V, so
       M1's 1:16 copy stays on and its lvt drain switch leaks; 160 to 175 nA for seconds after
       every EN fall. The pd bench started with EN low and read 15 nA.
     - Breaks ``pd_current`` at ff after every power-down
     - The copy is cut at its source by a standard-Vt PMOS; its drain goes straight to the
       mirror, so the drain-side problem of R13 does not return.
     - ``pd``, which also enters power-down from the awake operating point, at every corner;
       the row holds the worse of its two cases
   * - R17
     - C_PE (about 5 nF) held at VREFQ while the arm is open: ref_buf's 1 uA takes 4.5 ms to
       charge it, and the servo is released on a starved input pair.
     - Breaks every wake row, in the flat mode too, once the mode exists
     - C_PE gets a precharge follower of its own; it never hangs on VREFQ.
     - With the pre-emphasis mode
   * - R18
     - With the T-network's arm closed the boosted servo crosses at 35 to 46 kHz with 28 to 36
       degrees of margin.
     - Breaks ``servo_boost_pm`` in that mode
     - The arm closes only when PE and READY are high, and READY rises after the boost current
       has decayed.
     - With the pre-emphasis mode
   * - R19
     - In the pre-emphasis mode every current at MIC sees up to 12 dB more gain, so the
       microphone source's in-band supply current (-36.3 dB flat at ss with 40 uA) needs 10 dB
       more margin; the noise gain of the pair and ref_buf rises too.
     - Breaks the supply and noise rows in that mode
     - Flat part: M1's cascode gate is regulated (a booster from VDD, gated one lvt Vsg below
       M1's drain), so M1's drain follows VDD; the flat in-band supply gain with 10 and 40 uA
       microphones is held at -46 dB. The noise part comes with the mode.
     - ``psrr_range`` (``psrr_inband_range``) at every corner; the mode's own rows with the
       pre-emphasis mode
   * - R20
     - A lock-up monitor on M1's absolute current re-wakes a healthy channel with an open
       microphone every 1.9 ms and misses a dead channel with M1 at 12 uA.
     - Would defeat the recovery of R12 and add pulses at OUT
     - The monitor watches the amplifier (virtual ground lost) for about 1 ms, with a retry
       limit.
     - With the lock-up monitor
   * - R21
     - The new whole-top transients would add about 220 CPU-minutes, CI 45 to 55 minutes
       against 30.
     - Breaks the CI time aim
     - Every new bench gets its line in the CI time table (README, section 4) before it is
       added; forced states by ``.ic``; long sweeps as records.
     - The wall time of a clean-clone ``.ci/run``
   * - R22
     - Pre-emphasis mode at ff 1.98 V 70 C with a 40 uA microphone: 6.56 uV input-referred
       with the even T against 6 uV; the currents at MIC keep their flat size and the voltage
       noise of ref_buf, the pair and bias_gen rises with the noise gain.
     - Breaks ``pe_noise_range``
     - With the pre-emphasis mode, which is not built
     - With the pre-emphasis mode
   * - R23
     - Pre-emphasis mode at ss 1.62 V 0 C with 40 uA: supply gain -34.4 dB near 19 kHz, since
       the regulated cascode's loop crossed at only 19 to 56 kHz and mic_source's supply current
       rose above 10 kHz.
     - Breaks ``pe_psrr_range``
     - One lvt booster in place of four in series, 3.6 pF on VPC in place of 14.4 pF and a
       2 um cascode: the loop crosses at 80 to 220 kHz, and mic_source's supply current from 10
       to 50 kHz at ss with 40 uA is 11 dB lower (106.5 to 29.4 nA/V on the extracted block).
     - mic_source's own row ``mic_supply_hf`` at every corner; the mode's rows with the mode
   * - R24
     - The rectification benches read OUT's mean 20 to 40 us after the carrier starts, well
       inside the T's time constants (33.5 and 133 us), so they would misread the mode.
     - False failures or passes of the rectification rows in the mode
     - With the pre-emphasis mode: a 1 kHz modulation, or the shift settled after 0.7 ms
     - With the pre-emphasis mode
   * - R25
     - No bench showed the stability of mic_source's regulated cascode-gate loop.
     - A figure the specification asks for, not shown
     - The loop is broken at the level shift's output, brought out of mic_source as NF and NFB
       and joined in shoal_core, and measured by double injection at 10, 40 and 50 uA.
     - ``vpc_loop_pm`` in mic_source's own sign-off (extracted) at every corner
   * - R26
     - After the release, servo_ota's 0.2 pF load-gate capacitor recharged through the mirror
       into VG: bias +1.15% at ss.
     - Broke ``wake_bias_trough`` at ss and tt
     - XCPA at 50 fF
     - ``wake`` and ``wake_trough``, judged against the released core's operating point

Minor findings of the same review: the VG and MIC routes between blocks now carry estimated wire
loads in shoal_core; BOOST's rising edge no longer shares VB's 2 pF with IREF, since VB joins a
diode of its own (bias_gen); the others concern the pre-emphasis mode and come with it.

Changes since the review
------------------------

The fixes of R10 and R11 were reviewed as R12 to R15, the plan for the pre-emphasis mode and the
lock-up monitor as R16 to R21, and the supply figure as built as R22 to R25. The following changes
have not been through a review of their own.

- sense_amp and mic_source are drawn; their extracted netlists replace the schematics in every
  bench of the macro. mic_source's VG is fenced by VDD metal on every layer it uses.
- The NMOS mirror loads of sense_amp and ref_buf, and sense_amp's second-stage NMOS, are lvt
  devices, for the input pairs' headroom at fs 1.98 V 70 C (a crossed corner); sense_amp's Rz is
  37 kOhm.
- mic_source's cascode gate is regulated: an lvt diode from M1's drain, in an n-well on M1's drain,
  gates an lvt booster from VDD that drives VPC, with 7.2 pF on VPC for the loop's margin; it
  replaces the diode from VDD that made VPC (R19, flat part).
- bias_gen's boost branch joins VB to a diode of its own, fed by a 50 nA copy, in place of IREF.
- sense_amp's tail group (its diode, tail source, coupling capacitor and power-down switch) sits on
  a supply of its own behind 5 kOhm and 10 pF, against the rectification of large fast supply
  disturbances (``rect_26m``, ``rect_2m``).
- mic_source's regulation loop widened for R23 (one lvt booster, 3.6 pF on VPC, a 2 um cascode),
  and its loop broken at the level shift's output for its stability bench (R25).

