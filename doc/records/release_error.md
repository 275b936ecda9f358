# Release error against signal level, from the Verilog-A model

Made by `make release-record`, which runs the model bench at the three corners
(`signoff sim signoff/shoal_sense.toml model --corner ... --samples 0 --out build/release_record`) and then `python3 python/shoal_model.py release-record build/release_record doc/records/release_error.md`.
Tree: commit 6570058.

The model starts with the servo boosted (its transconductance, tail current and release time constant from the servo's block run with its own bias generator) and a 1 kHz tone at the microphone's source, and releases BOOST at 5 ms. The error is the mean of OUT over the first tone period after the release against the settled bias (VREFQ in the model), as the wake benches' release_error_pct is against the released core's operating point; the settling time is from the release until every later period's mean stays within 1%, at most 40 ms (longer reads inf). Each level is run at 8 phases of the tone, 45 degrees apart, and the worst is given.

## tt_1v80_27c

| tone (mV rms) | release error (%) | settles within 1% after (ms) | worst phase (deg) |
|---:|---:|---:|---:|
| 0.1 | 0.057 | 0.0 | 270 |
| 0.3 | 0.172 | 0.0 | 270 |
| 1 | 0.572 | 0.0 | 270 |
| 2 | 1.145 | 3.0 | 270 |
| 3 | 1.718 | 10.0 | 270 |
| 5 | 2.869 | 20.0 | 270 |
| 10 | 5.771 | 39.0 | 270 |
| 20 | 11.640 | inf | 270 |
| 50 | -29.431 | inf | 90 |

## ss_1v62_0c

| tone (mV rms) | release error (%) | settles within 1% after (ms) | worst phase (deg) |
|---:|---:|---:|---:|
| 0.1 | -0.063 | 0.0 | 45 |
| 0.3 | -0.190 | 0.0 | 45 |
| 1 | -0.633 | 0.0 | 45 |
| 2 | -1.267 | 5.0 | 45 |
| 3 | -1.901 | 12.0 | 45 |
| 5 | 3.175 | 22.0 | 225 |
| 10 | 6.380 | inf | 225 |
| 20 | -12.832 | inf | 45 |
| 50 | -32.485 | inf | 90 |

## ff_1v98_70c

| tone (mV rms) | release error (%) | settles within 1% after (ms) | worst phase (deg) |
|---:|---:|---:|---:|
| 0.1 | 0.050 | 0.0 | 270 |
| 0.3 | 0.150 | 0.0 | 270 |
| 1 | 0.500 | 0.0 | 270 |
| 2 | 1.001 | 1.0 | 270 |
| 3 | 1.501 | 8.0 | 270 |
| 5 | 2.505 | 18.0 | 270 |
| 10 | 5.029 | 35.0 | 270 |
| 20 | 10.127 | inf | 270 |
| 50 | -25.558 | inf | 90 |

