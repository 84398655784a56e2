* written by benches/gen_bench_bits.py for benches/driver.sp, do not edit
vbit BIT 0 pwl(
+ 0p 1 3000p 1 3040p 0 5400p 0 5440p 1 5800p 1 5840p 0 7800p 0 7840p 1 8600p 1
+ 8640p 0 10200p 0 10240p 1 10600p 1 10640p 0 11000p 0 11040p 1 11400p 1 11440p 0 12600p 0
+ 12640p 1 14200p 1 14240p 0 15000p 0 15040p 1 15400p 1 15440p 0 16600p 0 16640p 1 17000p 1
+ 17040p 0 17400p 0 17440p 1 18200p 1 18240p 0 19000p 0 19040p 1 20200p 1 20240p 0 20600p 0
+ 20640p 1 21000p 1 21040p 0 21400p 0 21440p 1 21800p 1 21840p 0 22600p 0 22640p 1 24600p 1
+ 24640p 0 25000p 0 25040p 1 25400p 1 25440p 0 27000p 0 27040p 1 28200p 1 28240p 0 29400p 0
+ 29440p 1 29800p 1 29840p 0 30600p 0 30640p 1 31000p 1 31040p 0 31800p 0 31840p 1 32600p 1
+ 32640p 0 33000p 0 33040p 1 33800p 1 33840p 0 34200p 0 34240p 1 34600p 1 34640p 0 35000p 0
+ 35040p 1 35800p 1 35840p 0 36200p 0 36240p 1 37800p 1 37840p 0 38200p 0 38240p 1 39000p 1
+ 39040p 0 40200p 0 40240p 1 41000p 1 41040p 0 41400p 0 41440p 1 41800p 1 41840p 0 42600p 0
+ 42640p 1 43000p 1 43040p 0 43400p 0 43440p 1 44600p 1 44640p 0 45000p 0 45040p 1 46200p 1
+ 46240p 0 47000p 0 47040p 1 47800p 1 47840p 0 48600p 0 48640p 1 49000p 1 49040p 0 49400p 0
+ 49440p 1 49800p 1 49840p 0 50200p 0 50240p 1 50600p 1 50640p 0 51000p 0 51040p 1 53800p 1
+ 53840p 0 56200p 0 56240p 1 56600p 1 56640p 0 58600p 0 58640p 1)
