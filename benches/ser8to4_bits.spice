* written by benches/gen_bench_bits.py for benches/ser8to4.sp, do not edit
vword0 word_src0 0 pwl(
+ 0 {vdd} 4.60n {vdd} 4.65n 0 14.20n 0 14.25n {vdd} 17.40n {vdd}
+ 17.45n 0 20.60n 0 20.65n {vdd} 27.00n {vdd} 27.05n 0)
vword1 word_src1 0 pwl(
+ 0 {vdd} 4.60n {vdd} 4.65n 0 11.00n 0 11.05n {vdd} 27.00n {vdd}
+ 27.05n 0)
vword2 word_src2 0 pwl(
+ 0 {vdd} 4.60n {vdd} 4.65n 0 14.20n 0 14.25n {vdd} 17.40n {vdd}
+ 17.45n 0 23.80n 0 23.85n {vdd} 27.00n {vdd} 27.05n 0)
vword3 word_src3 0 pwl(
+ 0 {vdd} 4.60n {vdd} 4.65n 0 7.80n 0 7.85n {vdd} 14.20n {vdd}
+ 14.25n 0 17.40n 0 17.45n {vdd})
vword4 word_src4 0 pwl(
+ 0 {vdd} 4.60n {vdd} 4.65n 0 7.80n 0 7.85n {vdd} 11.00n {vdd}
+ 11.05n 0 17.40n 0 17.45n {vdd} 20.60n {vdd} 20.65n 0 23.80n 0
+ 23.85n {vdd})
vword5 word_src5 0 pwl(
+ 0 {vdd} 7.80n {vdd} 7.85n 0 14.20n 0 14.25n {vdd} 17.40n {vdd}
+ 17.45n 0 20.60n 0 20.65n {vdd} 23.80n {vdd} 23.85n 0 27.00n 0
+ 27.05n {vdd})
vword6 word_src6 0 pwl(
+ 0 {vdd} 4.60n {vdd} 4.65n 0 23.80n 0 23.85n {vdd} 27.00n {vdd}
+ 27.05n 0)
vword7 word_src7 0 pwl(
+ 0 0 11.00n 0 11.05n {vdd} 14.20n {vdd} 14.25n 0 17.40n 0
+ 17.45n {vdd} 20.60n {vdd} 20.65n 0)
