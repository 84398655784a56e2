* written by benches/gen_bench_bits.py for benches/des4to8.sp, do not edit
vbits bits 0 pwl(
+ 0.000n -1 2.360n -1 2.440n 1 2.760n 1 2.840n -1 4.760n -1 4.840n 1 5.560n 1
+ 5.640n -1 7.160n -1 7.240n 1 7.560n 1 7.640n -1 7.960n -1 8.040n 1 8.360n 1
+ 8.440n -1 9.560n -1 9.640n 1 11.160n 1 11.240n -1 11.960n -1 12.040n 1 12.360n 1
+ 12.440n -1 13.560n -1 13.640n 1 13.960n 1 14.040n -1 14.360n -1 14.440n 1 15.160n 1
+ 15.240n -1 15.960n -1 16.040n 1 17.160n 1 17.240n -1 17.560n -1 17.640n 1 17.960n 1
+ 18.040n -1 18.360n -1 18.440n 1 18.760n 1 18.840n -1 19.560n -1 19.640n 1 21.560n 1
+ 21.640n -1 21.960n -1 22.040n 1 22.360n 1 22.440n -1 23.960n -1 24.040n 1 25.160n 1
+ 25.240n -1 26.360n -1 26.440n 1 26.760n 1 26.840n -1 27.560n -1 27.640n 1 27.960n 1
+ 28.040n -1 28.760n -1 28.840n 1 29.560n 1 29.640n -1 29.960n -1 30.040n 1 30.760n 1
+ 30.840n -1 31.160n -1 31.240n 1 31.560n 1 31.640n -1 31.960n -1 32.040n 1 32.760n 1
+ 32.840n -1 33.160n -1 33.240n 1 34.760n 1 34.840n -1 35.160n -1 35.240n 1 35.960n 1
+ 36.040n -1 37.160n -1 37.240n 1 37.960n 1 38.040n -1 38.360n -1 38.440n 1 38.760n 1
+ 38.840n -1 39.560n -1 39.640n 1 39.960n 1 40.040n -1 40.360n -1 40.440n 1 41.560n 1
+ 41.640n -1 41.960n -1 42.040n 1 43.160n 1 43.240n -1 43.960n -1 44.040n 1 44.760n 1
+ 44.840n -1 45.560n -1 45.640n 1 45.960n 1 46.040n -1 46.360n -1 46.440n 1 46.760n 1
+ 46.840n -1 47.160n -1 47.240n 1 47.560n 1 47.640n -1 47.960n -1 48.040n 1 50.760n 1
+ 50.840n -1 53.160n -1 53.240n 1 53.560n 1 53.640n -1 55.560n -1 55.640n 1 56.360n 1
+ 56.440n -1 57.960n -1 58.040n 1 58.360n 1 58.440n -1 58.760n -1 58.840n 1 59.160n 1
+ 59.240n -1 60.360n -1 60.440n 1 61.960n 1 62.040n -1 62.760n -1 62.840n 1 63.160n 1
+ 63.240n -1 64.360n -1 64.440n 1 64.760n 1 64.840n -1 65.160n -1 65.240n 1 65.960n 1
+ 66.040n -1 66.760n -1 66.840n 1 67.960n 1 68.040n -1 68.360n -1 68.440n 1 68.760n 1
+ 68.840n -1 69.160n -1 69.240n 1 69.560n 1 69.640n -1 70.360n -1 70.440n 1)
