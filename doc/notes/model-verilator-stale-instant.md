# Model: Verilator sampled at a stale instant

The model takes the cursors of every pulse at the sampling instant once, and takes them again when
the mode or the deskew code moves the instant. A process `always @(deskew_code, near_half, far_half)`
marked them stale. In Verilator 5.046 (--timing) the cursors were never taken again after time zero,
so every decision was taken at the instant of the set made then (deskew code 0 in the logic bench,
where deskew_code is still unknown at time zero), whatever code the logic set. Icarus ran the process
as written.

It showed in the logic bench in Verilator as pass maps of the deskew search with scattered failures
on codes where the eye was open, and as deskew results that differed from Icarus's. At typ on
model/params/typ.txt with the sampler bands set to zero, eye_shift_minus60 failed lanes 3 to 6 at
random codes from the 17th coarse threshold in Verilator, while Icarus passed them up to the 26th.
The model bench and the lane bench train in Verilator (model/tb_train.sv), so their deskew codes
came from a search on a fixed instant. With the fix, tb_train in Verilator gives deskew code 10 at
full rate on model/params/typ.txt, as the logic bench does in Icarus, where it gave 8 before.

The far die now compares the mode and the deskew code with those of the cursors at every tick and
takes the cursors again when they differ, with no event control. The self-test prints the victim's
main cursor after the deskew code is set to 0 and to 15, and tests/test_model.py requires both
simulators to agree on it. The model before the fix fails that test (Verilator printed 300.0000 mV
at both codes of tests/cases/params_typ.txt, Icarus 299.9506 and 299.6833).
