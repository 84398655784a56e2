* written by benches/gen_bench_bits.py for benches/mux2.sp, do not edit
vd1p d1p_src 0 pwl(
+ 0p {vdd-0.55} 2580p {vdd-0.55} 2620p {vdd} 3380p {vdd} 3420p {vdd-0.55} 4980p {vdd-0.55}
+ 5020p {vdd} 5780p {vdd} 5820p {vdd-0.55} 7380p {vdd-0.55} 7420p {vdd} 8980p {vdd}
+ 9020p {vdd-0.55} 9780p {vdd-0.55} 9820p {vdd} 11380p {vdd} 11420p {vdd-0.55} 12180p {vdd-0.55}
+ 12220p {vdd} 12980p {vdd} 13020p {vdd-0.55} 13780p {vdd-0.55} 13820p {vdd} 15380p {vdd}
+ 15420p {vdd-0.55} 16180p {vdd-0.55} 16220p {vdd} 19380p {vdd} 19420p {vdd-0.55} 20180p {vdd-0.55}
+ 20220p {vdd} 21780p {vdd} 21820p {vdd-0.55} 24180p {vdd-0.55} 24220p {vdd} 25780p {vdd}
+ 25820p {vdd-0.55} 26580p {vdd-0.55} 26620p {vdd} 27380p {vdd} 27420p {vdd-0.55} 28980p {vdd-0.55}
+ 29020p {vdd} 29780p {vdd} 29820p {vdd-0.55} 30580p {vdd-0.55} 30620p {vdd} 32980p {vdd}
+ 33020p {vdd-0.55} 33780p {vdd-0.55} 33820p {vdd} 36180p {vdd} 36220p {vdd-0.55} 37780p {vdd-0.55}
+ 37820p {vdd} 39380p {vdd} 39420p {vdd-0.55} 40980p {vdd-0.55} 41020p {vdd} 41780p {vdd}
+ 41820p {vdd-0.55} 42580p {vdd-0.55} 42620p {vdd} 43380p {vdd} 43420p {vdd-0.55} 44180p {vdd-0.55}
+ 44220p {vdd} 44980p {vdd} 45020p {vdd-0.55} 45780p {vdd-0.55} 45820p {vdd} 51380p {vdd}
+ 51420p {vdd-0.55} 56180p {vdd-0.55} 56220p {vdd} 56980p {vdd} 57020p {vdd-0.55} 60980p {vdd-0.55}
+ 61020p {vdd} 62580p {vdd} 62620p {vdd-0.55})
vd1n d1n_src 0 pwl(
+ 0p {vdd} 2580p {vdd} 2620p {vdd-0.55} 3380p {vdd-0.55} 3420p {vdd} 4980p {vdd}
+ 5020p {vdd-0.55} 5780p {vdd-0.55} 5820p {vdd} 7380p {vdd} 7420p {vdd-0.55} 8980p {vdd-0.55}
+ 9020p {vdd} 9780p {vdd} 9820p {vdd-0.55} 11380p {vdd-0.55} 11420p {vdd} 12180p {vdd}
+ 12220p {vdd-0.55} 12980p {vdd-0.55} 13020p {vdd} 13780p {vdd} 13820p {vdd-0.55} 15380p {vdd-0.55}
+ 15420p {vdd} 16180p {vdd} 16220p {vdd-0.55} 19380p {vdd-0.55} 19420p {vdd} 20180p {vdd}
+ 20220p {vdd-0.55} 21780p {vdd-0.55} 21820p {vdd} 24180p {vdd} 24220p {vdd-0.55} 25780p {vdd-0.55}
+ 25820p {vdd} 26580p {vdd} 26620p {vdd-0.55} 27380p {vdd-0.55} 27420p {vdd} 28980p {vdd}
+ 29020p {vdd-0.55} 29780p {vdd-0.55} 29820p {vdd} 30580p {vdd} 30620p {vdd-0.55} 32980p {vdd-0.55}
+ 33020p {vdd} 33780p {vdd} 33820p {vdd-0.55} 36180p {vdd-0.55} 36220p {vdd} 37780p {vdd}
+ 37820p {vdd-0.55} 39380p {vdd-0.55} 39420p {vdd} 40980p {vdd} 41020p {vdd-0.55} 41780p {vdd-0.55}
+ 41820p {vdd} 42580p {vdd} 42620p {vdd-0.55} 43380p {vdd-0.55} 43420p {vdd} 44180p {vdd}
+ 44220p {vdd-0.55} 44980p {vdd-0.55} 45020p {vdd} 45780p {vdd} 45820p {vdd-0.55} 51380p {vdd-0.55}
+ 51420p {vdd} 56180p {vdd} 56220p {vdd-0.55} 56980p {vdd-0.55} 57020p {vdd} 60980p {vdd}
+ 61020p {vdd-0.55} 62580p {vdd-0.55} 62620p {vdd})
vd2p d2p_src 0 pwl(
+ 0p {vdd-0.55} 4980p {vdd-0.55} 5020p {vdd} 5780p {vdd} 5820p {vdd-0.55} 9780p {vdd-0.55}
+ 9820p {vdd} 11380p {vdd} 11420p {vdd-0.55} 14580p {vdd-0.55} 14620p {vdd} 15380p {vdd}
+ 15420p {vdd-0.55} 16180p {vdd-0.55} 16220p {vdd} 16980p {vdd} 17020p {vdd-0.55} 19380p {vdd-0.55}
+ 19420p {vdd} 22580p {vdd} 22620p {vdd-0.55} 24180p {vdd-0.55} 24220p {vdd} 24980p {vdd}
+ 25020p {vdd-0.55} 27380p {vdd-0.55} 27420p {vdd} 28180p {vdd} 28220p {vdd-0.55} 28980p {vdd-0.55}
+ 29020p {vdd} 30580p {vdd} 30620p {vdd-0.55} 32180p {vdd-0.55} 32220p {vdd} 34580p {vdd}
+ 34620p {vdd-0.55} 35380p {vdd-0.55} 35420p {vdd} 36180p {vdd} 36220p {vdd-0.55} 36980p {vdd-0.55}
+ 37020p {vdd} 37780p {vdd} 37820p {vdd-0.55} 39380p {vdd-0.55} 39420p {vdd} 43380p {vdd}
+ 43420p {vdd-0.55} 44180p {vdd-0.55} 44220p {vdd} 44980p {vdd} 45020p {vdd-0.55} 48180p {vdd-0.55}
+ 48220p {vdd} 50580p {vdd} 50620p {vdd-0.55} 52980p {vdd-0.55} 53020p {vdd} 53780p {vdd}
+ 53820p {vdd-0.55} 55380p {vdd-0.55} 55420p {vdd} 56180p {vdd} 56220p {vdd-0.55} 57780p {vdd-0.55}
+ 57820p {vdd} 59380p {vdd} 59420p {vdd-0.55} 60180p {vdd-0.55} 60220p {vdd} 61780p {vdd}
+ 61820p {vdd-0.55} 62580p {vdd-0.55} 62620p {vdd} 63380p {vdd} 63420p {vdd-0.55})
vd2n d2n_src 0 pwl(
+ 0p {vdd} 4980p {vdd} 5020p {vdd-0.55} 5780p {vdd-0.55} 5820p {vdd} 9780p {vdd}
+ 9820p {vdd-0.55} 11380p {vdd-0.55} 11420p {vdd} 14580p {vdd} 14620p {vdd-0.55} 15380p {vdd-0.55}
+ 15420p {vdd} 16180p {vdd} 16220p {vdd-0.55} 16980p {vdd-0.55} 17020p {vdd} 19380p {vdd}
+ 19420p {vdd-0.55} 22580p {vdd-0.55} 22620p {vdd} 24180p {vdd} 24220p {vdd-0.55} 24980p {vdd-0.55}
+ 25020p {vdd} 27380p {vdd} 27420p {vdd-0.55} 28180p {vdd-0.55} 28220p {vdd} 28980p {vdd}
+ 29020p {vdd-0.55} 30580p {vdd-0.55} 30620p {vdd} 32180p {vdd} 32220p {vdd-0.55} 34580p {vdd-0.55}
+ 34620p {vdd} 35380p {vdd} 35420p {vdd-0.55} 36180p {vdd-0.55} 36220p {vdd} 36980p {vdd}
+ 37020p {vdd-0.55} 37780p {vdd-0.55} 37820p {vdd} 39380p {vdd} 39420p {vdd-0.55} 43380p {vdd-0.55}
+ 43420p {vdd} 44180p {vdd} 44220p {vdd-0.55} 44980p {vdd-0.55} 45020p {vdd} 48180p {vdd}
+ 48220p {vdd-0.55} 50580p {vdd-0.55} 50620p {vdd} 52980p {vdd} 53020p {vdd-0.55} 53780p {vdd-0.55}
+ 53820p {vdd} 55380p {vdd} 55420p {vdd-0.55} 56180p {vdd-0.55} 56220p {vdd} 57780p {vdd}
+ 57820p {vdd-0.55} 59380p {vdd-0.55} 59420p {vdd} 60180p {vdd} 60220p {vdd-0.55} 61780p {vdd-0.55}
+ 61820p {vdd} 62580p {vdd} 62620p {vdd-0.55} 63380p {vdd-0.55} 63420p {vdd})
