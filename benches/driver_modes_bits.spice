* written by benches/gen_bench_bits.py for benches/driver_modes.sp, do not edit
vbit BIT 0 pwl(
+ 0p 1 5800p 1 5840p 0 10600p 0 10640p 1 11400p 1 11440p 0 15400p 0 15440p 1 17000p 1
+ 17040p 0 20200p 0 20240p 1 21000p 1 21040p 0 21800p 0 21840p 1 22600p 1 22640p 0 25000p 0
+ 25040p 1 28200p 1 28240p 0 29800p 0 29840p 1 30600p 1 30640p 0)
