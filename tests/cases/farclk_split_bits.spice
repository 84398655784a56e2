* written by benches/gen_bench_bits.py for tests/cases/farclk_split.sp, do not edit
vdata_p data_p_src 0 pwl(
+ 0 {vdd_near-sw} {6*ui-2e-11} {vdd_near-sw} {6*ui+2e-11} {vdd_near} {7*ui-2e-11} {vdd_near} {7*ui+2e-11} {vdd_near-sw}
+ {12*ui-2e-11} {vdd_near-sw} {12*ui+2e-11} {vdd_near} {14*ui-2e-11} {vdd_near} {14*ui+2e-11} {vdd_near-sw}
+ {18*ui-2e-11} {vdd_near-sw} {18*ui+2e-11} {vdd_near} {19*ui-2e-11} {vdd_near} {19*ui+2e-11} {vdd_near-sw}
+ {20*ui-2e-11} {vdd_near-sw} {20*ui+2e-11} {vdd_near} {21*ui-2e-11} {vdd_near} {21*ui+2e-11} {vdd_near-sw}
+ {24*ui-2e-11} {vdd_near-sw} {24*ui+2e-11} {vdd_near} {28*ui-2e-11} {vdd_near} {28*ui+2e-11} {vdd_near-sw}
+ {30*ui-2e-11} {vdd_near-sw} {30*ui+2e-11} {vdd_near} {31*ui-2e-11} {vdd_near} {31*ui+2e-11} {vdd_near-sw}
+ {34*ui-2e-11} {vdd_near-sw} {34*ui+2e-11} {vdd_near} {35*ui-2e-11} {vdd_near} {35*ui+2e-11} {vdd_near-sw}
+ {36*ui-2e-11} {vdd_near-sw} {36*ui+2e-11} {vdd_near} {38*ui-2e-11} {vdd_near} {38*ui+2e-11} {vdd_near-sw}
+ {40*ui-2e-11} {vdd_near-sw} {40*ui+2e-11} {vdd_near} {43*ui-2e-11} {vdd_near} {43*ui+2e-11} {vdd_near-sw}
+ {44*ui-2e-11} {vdd_near-sw} {44*ui+2e-11} {vdd_near} {45*ui-2e-11} {vdd_near} {45*ui+2e-11} {vdd_near-sw}
+ {46*ui-2e-11} {vdd_near-sw} {46*ui+2e-11} {vdd_near} {47*ui-2e-11} {vdd_near} {47*ui+2e-11} {vdd_near-sw}
+ {49*ui-2e-11} {vdd_near-sw} {49*ui+2e-11} {vdd_near} {54*ui-2e-11} {vdd_near} {54*ui+2e-11} {vdd_near-sw}
+ {55*ui-2e-11} {vdd_near-sw} {55*ui+2e-11} {vdd_near} {56*ui-2e-11} {vdd_near} {56*ui+2e-11} {vdd_near-sw}
+ {60*ui-2e-11} {vdd_near-sw} {60*ui+2e-11} {vdd_near} {63*ui-2e-11} {vdd_near} {63*ui+2e-11} {vdd_near-sw}
+ {66*ui-2e-11} {vdd_near-sw} {66*ui+2e-11} {vdd_near} {67*ui-2e-11} {vdd_near} {67*ui+2e-11} {vdd_near-sw}
+ {69*ui-2e-11} {vdd_near-sw} {69*ui+2e-11} {vdd_near} {70*ui-2e-11} {vdd_near} {70*ui+2e-11} {vdd_near-sw}
+ {72*ui-2e-11} {vdd_near-sw} {72*ui+2e-11} {vdd_near} {74*ui-2e-11} {vdd_near} {74*ui+2e-11} {vdd_near-sw}
+ {75*ui-2e-11} {vdd_near-sw} {75*ui+2e-11} {vdd_near} {77*ui-2e-11} {vdd_near} {77*ui+2e-11} {vdd_near-sw}
+ {78*ui-2e-11} {vdd_near-sw} {78*ui+2e-11} {vdd_near} {79*ui-2e-11} {vdd_near} {79*ui+2e-11} {vdd_near-sw}
+ {80*ui-2e-11} {vdd_near-sw} {80*ui+2e-11} {vdd_near} {82*ui-2e-11} {vdd_near} {82*ui+2e-11} {vdd_near-sw}
+ {83*ui-2e-11} {vdd_near-sw} {83*ui+2e-11} {vdd_near} {87*ui-2e-11} {vdd_near} {87*ui+2e-11} {vdd_near-sw}
+ {88*ui-2e-11} {vdd_near-sw} {88*ui+2e-11} {vdd_near} {90*ui-2e-11} {vdd_near} {90*ui+2e-11} {vdd_near-sw}
+ {93*ui-2e-11} {vdd_near-sw} {93*ui+2e-11} {vdd_near} {95*ui-2e-11} {vdd_near} {95*ui+2e-11} {vdd_near-sw}
+ {96*ui-2e-11} {vdd_near-sw} {96*ui+2e-11} {vdd_near} {97*ui-2e-11} {vdd_near} {97*ui+2e-11} {vdd_near-sw}
+ {99*ui-2e-11} {vdd_near-sw} {99*ui+2e-11} {vdd_near} {100*ui-2e-11} {vdd_near} {100*ui+2e-11} {vdd_near-sw}
+ {101*ui-2e-11} {vdd_near-sw} {101*ui+2e-11} {vdd_near} {104*ui-2e-11} {vdd_near} {104*ui+2e-11} {vdd_near-sw}
+ {105*ui-2e-11} {vdd_near-sw} {105*ui+2e-11} {vdd_near} {108*ui-2e-11} {vdd_near} {108*ui+2e-11} {vdd_near-sw}
+ {110*ui-2e-11} {vdd_near-sw} {110*ui+2e-11} {vdd_near} {112*ui-2e-11} {vdd_near} {112*ui+2e-11} {vdd_near-sw}
+ {114*ui-2e-11} {vdd_near-sw} {114*ui+2e-11} {vdd_near} {115*ui-2e-11} {vdd_near} {115*ui+2e-11} {vdd_near-sw}
+ {116*ui-2e-11} {vdd_near-sw} {116*ui+2e-11} {vdd_near} {117*ui-2e-11} {vdd_near} {117*ui+2e-11} {vdd_near-sw}
+ {118*ui-2e-11} {vdd_near-sw} {118*ui+2e-11} {vdd_near} {119*ui-2e-11} {vdd_near} {119*ui+2e-11} {vdd_near-sw}
+ {120*ui-2e-11} {vdd_near-sw} {120*ui+2e-11} {vdd_near})
vdata_n data_n_src 0 pwl(
+ 0 {vdd_near} {6*ui-2e-11} {vdd_near} {6*ui+2e-11} {vdd_near-sw} {7*ui-2e-11} {vdd_near-sw} {7*ui+2e-11} {vdd_near}
+ {12*ui-2e-11} {vdd_near} {12*ui+2e-11} {vdd_near-sw} {14*ui-2e-11} {vdd_near-sw} {14*ui+2e-11} {vdd_near}
+ {18*ui-2e-11} {vdd_near} {18*ui+2e-11} {vdd_near-sw} {19*ui-2e-11} {vdd_near-sw} {19*ui+2e-11} {vdd_near}
+ {20*ui-2e-11} {vdd_near} {20*ui+2e-11} {vdd_near-sw} {21*ui-2e-11} {vdd_near-sw} {21*ui+2e-11} {vdd_near}
+ {24*ui-2e-11} {vdd_near} {24*ui+2e-11} {vdd_near-sw} {28*ui-2e-11} {vdd_near-sw} {28*ui+2e-11} {vdd_near}
+ {30*ui-2e-11} {vdd_near} {30*ui+2e-11} {vdd_near-sw} {31*ui-2e-11} {vdd_near-sw} {31*ui+2e-11} {vdd_near}
+ {34*ui-2e-11} {vdd_near} {34*ui+2e-11} {vdd_near-sw} {35*ui-2e-11} {vdd_near-sw} {35*ui+2e-11} {vdd_near}
+ {36*ui-2e-11} {vdd_near} {36*ui+2e-11} {vdd_near-sw} {38*ui-2e-11} {vdd_near-sw} {38*ui+2e-11} {vdd_near}
+ {40*ui-2e-11} {vdd_near} {40*ui+2e-11} {vdd_near-sw} {43*ui-2e-11} {vdd_near-sw} {43*ui+2e-11} {vdd_near}
+ {44*ui-2e-11} {vdd_near} {44*ui+2e-11} {vdd_near-sw} {45*ui-2e-11} {vdd_near-sw} {45*ui+2e-11} {vdd_near}
+ {46*ui-2e-11} {vdd_near} {46*ui+2e-11} {vdd_near-sw} {47*ui-2e-11} {vdd_near-sw} {47*ui+2e-11} {vdd_near}
+ {49*ui-2e-11} {vdd_near} {49*ui+2e-11} {vdd_near-sw} {54*ui-2e-11} {vdd_near-sw} {54*ui+2e-11} {vdd_near}
+ {55*ui-2e-11} {vdd_near} {55*ui+2e-11} {vdd_near-sw} {56*ui-2e-11} {vdd_near-sw} {56*ui+2e-11} {vdd_near}
+ {60*ui-2e-11} {vdd_near} {60*ui+2e-11} {vdd_near-sw} {63*ui-2e-11} {vdd_near-sw} {63*ui+2e-11} {vdd_near}
+ {66*ui-2e-11} {vdd_near} {66*ui+2e-11} {vdd_near-sw} {67*ui-2e-11} {vdd_near-sw} {67*ui+2e-11} {vdd_near}
+ {69*ui-2e-11} {vdd_near} {69*ui+2e-11} {vdd_near-sw} {70*ui-2e-11} {vdd_near-sw} {70*ui+2e-11} {vdd_near}
+ {72*ui-2e-11} {vdd_near} {72*ui+2e-11} {vdd_near-sw} {74*ui-2e-11} {vdd_near-sw} {74*ui+2e-11} {vdd_near}
+ {75*ui-2e-11} {vdd_near} {75*ui+2e-11} {vdd_near-sw} {77*ui-2e-11} {vdd_near-sw} {77*ui+2e-11} {vdd_near}
+ {78*ui-2e-11} {vdd_near} {78*ui+2e-11} {vdd_near-sw} {79*ui-2e-11} {vdd_near-sw} {79*ui+2e-11} {vdd_near}
+ {80*ui-2e-11} {vdd_near} {80*ui+2e-11} {vdd_near-sw} {82*ui-2e-11} {vdd_near-sw} {82*ui+2e-11} {vdd_near}
+ {83*ui-2e-11} {vdd_near} {83*ui+2e-11} {vdd_near-sw} {87*ui-2e-11} {vdd_near-sw} {87*ui+2e-11} {vdd_near}
+ {88*ui-2e-11} {vdd_near} {88*ui+2e-11} {vdd_near-sw} {90*ui-2e-11} {vdd_near-sw} {90*ui+2e-11} {vdd_near}
+ {93*ui-2e-11} {vdd_near} {93*ui+2e-11} {vdd_near-sw} {95*ui-2e-11} {vdd_near-sw} {95*ui+2e-11} {vdd_near}
+ {96*ui-2e-11} {vdd_near} {96*ui+2e-11} {vdd_near-sw} {97*ui-2e-11} {vdd_near-sw} {97*ui+2e-11} {vdd_near}
+ {99*ui-2e-11} {vdd_near} {99*ui+2e-11} {vdd_near-sw} {100*ui-2e-11} {vdd_near-sw} {100*ui+2e-11} {vdd_near}
+ {101*ui-2e-11} {vdd_near} {101*ui+2e-11} {vdd_near-sw} {104*ui-2e-11} {vdd_near-sw} {104*ui+2e-11} {vdd_near}
+ {105*ui-2e-11} {vdd_near} {105*ui+2e-11} {vdd_near-sw} {108*ui-2e-11} {vdd_near-sw} {108*ui+2e-11} {vdd_near}
+ {110*ui-2e-11} {vdd_near} {110*ui+2e-11} {vdd_near-sw} {112*ui-2e-11} {vdd_near-sw} {112*ui+2e-11} {vdd_near}
+ {114*ui-2e-11} {vdd_near} {114*ui+2e-11} {vdd_near-sw} {115*ui-2e-11} {vdd_near-sw} {115*ui+2e-11} {vdd_near}
+ {116*ui-2e-11} {vdd_near} {116*ui+2e-11} {vdd_near-sw} {117*ui-2e-11} {vdd_near-sw} {117*ui+2e-11} {vdd_near}
+ {118*ui-2e-11} {vdd_near} {118*ui+2e-11} {vdd_near-sw} {119*ui-2e-11} {vdd_near-sw} {119*ui+2e-11} {vdd_near}
+ {120*ui-2e-11} {vdd_near} {120*ui+2e-11} {vdd_near-sw})
