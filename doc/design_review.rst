.. ---- design_review.rst : review findings and what covers them --------------------------------

Design review
=============

The plan was reviewed before any design work, by reading and hand computation. A second reading of
the plan added two cases (R8 and R9). The table below gives each failing case in the project's
terms, its severity, the fix or the reason for none, and the bench or test that covers it.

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
       13.3 dB at ss and 10.6 dB at ff against the specification's 11 to 13 dB.
     - Blocks ``gain`` and ``function`` at ss and ff
     - None with the specified part, and the limit stands. Rf uses w = 0.35 um. The three
       attempts (the part centred, a geometry for least spread, a composite with a resistor of
       another corner shift) are not recorded yet.
     - ``ac`` and ``wake`` at ss and ff; pending, with the figures of the last run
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
     - ``wake``; ``range`` with 10 uA and 40 uA microphones; the checks in ``ac``, ``noise``,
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
     - The wake bench's tone is 1 mV rms at the source, peaking at OUT on BOOST's falling edge;
       bias is taken as the mean over whole tone periods; the boost is released softly. The
       release error against signal level is not charted yet.
     - ``wake`` prints the error over the first period after READY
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
     - ``wake``, ``range``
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
       ``range``, ``range_gain``

Changes since the review
------------------------

The following departures from the plan have not been through a review of their own.

- The cascode gate VPC is no longer made in bias_gen. A source follower in mic_source sets it one
  NMOS Vgs below VG, biased by 250 nA that bias_gen pulls out of VPC. The first design, a replica
  stack in bias_gen, carried the reference's noise into M1 (see the failure note on the cascode bias).
- The servo's input pair is NMOS, so VG can rise close to VDD after the preset.
- The sequencer has a PRESET_B output, bias_gen takes PRESET, PRESET_B and BOOST and gives PD,
  and the analog core brings its three loop break points out as ports, which the top joins.
