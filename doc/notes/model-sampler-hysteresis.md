# Model: the sampler's band as hysteresis, not as coin flips

The model decided every bit at random when the sampler input lay within latch_sens_mv of zero. The
figure is 72 mV at rx_amp's output at typ (31 mV at the pad), and it comes from the sampler run, where
each bit follows an opposite one at data rate and rx_replica turns late or not at all on a small input
(rx_replica-small-input.md). Used as a static band of coin flips, it made the balanced line of offset
calibration read 50 % ones at every code within 31 mV of the null, so the bisection ended anywhere in
that band. The trained codes did not follow the drawn offsets: in the logic bench's eye_shift_plus60
run on the earlier model and logic (Icarus, model/params/typ.txt), lane 4, drawn at +5.7 mV, trained
to code -22 and lane 7, drawn at -0.6 mV, to code +14, which leaves 45 and 30 mV. In the
offset_unreachable case lanes 2 and 6 (62.6 and 51.5 mV) failed the reach check because the far end
of the DAC left them inside the band.

On transistors the path is not random. A slow ramp (model-extraction.md) shows a hysteresis of
24.7 mV at rx_amp's output at typ, and a held input beyond it is decided correctly at any level.

The model now keeps each lane's last decision and changes it only when the sampler input passes
latch_hyst_mv, or latch_sens_mv on a bit whose input has the opposite sign to the bit before. A small
bit after an opposite one therefore comes out late, as in the sampler run, and a balanced line settles
to the side of its offset and trim. Crosstalk between the sampling instants is not seen by the model,
although the replica is continuous in time. Its peaks last about 100 ps, well short of the bit that the
replica needs to turn on 72 mV, so they are not expected to flip it.

With this model, offset calibration of the old logic ends on the trip point from the side it came
from, up to 10.8 mV from the null at the pad, and offset_cal was changed for it
(logic-offset-hysteresis.md).
