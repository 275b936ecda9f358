# Input dynamic range from the Verilog-A model

Made by `make dr-record`, which runs the model bench at the three corners
(`signoff sim signoff/shoal_sense.toml model --corner ... --samples 0 --out build/dr_record`) and then `python3 python/shoal_model.py dr-record build/dr_record doc/records/dynamic_range.md`.
Tree: commit 6570058.

The model's parameters come from the block runs of the model bench at each corner
(extracted sense_amp and mic_source; servo_ota, ref_buf and bias_gen on the schematic). A 1 kHz tone is set at the microphone's source through the bench's JFET, its gate predistorted as in the THD bench; the output and THD are read over the last 10 periods of a 40 ms transient. Noise is the model's .noise, input-referred over 100 Hz to 10 kHz with the microphone model's own removed: the transient is noiseless, so the SNR column is the tone over that noise. The model's only nonlinearity is its soft output limit, inside the sense loop: below a few millivolts its THD column is the measurement's floor near -95 dB, above that the limit's. The transistors distort in ways that the model does not carry, and the THD row of the specification is judged on them by the THD bench.

## tt_1v80_27c

Model gain 12.04 dB at 1 kHz, -3 dB points 9.5 Hz and 282 kHz, input-referred noise 3.94 uV rms.

| input (mV rms) | output (mV rms) | gain (dB) | THD (dB) | SNR (dB) |
|---:|---:|---:|---:|---:|
| 0.005 | 0.02 | 12.04 | -95.5 | 2.1 |
| 0.01 | 0.03999 | 12.04 | -95.5 | 8.1 |
| 0.02 | 0.07999 | 12.04 | -95.5 | 14.1 |
| 0.05 | 0.2 | 12.04 | -95.4 | 22.1 |
| 0.1 | 0.3999 | 12.04 | -95.3 | 28.1 |
| 0.2 | 0.7999 | 12.04 | -95.0 | 34.1 |
| 0.5 | 2 | 12.04 | -94.2 | 42.1 |
| 1 | 3.999 | 12.04 | -92.9 | 48.1 |
| 2 | 7.999 | 12.04 | -90.4 | 54.1 |
| 5 | 20 | 12.04 | -83.7 | 62.1 |
| 10 | 39.99 | 12.04 | -75.9 | 68.1 |
| 20 | 79.99 | 12.04 | -69.0 | 74.1 |
| 50 | 200 | 12.04 | -62.1 | 82.1 |
| 70 | 280 | 12.04 | -56.7 | 85.0 |
| 85 | 340 | 12.04 | -50.0 | 86.7 |
| 100 | 398.8 | 12.02 | -26.6 | 88.1 |
| 120 | 461.6 | 11.71 | -15.2 | 89.7 |

Dynamic range over 5 uV to 50 mV: 82.1 dB (THD at most -40 dB up to 50 mV rms, over 3.94 uV rms of noise). Over the whole sweep: 86.7 dB, up to 85 mV rms.

## ss_1v62_0c

Model gain 13.25 dB at 1 kHz, -3 dB points 9.7 Hz and 289 kHz, input-referred noise 3.63 uV rms.

| input (mV rms) | output (mV rms) | gain (dB) | THD (dB) | SNR (dB) |
|---:|---:|---:|---:|---:|
| 0.005 | 0.023 | 13.25 | -95.6 | 2.8 |
| 0.01 | 0.04599 | 13.25 | -95.5 | 8.8 |
| 0.02 | 0.09198 | 13.25 | -95.5 | 14.8 |
| 0.05 | 0.23 | 13.25 | -95.5 | 22.8 |
| 0.1 | 0.4599 | 13.25 | -95.4 | 28.8 |
| 0.2 | 0.9198 | 13.25 | -95.1 | 34.8 |
| 0.5 | 2.3 | 13.25 | -94.5 | 42.8 |
| 1 | 4.599 | 13.25 | -93.4 | 48.8 |
| 2 | 9.198 | 13.25 | -91.0 | 54.8 |
| 5 | 23 | 13.25 | -82.6 | 62.8 |
| 10 | 45.99 | 13.25 | -74.2 | 68.8 |
| 20 | 91.98 | 13.25 | -68.5 | 74.8 |
| 50 | 230 | 13.25 | -62.8 | 82.8 |
| 70 | 321.9 | 13.25 | -57.0 | 85.7 |
| 85 | 390.9 | 13.25 | -49.5 | 87.4 |
| 100 | 457.9 | 13.22 | -24.8 | 88.8 |
| 119.8 | 528.1 | 12.89 | -14.6 | 90.4 |

Dynamic range over 5 uV to 50 mV: 82.8 dB (THD at most -40 dB up to 50 mV rms, over 3.63 uV rms of noise). Over the whole sweep: 87.4 dB, up to 85 mV rms.

## ff_1v98_70c

Model gain 10.63 dB at 1 kHz, -3 dB points 8.9 Hz and 262 kHz, input-referred noise 4.47 uV rms.

| input (mV rms) | output (mV rms) | gain (dB) | THD (dB) | SNR (dB) |
|---:|---:|---:|---:|---:|
| 0.005 | 0.017 | 10.63 | -95.5 | 1.0 |
| 0.01 | 0.03399 | 10.63 | -95.5 | 7.0 |
| 0.02 | 0.06799 | 10.63 | -95.5 | 13.0 |
| 0.05 | 0.17 | 10.63 | -95.4 | 21.0 |
| 0.1 | 0.3399 | 10.63 | -95.2 | 27.0 |
| 0.2 | 0.6799 | 10.63 | -94.8 | 33.0 |
| 0.5 | 1.7 | 10.63 | -93.6 | 41.0 |
| 1 | 3.399 | 10.63 | -91.8 | 47.0 |
| 2 | 6.799 | 10.63 | -88.9 | 53.0 |
| 5 | 17 | 10.63 | -82.8 | 61.0 |
| 10 | 33.99 | 10.63 | -76.4 | 67.0 |
| 20 | 67.99 | 10.63 | -69.3 | 73.0 |
| 50 | 170 | 10.63 | -60.0 | 81.0 |
| 70 | 238 | 10.63 | -53.7 | 83.9 |
| 85 | 288.9 | 10.63 | -43.4 | 85.6 |
| 100 | 336.2 | 10.53 | -20.4 | 87.0 |
| 119.9 | 384.2 | 10.11 | -13.1 | 88.6 |

Dynamic range over 5 uV to 50 mV: 81.0 dB (THD at most -40 dB up to 50 mV rms, over 4.47 uV rms of noise). Over the whole sweep: 85.6 dB, up to 85 mV rms.

## Parameters

The cards, as the model bench wrote them:

| parameter | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c |
|---|---:|---:|---:|
| a0 | 1.169e+04 | 1.131e+04 | 1.166e+04 |
| c_in | 3.447e-13 | 3.396e-13 | 3.575e-13 |
| c_int | 9.49e-11 | 1.045e-10 | 8.577e-11 |
| en_corner | 1429 | 1640 | 1158 |
| en_white | 4.026e-08 | 3.714e-08 | 4.561e-08 |
| er_corner | 680.8 | 829.1 | 545.2 |
| er_white | 5.169e-08 | 4.619e-08 | 5.975e-08 |
| f_pole | 19 | 19.27 | 18.93 |
| gm_boost | 9.985e-07 | 1.043e-06 | 9.247e-07 |
| gm_servo | 5.727e-10 | 5.024e-10 | 6.431e-10 |
| gm_source | 0.0001242 | 0.0001376 | 0.0001092 |
| i_boost | 9.926e-08 | 9.917e-08 | 9.887e-08 |
| i_servo | 4.134e-11 | 3.343e-11 | 5.216e-11 |
| i_source | 2e-05 | 2e-05 | 2e-05 |
| in_corner | 334.7 | 384.1 | 286.1 |
| in_white | 1.299e-12 | 1.297e-12 | 1.316e-12 |
| is_corner | 85.27 | 90.28 | 91.25 |
| is_white | 3.565e-15 | 2.895e-15 | 4.325e-15 |
| out_low | 0.1432 | 0.1265 | 0.2057 |
| out_top | 0.379 | 0.1301 | 0.6678 |
| rf | 8e+04 | 9.199e+04 | 6.8e+04 |
| tau_release | 2.909e-05 | 3.436e-05 | 2.629e-05 |
| v_logic | 1.8 | 1.62 | 1.98 |
| v_ref | 0.898 | 0.8983 | 0.8972 |
| vsg_source | 0.8094 | 0.9108 | 0.6913 |
