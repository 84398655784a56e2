* written by benches/gen_bench_bits.py for benches/mux2half.sp, do not edit
vd1p d1p_src 0 pwl(
+ 0p {vdd-0.55} 5180p {vdd-0.55} 5220p {vdd} 6780p {vdd} 6820p {vdd-0.55} 9980p {vdd-0.55}
+ 10020p {vdd} 11580p {vdd} 11620p {vdd-0.55} 14780p {vdd-0.55} 14820p {vdd} 17980p {vdd}
+ 18020p {vdd-0.55} 19580p {vdd-0.55} 19620p {vdd} 22780p {vdd} 22820p {vdd-0.55} 24380p {vdd-0.55}
+ 24420p {vdd} 25980p {vdd} 26020p {vdd-0.55} 27580p {vdd-0.55} 27620p {vdd} 30780p {vdd}
+ 30820p {vdd-0.55} 32380p {vdd-0.55} 32420p {vdd} 38780p {vdd} 38820p {vdd-0.55} 40380p {vdd-0.55}
+ 40420p {vdd} 43580p {vdd} 43620p {vdd-0.55} 48380p {vdd-0.55} 48420p {vdd} 51580p {vdd}
+ 51620p {vdd-0.55} 53180p {vdd-0.55} 53220p {vdd} 54780p {vdd} 54820p {vdd-0.55} 57980p {vdd-0.55}
+ 58020p {vdd} 59580p {vdd} 59620p {vdd-0.55} 61180p {vdd-0.55} 61220p {vdd} 65980p {vdd}
+ 66020p {vdd-0.55} 67580p {vdd-0.55} 67620p {vdd} 72380p {vdd} 72420p {vdd-0.55} 75580p {vdd-0.55}
+ 75620p {vdd} 78780p {vdd} 78820p {vdd-0.55} 81980p {vdd-0.55} 82020p {vdd} 83580p {vdd}
+ 83620p {vdd-0.55} 85180p {vdd-0.55} 85220p {vdd} 86780p {vdd} 86820p {vdd-0.55} 88380p {vdd-0.55}
+ 88420p {vdd} 89980p {vdd} 90020p {vdd-0.55} 91580p {vdd-0.55} 91620p {vdd} 102780p {vdd}
+ 102820p {vdd-0.55} 112380p {vdd-0.55} 112420p {vdd} 113980p {vdd} 114020p {vdd-0.55} 121980p {vdd-0.55}
+ 122020p {vdd} 125180p {vdd} 125220p {vdd-0.55})
vd1n d1n_src 0 pwl(
+ 0p {vdd} 5180p {vdd} 5220p {vdd-0.55} 6780p {vdd-0.55} 6820p {vdd} 9980p {vdd}
+ 10020p {vdd-0.55} 11580p {vdd-0.55} 11620p {vdd} 14780p {vdd} 14820p {vdd-0.55} 17980p {vdd-0.55}
+ 18020p {vdd} 19580p {vdd} 19620p {vdd-0.55} 22780p {vdd-0.55} 22820p {vdd} 24380p {vdd}
+ 24420p {vdd-0.55} 25980p {vdd-0.55} 26020p {vdd} 27580p {vdd} 27620p {vdd-0.55} 30780p {vdd-0.55}
+ 30820p {vdd} 32380p {vdd} 32420p {vdd-0.55} 38780p {vdd-0.55} 38820p {vdd} 40380p {vdd}
+ 40420p {vdd-0.55} 43580p {vdd-0.55} 43620p {vdd} 48380p {vdd} 48420p {vdd-0.55} 51580p {vdd-0.55}
+ 51620p {vdd} 53180p {vdd} 53220p {vdd-0.55} 54780p {vdd-0.55} 54820p {vdd} 57980p {vdd}
+ 58020p {vdd-0.55} 59580p {vdd-0.55} 59620p {vdd} 61180p {vdd} 61220p {vdd-0.55} 65980p {vdd-0.55}
+ 66020p {vdd} 67580p {vdd} 67620p {vdd-0.55} 72380p {vdd-0.55} 72420p {vdd} 75580p {vdd}
+ 75620p {vdd-0.55} 78780p {vdd-0.55} 78820p {vdd} 81980p {vdd} 82020p {vdd-0.55} 83580p {vdd-0.55}
+ 83620p {vdd} 85180p {vdd} 85220p {vdd-0.55} 86780p {vdd-0.55} 86820p {vdd} 88380p {vdd}
+ 88420p {vdd-0.55} 89980p {vdd-0.55} 90020p {vdd} 91580p {vdd} 91620p {vdd-0.55} 102780p {vdd-0.55}
+ 102820p {vdd} 112380p {vdd} 112420p {vdd-0.55} 113980p {vdd-0.55} 114020p {vdd} 121980p {vdd}
+ 122020p {vdd-0.55} 125180p {vdd-0.55} 125220p {vdd})
vd2p d2p_src 0 pwl(
+ 0p {vdd-0.55} 9980p {vdd-0.55} 10020p {vdd} 11580p {vdd} 11620p {vdd-0.55} 19580p {vdd-0.55}
+ 19620p {vdd} 22780p {vdd} 22820p {vdd-0.55} 29180p {vdd-0.55} 29220p {vdd} 30780p {vdd}
+ 30820p {vdd-0.55} 32380p {vdd-0.55} 32420p {vdd} 33980p {vdd} 34020p {vdd-0.55} 38780p {vdd-0.55}
+ 38820p {vdd} 45180p {vdd} 45220p {vdd-0.55} 48380p {vdd-0.55} 48420p {vdd} 49980p {vdd}
+ 50020p {vdd-0.55} 54780p {vdd-0.55} 54820p {vdd} 56380p {vdd} 56420p {vdd-0.55} 57980p {vdd-0.55}
+ 58020p {vdd} 61180p {vdd} 61220p {vdd-0.55} 64380p {vdd-0.55} 64420p {vdd} 69180p {vdd}
+ 69220p {vdd-0.55} 70780p {vdd-0.55} 70820p {vdd} 72380p {vdd} 72420p {vdd-0.55} 73980p {vdd-0.55}
+ 74020p {vdd} 75580p {vdd} 75620p {vdd-0.55} 78780p {vdd-0.55} 78820p {vdd} 86780p {vdd}
+ 86820p {vdd-0.55} 88380p {vdd-0.55} 88420p {vdd} 89980p {vdd} 90020p {vdd-0.55} 96380p {vdd-0.55}
+ 96420p {vdd} 101180p {vdd} 101220p {vdd-0.55} 105980p {vdd-0.55} 106020p {vdd} 107580p {vdd}
+ 107620p {vdd-0.55} 110780p {vdd-0.55} 110820p {vdd} 112380p {vdd} 112420p {vdd-0.55} 115580p {vdd-0.55}
+ 115620p {vdd} 118780p {vdd} 118820p {vdd-0.55} 120380p {vdd-0.55} 120420p {vdd} 123580p {vdd}
+ 123620p {vdd-0.55} 125180p {vdd-0.55} 125220p {vdd} 126780p {vdd} 126820p {vdd-0.55})
vd2n d2n_src 0 pwl(
+ 0p {vdd} 9980p {vdd} 10020p {vdd-0.55} 11580p {vdd-0.55} 11620p {vdd} 19580p {vdd}
+ 19620p {vdd-0.55} 22780p {vdd-0.55} 22820p {vdd} 29180p {vdd} 29220p {vdd-0.55} 30780p {vdd-0.55}
+ 30820p {vdd} 32380p {vdd} 32420p {vdd-0.55} 33980p {vdd-0.55} 34020p {vdd} 38780p {vdd}
+ 38820p {vdd-0.55} 45180p {vdd-0.55} 45220p {vdd} 48380p {vdd} 48420p {vdd-0.55} 49980p {vdd-0.55}
+ 50020p {vdd} 54780p {vdd} 54820p {vdd-0.55} 56380p {vdd-0.55} 56420p {vdd} 57980p {vdd}
+ 58020p {vdd-0.55} 61180p {vdd-0.55} 61220p {vdd} 64380p {vdd} 64420p {vdd-0.55} 69180p {vdd-0.55}
+ 69220p {vdd} 70780p {vdd} 70820p {vdd-0.55} 72380p {vdd-0.55} 72420p {vdd} 73980p {vdd}
+ 74020p {vdd-0.55} 75580p {vdd-0.55} 75620p {vdd} 78780p {vdd} 78820p {vdd-0.55} 86780p {vdd-0.55}
+ 86820p {vdd} 88380p {vdd} 88420p {vdd-0.55} 89980p {vdd-0.55} 90020p {vdd} 96380p {vdd}
+ 96420p {vdd-0.55} 101180p {vdd-0.55} 101220p {vdd} 105980p {vdd} 106020p {vdd-0.55} 107580p {vdd-0.55}
+ 107620p {vdd} 110780p {vdd} 110820p {vdd-0.55} 112380p {vdd-0.55} 112420p {vdd} 115580p {vdd}
+ 115620p {vdd-0.55} 118780p {vdd-0.55} 118820p {vdd} 120380p {vdd} 120420p {vdd-0.55} 123580p {vdd-0.55}
+ 123620p {vdd} 125180p {vdd} 125220p {vdd-0.55} 126780p {vdd-0.55} 126820p {vdd})
