# sense_amp loop bench: operating point latched with MIC low

**Seen:** with the sense amplifier alone, the operating point settled with MIC near 0.13 to 0.42 V,
N1 at 0 V and OUT at 0.68 to 0.9 V, set by the bench's DC feed; the return ratio never reached 1. At
ss_1v62_0c a two-sided feed drove MIC to -0.5 V and the microphone's current reversed.

**Cause:** the output stage sources at most XM7's 6 uA, less than the microphone's 20 uA. A DC feed
into MIC controlled by OUT alone turns off when OUT is low, so the state with the amplifier railed
and the microphone starved holds itself.

**Fix:** the bench's feed sources only (0 to 40 uA), is controlled chiefly by VREFQ - MIC with a
weaker OUT term, and filters with a 1e9 s time constant; the deck asserts that MIC and OUT are both
within 50 mV of VREFQ before the AC runs.
