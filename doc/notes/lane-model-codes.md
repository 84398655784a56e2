# Lane on the codes that the logic finds on the model

The lane bench no longer sweeps the deskew code on transistors. It first makes the model's block runs
at its corner in its own folder (model/), then trains both dies' logic on the model as the model
bench does, and runs benches/lane.sp with the trained full-rate deskew code and lane 3's full-rate
offset code. Lane 3 is the lane whose pad waveform the model writes for its eye, with PRBS15 on both
neighbours, so it is the lane that the deck stands for. A failed block run, model build or training
stops the bench with a non-zero exit, before the transistor run.

The model's pad eye of lane 3 under the same PRBS7 is measured with lane/eye.py as the transistor
eye is, and each figure is compared as 100 |model - transistor| / transistor.

| figure (lane bench, schematic) | typ | slow |
|---|---|---|
| deskew_code, offset_code | 8, -1 | 7, -4 |
| prbs7_errors in prbs7_bits | 0 in 256 | 0 in 256 |
| eye_height_mv, model_eye_height_mv | 539.3, 525.9 | 546.0, 537.6 |
| eye_width_ui, model_eye_width_ui | 0.968, 0.953 | 0.873, 0.938 |
| model_height_err_pct, model_width_err_pct | 2.5, 1.6 | 1.5, 7.4 |
| sampling_offset_ps | 45.4 | 18.6 |
| energy_pj_per_bit | 27.15 | 18.17 |
| model_cpu_s, cpu_s | 212, 1182 | 202, 1197 |

The model's block runs and training add about 3.5 CPU minutes to the lane. The sweep deck
(benches/rxtiming.sp) and its phase measurement have gone with the sweep.

The codes in this table were trained in Verilator before the model's stale sampling instant was
fixed (model-verilator-stale-instant.md), so the deskew search behind them ran on a fixed instant.
On model/params/typ.txt the fixed model trained deskew code 10 at full rate where it trained 8, and
since the search takes the early ends of its windows (logic-deskew-flat-eye.md, attempt 3) it trains
5. `make lane` on commit 3c53739 (schematic) ran on codes 5 and +1 at typ, 11 and 0 at slow and 7
and +1 at fast_hot, with no error in 256 bits and the clock 9.2, 75.2 and 42.0 ps from the eye centre
at the first demux12.
