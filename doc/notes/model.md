# Real-number model of the slice

model/slice_analog.sv stands for both dies' analog parts between the logic's ports: the drivers, the
coupled channel, rx_amp with its offset DAC, the far clock path with the deskew, both biases and
dividers, and the samplers. Its parameters come from one text file (model/slice_params.sv reads it,
model/params.py reads the same file for the budget and the bench). It builds in Icarus 13 (-g2012)
and Verilator 5 (--binary --timing) and gives the same bits in both for the same seed.

## Operation

The model runs one tick a UI (400 ps, or 800 ps while near_half is 1). At each tick the near die
puts one symbol a lane on the line: +1 or -1 for the bit of the word captured at the last rising
ck312 (bit 0 first), 0 while the lane is balanced, gated or its die's bias has not settled. A stopped
divider leaves the last bit on the line, and the forwarded clock is parked at +1.

The far die decides each lane's bit two ticks later. The pad voltage of bit n is

v = sum over k of (h_k + dt h'_k) b(n+1-k) + (a_k + dt a'_k) l(n+1-k) + (c_k + dt c'_k) r(n+1-k)

where h, a and c are the victim's and the two neighbours' pulse responses sampled at the sampling
instant (cursor k = 0 is the precursor), h' and so on their slopes, dt a Gaussian jitter draw, and
l and r the symbols of lanes i-1 and i+1 (the clock pair for lanes 0 and 7, with pulse_clock). The
sampling instant against the eye centre at the pad is

far_clock_ps + deskew_ps[code] - deskew_ps[8] - far_data_ps + tx_clock_offset_ps, wrapped into one UI.

The sampler decides on rx_gain (v + offset + trim + noise), and a value within latch_sens_mv of zero
at the sampler gives a random bit. The lane's offset is drawn once from offset_sigma_mv at start.

| item | convention |
|---|---|
| pulse files | sample spu is the main cursor's centre, sample 0 one UI before it; one symbol is the driver's full differential level (half its peak-to-peak swing) |
| trim | added to the input: +dac_mv[code] for sign bit 0, -dac_mv[code] for sign bit 1, so a higher signed code gives more ones; dac_coarse multiplies it by 4 |
| half rate | the _half pulses and far tables; the clock pair's half-rate pulse is made from pulse_clock as two 400 ps pulses at half swing |
| ck312 | rises when the word is captured; tx_word set by the logic after that edge goes out in the next word |
| rx_word | updated at the rising fck312 itself, before the edge, so a flip-flop on that edge takes the new word |
| far divider | starts div_start_ns (plus +far_delay_ns) after its bias has settled, the forwarded clock runs and far_div_rst is low, at a random word phase (0 to 7 UI) drawn at every start |
| bias | settles bias_settle_ns after EN rises and drops with EN |
| close_eye | +close_eye=LANE scales that lane's own pulse by 0.01 |

## Plusargs

| plusarg | meaning |
|---|---|
| +params=FILE | parameter file, required |
| +seed=N | seed of offsets, jitter, noise, divider phases and undecided bits (default 1) |
| +close_eye=LANE | closes one lane's eye |
| +far_delay_ns=X | extra far divider start delay |
| +pad_dump=FILE, +pad_lane=N | writes lane N's pad waveform, 32 samples a UI, as "time_s volts" lines |

## Speed

A training run of eight lanes (cold training of both code sets, a wake and two mode switches, about
90 us simulated) takes about 0.5 CPU s in Verilator after a build of about 35 CPU s. Icarus runs the
same model at about 0.5 ms a UI, so the same run would take about two CPU minutes there.

## Model bench

model/run.py is the `model` command bench. At its corner it runs the block runs of model/extract.py
on $SIGNOFF_HEADER and $SIGNOFF_NETLIST, which write the parameter file, and then two testbenches in
Verilator. model/tb_eye.sv sends the lane bench's pattern (PRBS7 on lane 3, PRBS15 on lanes 2 and 4)
and writes lane 3's pad waveform to eye/model_eye.txt, 32 samples a UI over three PRBS7 periods, for
the lane bench's comparison (model.run.model_eye returns the same waveform). model/tb_train.sv trains
both code sets from cold with the logic of both dies, wakes at full rate, switches to half rate and
back, and checks every word after each wake. A missing or garbled parameter file, a failed build, a
failed run or any miss in training stops the bench with a non-zero exit.

| figure | meaning |
|---|---|
| model_eye_height_mv, model_eye_width_ui | lane 3's pad eye, measured as the lane bench measures the transistor eye |
| bathtub_opening_ui | width of the bathtub at 1e-12 |
| jitter_rms_ps, noise_rms_mv, margin_loss_mv | the stated jitter and noise of the bathtub, and the residual offset (half the largest DAC step) plus the latch sensitivity referred to the pad, taken off every sample |
| sampling_phase_ui | the trained clock against the pad eye centre |
| early_margin_ui, late_margin_ui | how far the trained clock can move each way before 1e-12 |
| margin_ui | twice the smaller of the two |
| wake_full_word_clocks, wake_back_word_clocks | host word clocks (6.4 ns) from the mode write to the first word of an error-free run on every trained lane, at full rate |
| wake_half_word_clocks | the same at half rate, in half-rate word clocks (12.8 ns) |
| wake_word_clocks | the worst of the three |
| deskew_code, deskew_code_half, offset_code_N, offset_code_half_N | the codes found, signed |
| offset_before_trim_mv_N | the model's drawn input offset of lane N |
| train_cpu_s | CPU time of the training run, without its build |

The bathtub takes every bit of lane 3's pad waveform at each phase, shifted by Gaussian jitter, and
adds the Q function of its margin over the noise, averaged over the bits. It is an estimate: it
holds only the stated jitter and noise and one PRBS7 pattern.

## Plots

doc/plots/model_bathtub.png and doc/plots/model_training.png come from `make model CORNER=typ` then
`make model-plots`: block runs at typ and the model with the logic. The training plot shows the
offset codes (the coarse thresholds of the deskew search among them) and the deskew code while both
code sets are trained, then the wake and the mode switches.
