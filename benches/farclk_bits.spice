* written by benches/gen_bench_bits.py for benches/farclk.sp, do not edit
vdata_p data_p_src 0 pwl(
+ 0 {vdd-sw} {6*ui-2e-11} {vdd-sw} {6*ui+2e-11} {vdd} {7*ui-2e-11} {vdd} {7*ui+2e-11} {vdd-sw}
+ {12*ui-2e-11} {vdd-sw} {12*ui+2e-11} {vdd} {14*ui-2e-11} {vdd} {14*ui+2e-11} {vdd-sw}
+ {18*ui-2e-11} {vdd-sw} {18*ui+2e-11} {vdd} {19*ui-2e-11} {vdd} {19*ui+2e-11} {vdd-sw}
+ {20*ui-2e-11} {vdd-sw} {20*ui+2e-11} {vdd} {21*ui-2e-11} {vdd} {21*ui+2e-11} {vdd-sw}
+ {24*ui-2e-11} {vdd-sw} {24*ui+2e-11} {vdd} {28*ui-2e-11} {vdd} {28*ui+2e-11} {vdd-sw}
+ {30*ui-2e-11} {vdd-sw} {30*ui+2e-11} {vdd} {31*ui-2e-11} {vdd} {31*ui+2e-11} {vdd-sw}
+ {34*ui-2e-11} {vdd-sw} {34*ui+2e-11} {vdd} {35*ui-2e-11} {vdd} {35*ui+2e-11} {vdd-sw}
+ {36*ui-2e-11} {vdd-sw} {36*ui+2e-11} {vdd} {38*ui-2e-11} {vdd} {38*ui+2e-11} {vdd-sw}
+ {40*ui-2e-11} {vdd-sw} {40*ui+2e-11} {vdd} {43*ui-2e-11} {vdd} {43*ui+2e-11} {vdd-sw}
+ {44*ui-2e-11} {vdd-sw} {44*ui+2e-11} {vdd} {45*ui-2e-11} {vdd} {45*ui+2e-11} {vdd-sw}
+ {46*ui-2e-11} {vdd-sw} {46*ui+2e-11} {vdd} {47*ui-2e-11} {vdd} {47*ui+2e-11} {vdd-sw}
+ {49*ui-2e-11} {vdd-sw} {49*ui+2e-11} {vdd} {54*ui-2e-11} {vdd} {54*ui+2e-11} {vdd-sw}
+ {55*ui-2e-11} {vdd-sw} {55*ui+2e-11} {vdd} {56*ui-2e-11} {vdd} {56*ui+2e-11} {vdd-sw}
+ {60*ui-2e-11} {vdd-sw} {60*ui+2e-11} {vdd} {63*ui-2e-11} {vdd} {63*ui+2e-11} {vdd-sw}
+ {66*ui-2e-11} {vdd-sw} {66*ui+2e-11} {vdd} {67*ui-2e-11} {vdd} {67*ui+2e-11} {vdd-sw}
+ {69*ui-2e-11} {vdd-sw} {69*ui+2e-11} {vdd} {70*ui-2e-11} {vdd} {70*ui+2e-11} {vdd-sw}
+ {72*ui-2e-11} {vdd-sw} {72*ui+2e-11} {vdd} {74*ui-2e-11} {vdd} {74*ui+2e-11} {vdd-sw}
+ {75*ui-2e-11} {vdd-sw} {75*ui+2e-11} {vdd} {77*ui-2e-11} {vdd} {77*ui+2e-11} {vdd-sw}
+ {78*ui-2e-11} {vdd-sw} {78*ui+2e-11} {vdd} {79*ui-2e-11} {vdd} {79*ui+2e-11} {vdd-sw}
+ {80*ui-2e-11} {vdd-sw} {80*ui+2e-11} {vdd} {82*ui-2e-11} {vdd} {82*ui+2e-11} {vdd-sw}
+ {83*ui-2e-11} {vdd-sw} {83*ui+2e-11} {vdd} {87*ui-2e-11} {vdd} {87*ui+2e-11} {vdd-sw}
+ {88*ui-2e-11} {vdd-sw} {88*ui+2e-11} {vdd} {90*ui-2e-11} {vdd} {90*ui+2e-11} {vdd-sw}
+ {93*ui-2e-11} {vdd-sw} {93*ui+2e-11} {vdd} {95*ui-2e-11} {vdd} {95*ui+2e-11} {vdd-sw}
+ {96*ui-2e-11} {vdd-sw} {96*ui+2e-11} {vdd} {97*ui-2e-11} {vdd} {97*ui+2e-11} {vdd-sw}
+ {99*ui-2e-11} {vdd-sw} {99*ui+2e-11} {vdd} {100*ui-2e-11} {vdd} {100*ui+2e-11} {vdd-sw}
+ {101*ui-2e-11} {vdd-sw} {101*ui+2e-11} {vdd} {104*ui-2e-11} {vdd} {104*ui+2e-11} {vdd-sw}
+ {105*ui-2e-11} {vdd-sw} {105*ui+2e-11} {vdd} {108*ui-2e-11} {vdd} {108*ui+2e-11} {vdd-sw}
+ {110*ui-2e-11} {vdd-sw} {110*ui+2e-11} {vdd} {112*ui-2e-11} {vdd} {112*ui+2e-11} {vdd-sw}
+ {114*ui-2e-11} {vdd-sw} {114*ui+2e-11} {vdd} {115*ui-2e-11} {vdd} {115*ui+2e-11} {vdd-sw}
+ {116*ui-2e-11} {vdd-sw} {116*ui+2e-11} {vdd} {117*ui-2e-11} {vdd} {117*ui+2e-11} {vdd-sw}
+ {118*ui-2e-11} {vdd-sw} {118*ui+2e-11} {vdd} {119*ui-2e-11} {vdd} {119*ui+2e-11} {vdd-sw}
+ {120*ui-2e-11} {vdd-sw} {120*ui+2e-11} {vdd})
vdata_n data_n_src 0 pwl(
+ 0 {vdd} {6*ui-2e-11} {vdd} {6*ui+2e-11} {vdd-sw} {7*ui-2e-11} {vdd-sw} {7*ui+2e-11} {vdd}
+ {12*ui-2e-11} {vdd} {12*ui+2e-11} {vdd-sw} {14*ui-2e-11} {vdd-sw} {14*ui+2e-11} {vdd}
+ {18*ui-2e-11} {vdd} {18*ui+2e-11} {vdd-sw} {19*ui-2e-11} {vdd-sw} {19*ui+2e-11} {vdd}
+ {20*ui-2e-11} {vdd} {20*ui+2e-11} {vdd-sw} {21*ui-2e-11} {vdd-sw} {21*ui+2e-11} {vdd}
+ {24*ui-2e-11} {vdd} {24*ui+2e-11} {vdd-sw} {28*ui-2e-11} {vdd-sw} {28*ui+2e-11} {vdd}
+ {30*ui-2e-11} {vdd} {30*ui+2e-11} {vdd-sw} {31*ui-2e-11} {vdd-sw} {31*ui+2e-11} {vdd}
+ {34*ui-2e-11} {vdd} {34*ui+2e-11} {vdd-sw} {35*ui-2e-11} {vdd-sw} {35*ui+2e-11} {vdd}
+ {36*ui-2e-11} {vdd} {36*ui+2e-11} {vdd-sw} {38*ui-2e-11} {vdd-sw} {38*ui+2e-11} {vdd}
+ {40*ui-2e-11} {vdd} {40*ui+2e-11} {vdd-sw} {43*ui-2e-11} {vdd-sw} {43*ui+2e-11} {vdd}
+ {44*ui-2e-11} {vdd} {44*ui+2e-11} {vdd-sw} {45*ui-2e-11} {vdd-sw} {45*ui+2e-11} {vdd}
+ {46*ui-2e-11} {vdd} {46*ui+2e-11} {vdd-sw} {47*ui-2e-11} {vdd-sw} {47*ui+2e-11} {vdd}
+ {49*ui-2e-11} {vdd} {49*ui+2e-11} {vdd-sw} {54*ui-2e-11} {vdd-sw} {54*ui+2e-11} {vdd}
+ {55*ui-2e-11} {vdd} {55*ui+2e-11} {vdd-sw} {56*ui-2e-11} {vdd-sw} {56*ui+2e-11} {vdd}
+ {60*ui-2e-11} {vdd} {60*ui+2e-11} {vdd-sw} {63*ui-2e-11} {vdd-sw} {63*ui+2e-11} {vdd}
+ {66*ui-2e-11} {vdd} {66*ui+2e-11} {vdd-sw} {67*ui-2e-11} {vdd-sw} {67*ui+2e-11} {vdd}
+ {69*ui-2e-11} {vdd} {69*ui+2e-11} {vdd-sw} {70*ui-2e-11} {vdd-sw} {70*ui+2e-11} {vdd}
+ {72*ui-2e-11} {vdd} {72*ui+2e-11} {vdd-sw} {74*ui-2e-11} {vdd-sw} {74*ui+2e-11} {vdd}
+ {75*ui-2e-11} {vdd} {75*ui+2e-11} {vdd-sw} {77*ui-2e-11} {vdd-sw} {77*ui+2e-11} {vdd}
+ {78*ui-2e-11} {vdd} {78*ui+2e-11} {vdd-sw} {79*ui-2e-11} {vdd-sw} {79*ui+2e-11} {vdd}
+ {80*ui-2e-11} {vdd} {80*ui+2e-11} {vdd-sw} {82*ui-2e-11} {vdd-sw} {82*ui+2e-11} {vdd}
+ {83*ui-2e-11} {vdd} {83*ui+2e-11} {vdd-sw} {87*ui-2e-11} {vdd-sw} {87*ui+2e-11} {vdd}
+ {88*ui-2e-11} {vdd} {88*ui+2e-11} {vdd-sw} {90*ui-2e-11} {vdd-sw} {90*ui+2e-11} {vdd}
+ {93*ui-2e-11} {vdd} {93*ui+2e-11} {vdd-sw} {95*ui-2e-11} {vdd-sw} {95*ui+2e-11} {vdd}
+ {96*ui-2e-11} {vdd} {96*ui+2e-11} {vdd-sw} {97*ui-2e-11} {vdd-sw} {97*ui+2e-11} {vdd}
+ {99*ui-2e-11} {vdd} {99*ui+2e-11} {vdd-sw} {100*ui-2e-11} {vdd-sw} {100*ui+2e-11} {vdd}
+ {101*ui-2e-11} {vdd} {101*ui+2e-11} {vdd-sw} {104*ui-2e-11} {vdd-sw} {104*ui+2e-11} {vdd}
+ {105*ui-2e-11} {vdd} {105*ui+2e-11} {vdd-sw} {108*ui-2e-11} {vdd-sw} {108*ui+2e-11} {vdd}
+ {110*ui-2e-11} {vdd} {110*ui+2e-11} {vdd-sw} {112*ui-2e-11} {vdd-sw} {112*ui+2e-11} {vdd}
+ {114*ui-2e-11} {vdd} {114*ui+2e-11} {vdd-sw} {115*ui-2e-11} {vdd-sw} {115*ui+2e-11} {vdd}
+ {116*ui-2e-11} {vdd} {116*ui+2e-11} {vdd-sw} {117*ui-2e-11} {vdd-sw} {117*ui+2e-11} {vdd}
+ {118*ui-2e-11} {vdd} {118*ui+2e-11} {vdd-sw} {119*ui-2e-11} {vdd-sw} {119*ui+2e-11} {vdd}
+ {120*ui-2e-11} {vdd} {120*ui+2e-11} {vdd-sw})
