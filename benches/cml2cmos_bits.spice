* written by benches/gen_bench_bits.py for benches/cml2cmos.sp, do not edit
vdata_p data_src_p supply pwl(
+ 0.000n 0 15.200n 0 15.260n -0.55 24.800n -0.55 24.860n 0 26.400n 0
+ 26.460n -0.55 34.400n -0.55 34.460n 0 37.600n 0 37.660n -0.55 44.000n -0.55
+ 44.060n 0 45.600n 0 45.660n -0.55 47.200n -0.55 47.260n 0 48.800n 0
+ 48.860n -0.55 53.600n -0.55 53.660n 0 60.000n 0 60.060n -0.55 63.200n -0.55
+ 63.260n 0 64.800n 0 64.860n -0.55 69.600n -0.55 69.660n 0 71.200n 0
+ 71.260n -0.55 72.800n -0.55 72.860n 0 76.000n 0 76.060n -0.55 79.200n -0.55
+ 79.260n 0 84.000n 0 84.060n -0.55 85.600n -0.55 85.660n 0 87.200n 0
+ 87.260n -0.55 88.800n -0.55 88.860n 0 90.400n 0 90.460n -0.55 93.600n -0.55
+ 93.660n 0 101.600n 0 101.660n -0.55 103.200n -0.55 103.260n 0 104.800n 0
+ 104.860n -0.55 111.200n -0.55 111.260n 0 116.000n 0 116.060n -0.55 120.800n -0.55
+ 120.860n 0 122.400n 0 122.460n -0.55 125.600n -0.55 125.660n 0 127.200n 0
+ 127.260n -0.55 130.400n -0.55 130.460n 0)
vdata_n data_src_n supply pwl(
+ 0.000n -0.55 15.200n -0.55 15.260n 0 24.800n 0 24.860n -0.55 26.400n -0.55
+ 26.460n 0 34.400n 0 34.460n -0.55 37.600n -0.55 37.660n 0 44.000n 0
+ 44.060n -0.55 45.600n -0.55 45.660n 0 47.200n 0 47.260n -0.55 48.800n -0.55
+ 48.860n 0 53.600n 0 53.660n -0.55 60.000n -0.55 60.060n 0 63.200n 0
+ 63.260n -0.55 64.800n -0.55 64.860n 0 69.600n 0 69.660n -0.55 71.200n -0.55
+ 71.260n 0 72.800n 0 72.860n -0.55 76.000n -0.55 76.060n 0 79.200n 0
+ 79.260n -0.55 84.000n -0.55 84.060n 0 85.600n 0 85.660n -0.55 87.200n -0.55
+ 87.260n 0 88.800n 0 88.860n -0.55 90.400n -0.55 90.460n 0 93.600n 0
+ 93.660n -0.55 101.600n -0.55 101.660n 0 103.200n 0 103.260n -0.55 104.800n -0.55
+ 104.860n 0 111.200n 0 111.260n -0.55 116.000n -0.55 116.060n 0 120.800n 0
+ 120.860n -0.55 122.400n -0.55 122.460n 0 125.600n 0 125.660n -0.55 127.200n -0.55
+ 127.260n 0 130.400n 0 130.460n -0.55)
