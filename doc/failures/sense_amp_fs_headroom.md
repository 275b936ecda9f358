# sense_amp at fs 1.98 V 70 C: the input pair at the edge of triode

**Seen:** at the crossed corner fs (fast PMOS, slow NMOS in the kit's continuous models), 1.98 V,
70 C, resistors and capacitors low, the macro's gain was 0.34 dB below 20 log(Rf/20k) against the
0.3 dB of row ac_gain_track (10.30 dB against the replica's 10.63 dB). XM2's own gm/gds had fallen
to about 12. The operating point: TAIL 1.077 V, N1 0.963 V, N2 0.953 V, so XM2 had
115 mV of Vsd over a Vdsat of 62 mV. The same crossing at 1.80 V 27 C left it 136 mV over Vdsat.

**Cause:** the lvt pair's Vth moves 0.155 V fast at fs, which brings its source down to 1.08 V,
while the NMOS mirror load (nfet_01v8, W/L 3/40) and M6 (sized to it) move slow and needed a Vgs of
0.95 V at 1 uA. N1 follows the mirror's Vgs and N2 the pair's source, so the two spreads add in
the pair's Vsd.

**Fix:** the mirror load is nfet_01v8_lvt, each side four 4/8 um devices in series (the lvt models
stop at 8 um, so the length is a stack; W/L 1/8 against 3/40, 128 um2 a side against 120 for the
flicker noise). M6 is lvt at 2/8 um x 3, six times the load's W/L as before. The load's Vgs fell
by 0.2 V (0.75 V at fs 1.98 V 70 C); the pair keeps 265 mV over Vdsat there, and at least that at
every corner and crossing. M6's gm rose by about 1.4, so Rz went from 51 to 37 kOhm to keep
Rz gm6 near 1.8: with Rz left at 51 kOhm the supply gain at ss 1.62 V 0 C rose from -40 to -35 dB
at 1 MHz. Currents are unchanged. Gain tracking at fs 1.98 V 70 C is now 0.03 dB.

**Commands:** `scripts/crossed_corners.sh /tmp/x.md ac loop` (rows for fs_1v98_70c);
`signoff sim signoff/shoal_sense.toml BENCH --corner CORNER --samples 0` for ac, noise, loop and
psrr at the locked corners; `signoff run signoff/sense_amp.toml`. The figures before and after are
in the sense_amp layout record, section "Third cut: lvt load for the pair's headroom at fs".
