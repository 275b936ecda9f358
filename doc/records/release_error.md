# Release error against signal level, from the Verilog-A model

Made by `make release-record`, which runs the model bench at the three corners
(`signoff sim signoff/shoal_sense.toml model --corner ... --samples 0 --out build/release_record`) and then `python3 python/shoal_model.py release-record build/release_record doc/records/release_error.md`.
Tree: commit 3f24eab.

The model starts with the servo boosted (its transconductance, tail current and release time constant from the servo's block run with its own bias generator) and a 1 kHz tone at the microphone's source, and releases BOOST at 5 ms. The error is the mean of OUT over the first tone period after the release against the final bias (VREFQ), as the wake bench's release_error_pct; the settling time is from the release until every later period's mean stays within 1%, at most 40 ms (longer reads inf). Each level is run at 8 phases of the tone, 45 degrees apart, and the worst is given.

## tt_1v80_27c

| tone (mV rms) | release error (%) | settles within 1% after (ms) | worst phase (deg) |
|---:|---:|---:|---:|
| 0.1 | 0.057 | 0.0 | 270 |
| 0.3 | 0.172 | 0.0 | 270 |
| 1 | 0.573 | 0.0 | 270 |
| 2 | 1.147 | 3.0 | 270 |
| 3 | 1.721 | 10.0 | 270 |
| 5 | 2.874 | 20.0 | 270 |
| 10 | 5.780 | 39.0 | 270 |
| 20 | 11.658 | inf | 270 |
| 50 | -29.475 | inf | 90 |

## ss_1v62_0c

| tone (mV rms) | release error (%) | settles within 1% after (ms) | worst phase (deg) |
|---:|---:|---:|---:|
| 0.1 | -0.063 | 0.0 | 45 |
| 0.3 | -0.190 | 0.0 | 45 |
| 1 | -0.633 | 0.0 | 45 |
| 2 | -1.267 | 5.0 | 45 |
| 3 | -1.901 | 12.0 | 45 |
| 5 | 3.175 | 22.0 | 225 |
| 10 | 6.381 | inf | 225 |
| 20 | -12.834 | inf | 45 |
| 50 | -32.480 | inf | 90 |

## ff_1v98_70c

| tone (mV rms) | release error (%) | settles within 1% after (ms) | worst phase (deg) |
|---:|---:|---:|---:|
| 0.1 | 0.050 | 0.0 | 270 |
| 0.3 | 0.150 | 0.0 | 270 |
| 1 | 0.501 | 0.0 | 270 |
| 2 | 1.002 | 1.0 | 270 |
| 3 | 1.504 | 8.0 | 270 |
| 5 | 2.509 | 18.0 | 270 |
| 10 | 5.038 | 35.0 | 270 |
| 20 | -10.145 | inf | 90 |
| 50 | -25.601 | inf | 90 |

