* written by benches/gen_bench_bits.py for benches/muxtree.sp, do not edit
vo0p o0p_src 0 pwl(
+ 0p 0 8470p 0 8530p {vdd} 10070p {vdd} 10130p 0 11670p 0
+ 11730p {vdd} 14870p {vdd} 14930p 0 18070p 0 18130p {vdd} 22870p {vdd}
+ 22930p 0 24470p 0 24530p {vdd} 26070p {vdd} 26130p 0 27670p 0
+ 27730p {vdd} 29270p {vdd} 29330p 0 32470p 0 32530p {vdd} 40470p {vdd}
+ 40530p 0)
vo0n o0n_src 0 pwl(
+ 0p {vdd} 8470p {vdd} 8530p 0 10070p 0 10130p {vdd} 11670p {vdd}
+ 11730p 0 14870p 0 14930p {vdd} 18070p {vdd} 18130p 0 22870p 0
+ 22930p {vdd} 24470p {vdd} 24530p 0 26070p 0 26130p {vdd} 27670p {vdd}
+ 27730p 0 29270p 0 29330p {vdd} 32470p {vdd} 32530p 0 40470p 0
+ 40530p {vdd})
vo2p o2p_src 0 pwl(
+ 0p 0 5270p 0 5330p {vdd} 6870p {vdd} 6930p 0 10070p 0
+ 10130p {vdd} 11670p {vdd} 11730p 0 13270p 0 13330p {vdd} 18070p {vdd}
+ 18130p 0 19670p 0 19730p {vdd} 24470p {vdd} 24530p 0 27670p 0
+ 27730p {vdd} 30870p {vdd} 30930p 0 34070p 0 34130p {vdd} 35670p {vdd}
+ 35730p 0 37270p 0 37330p {vdd} 38870p {vdd} 38930p 0 40470p 0
+ 40530p {vdd})
vo2n o2n_src 0 pwl(
+ 0p {vdd} 5270p {vdd} 5330p 0 6870p 0 6930p {vdd} 10070p {vdd}
+ 10130p 0 11670p 0 11730p {vdd} 13270p {vdd} 13330p 0 18070p 0
+ 18130p {vdd} 19670p {vdd} 19730p 0 24470p 0 24530p {vdd} 27670p {vdd}
+ 27730p 0 30870p 0 30930p {vdd} 34070p {vdd} 34130p 0 35670p 0
+ 35730p {vdd} 37270p {vdd} 37330p 0 38870p 0 38930p {vdd} 40470p {vdd}
+ 40530p 0)
vo1p o1p_src 0 pwl(
+ 0p 0 8470p 0 8530p {vdd} 10070p {vdd} 10130p 0 13270p 0
+ 13330p {vdd} 14870p {vdd} 14930p 0 18070p 0 18130p {vdd} 21270p {vdd}
+ 21330p 0 22870p 0 22930p {vdd} 26070p {vdd} 26130p 0 27670p 0
+ 27730p {vdd} 29270p {vdd} 29330p 0 30870p 0 30930p {vdd} 34070p {vdd}
+ 34130p 0 35670p 0 35730p {vdd})
vo1n o1n_src 0 pwl(
+ 0p {vdd} 8470p {vdd} 8530p 0 10070p 0 10130p {vdd} 13270p {vdd}
+ 13330p 0 14870p 0 14930p {vdd} 18070p {vdd} 18130p 0 21270p 0
+ 21330p {vdd} 22870p {vdd} 22930p 0 26070p 0 26130p {vdd} 27670p {vdd}
+ 27730p 0 29270p 0 29330p {vdd} 30870p {vdd} 30930p 0 34070p 0
+ 34130p {vdd} 35670p {vdd} 35730p 0)
vo3p o3p_src 0 pwl(
+ 0p 0 13270p 0 13330p {vdd} 14870p {vdd} 14930p 0 22870p 0
+ 22930p {vdd} 26070p {vdd} 26130p 0 32470p 0 32530p {vdd} 34070p {vdd}
+ 34130p 0 35670p 0 35730p {vdd} 37270p {vdd} 37330p 0)
vo3n o3n_src 0 pwl(
+ 0p {vdd} 13270p {vdd} 13330p 0 14870p 0 14930p {vdd} 22870p {vdd}
+ 22930p 0 26070p 0 26130p {vdd} 32470p {vdd} 32530p 0 34070p 0
+ 34130p {vdd} 35670p {vdd} 35730p 0 37270p 0 37330p {vdd})
