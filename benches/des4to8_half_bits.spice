* written by benches/gen_bench_bits.py for benches/des4to8_half.sp, do not edit
vbits bits 0 pwl(
+ 0.000n -1 4.760n -1 4.840n 1 5.560n 1 5.640n -1 9.560n -1 9.640n 1 11.160n 1
+ 11.240n -1 14.360n -1 14.440n 1 15.160n 1 15.240n -1 15.960n -1 16.040n 1 16.760n 1
+ 16.840n -1 19.160n -1 19.240n 1 22.360n 1 22.440n -1 23.960n -1 24.040n 1 24.760n 1
+ 24.840n -1 27.160n -1 27.240n 1 27.960n 1 28.040n -1 28.760n -1 28.840n 1 30.360n 1
+ 30.440n -1 31.960n -1 32.040n 1 34.360n 1 34.440n -1 35.160n -1 35.240n 1 35.960n 1
+ 36.040n -1 36.760n -1 36.840n 1 37.560n 1 37.640n -1 39.160n -1 39.240n 1 43.160n 1
+ 43.240n -1 43.960n -1 44.040n 1 44.760n 1 44.840n -1 47.960n -1 48.040n 1 50.360n 1
+ 50.440n -1 52.760n -1 52.840n 1 53.560n 1 53.640n -1 55.160n -1 55.240n 1 55.960n 1
+ 56.040n -1 57.560n -1 57.640n 1 59.160n 1 59.240n -1 59.960n -1 60.040n 1 61.560n 1
+ 61.640n -1 62.360n -1 62.440n 1 63.160n 1 63.240n -1 63.960n -1 64.040n 1 65.560n 1
+ 65.640n -1 66.360n -1 66.440n 1 69.560n 1 69.640n -1 70.360n -1 70.440n 1 71.960n 1
+ 72.040n -1 74.360n -1 74.440n 1 75.960n 1 76.040n -1 76.760n -1 76.840n 1 77.560n 1
+ 77.640n -1 79.160n -1 79.240n 1 79.960n 1 80.040n -1 80.760n -1 80.840n 1 83.160n 1
+ 83.240n -1 83.960n -1 84.040n 1 86.360n 1 86.440n -1 87.960n -1 88.040n 1 89.560n 1
+ 89.640n -1 91.160n -1 91.240n 1 91.960n 1 92.040n -1 92.760n -1 92.840n 1 93.560n 1
+ 93.640n -1 94.360n -1 94.440n 1 95.160n 1 95.240n -1 95.960n -1 96.040n 1 101.560n 1
+ 101.640n -1 106.360n -1 106.440n 1 107.160n 1 107.240n -1 111.160n -1 111.240n 1)
