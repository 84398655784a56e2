rank-2 mcml_mux2 at full tail, PRBS7 at 2.5 Gb/s from rank-1 output stages into cml_predrv
.include $ROOT/cells/bias.spice
.include $ROOT/cells/mcml_latch.spice
.include $ROOT/cells/mcml_ckbuf.spice
.include $ROOT/cells/mcml_mux2.spice
.include $ROOT/cells/cml_predrv.spice
.include $ROOT/benches/mux2cell_bits.spice

vsup VDD 0 {vdd}
ven EN 0 {vdd}
vhalf HALF 0 0
vbal BAL 0 0

* bias
iref IREF 0 {50u*iref_scale}
rref IREF 0 100k
xbias IREF EN HALF VBN IB VDD 0 bias

* rest of the die's tails on VBN, without them the bias loop rings
vdie die_tails 0 0.3
xdie die_tails VBN 0 0 sg13_lv_nmos w=4u l=0.5u m=1000

* The rank-1 cell's output stage is its selector and loads with the clock parked on one half. The
* driven pair steers the tail, and the parked pair adds its drains to the output as in the lane.
.subckt rank1_out A_P A_N Y_P Y_N HALF VBN VDD VSS
xrsp VDD midp VSS rsil w=0.5u l=73.2u
xrsn VDD midn VSS rsil w=0.5u l=73.2u
xrmp midp Y_P VSS rsil w=0.5u l=60.3u
xrmn midn Y_N VSS rsil w=0.5u l=60.3u
xbyp VDD HALF midp VDD sg13_lv_pmos w=24u l=0.13u ng=6
xbyn VDD HALF midn VDD sg13_lv_pmos w=24u l=0.13u ng=6
xap Y_N A_P sa VSS sg13_lv_nmos w=16u l=0.13u ng=4
xan Y_P A_N sa VSS sg13_lv_nmos w=16u l=0.13u ng=4
xbp Y_N VDD sb VSS sg13_lv_nmos w=16u l=0.13u ng=4
xbn Y_P VDD sb VSS sg13_lv_nmos w=16u l=0.13u ng=4
xca sa VDD st VSS sg13_lv_nmos w=40u l=0.13u ng=10
xcb sb VSS st VSS sg13_lv_nmos w=40u l=0.13u ng=10
xt st gt VSS VSS sg13_lv_nmos w=4u l=0.5u m=12
xrg VBN gt VSS rsil w=0.5u l=73u
xcg gt VSS cap_cmim w=14u l=14u
.ends rank1_out

* The I clock reaches CK from a 16-unit leaf stage of tx_itree, 687 ohm a leg, over the left branch's
* wire, shared with three other lanes' clock inputs.
.subckt itree_leaf A_P A_N Y_P Y_N HALF VBN VDD VSS
xsegp VDD midp VSS rsil w=0.5u l={(12400/16-18)/13.46*1e-6}
xsegn VDD midn VSS rsil w=0.5u l={(12400/16-18)/13.46*1e-6}
xbyp VDD HALF midp VDD sg13_lv_pmos w=24u l=0.13u ng=4
xbyn VDD HALF midn VDD sg13_lv_pmos w=24u l=0.13u ng=4
xloadp midp out_n VSS rsil w=0.5u l={(9600/16-18)/13.46*1e-6}
xloadn midn out_p VSS rsil w=0.5u l={(9600/16-18)/13.46*1e-6}
xinp out_n A_P tail VSS sg13_lv_nmos w=16u l=0.13u ng=4
xinn out_p A_N tail VSS sg13_lv_nmos w=16u l=0.13u ng=4
xtail tail gt VSS VSS sg13_lv_nmos w=4u l=0.5u m=16
xrg VBN gt VSS rsil w=0.5u l=73u
xcg gt VSS cap_cmim w=16u l=16u

* branch wire
rw0p out_p lt0_p 6
rw0n out_n lt0_n 6
rw1p lt0_p Y_P 3
rw1n lt0_n Y_N 3
rw2p lt0_p l1_p 3
rw2n lt0_n l1_n 3
rw3p out_p lt1_p 6
rw3n out_n lt1_n 6
cwoutp out_p VSS 12f
cwoutn out_n VSS 12f
cwlt0p lt0_p VSS 13f
cwlt0n lt0_n VSS 13f
cwyp Y_P VSS 4f
cwyn Y_N VSS 4f
cwl1p l1_p VSS 4f
cwl1n l1_n VSS 4f
cwlt1p lt1_p VSS 21f $ with the two leaf stubs
cwlt1n lt1_n VSS 21f $ with the two leaf stubs

* clock inputs of the other lanes, lane 1 on its own leaf and lanes 2 and 3 lumped on theirs
xl1p VDD l1_p s1 VSS sg13_lv_nmos w=12u l=0.13u ng=3
xl1n VDD l1_n s1 VSS sg13_lv_nmos w=12u l=0.13u ng=3
xl1t s1 gt VSS VSS sg13_lv_nmos w=4u l=0.5u m=16
xl23p VDD lt1_p s23 VSS sg13_lv_nmos w=24u l=0.13u ng=6
xl23n VDD lt1_n s23 VSS sg13_lv_nmos w=24u l=0.13u ng=6
xl23t s23 gt VSS VSS sg13_lv_nmos w=4u l=0.5u m=32
.ends itree_leaf

* I clock at the leaf stage's input, 1.25 GHz, 0.55 V a leg, rising at 600 ps + k * 800 ps with
* 70 ps edges (10 to 90 %), as the tree root's loaded output gives them
bckp ckp_src 0 v = {vdd} - 0.275 + 0.275*tanh(4*sin(7.853982e9*(time + 200p)))/tanh(4)
bckn ckn_src 0 v = {vdd} - 0.275 - 0.275*tanh(4*sin(7.853982e9*(time + 200p)))/tanh(4)
xleaf ckp_src ckn_src CK_P CK_N HALF VBN VDD 0 itree_leaf

* D1 and D2 from rank-1 output stages, the data at their pairs 0.55 V a leg with 50 ps edges.
* d1_bit carries the even bits of PRBS7 and d2_bit the odd ones, each changing at 200 ps + k * 800 ps.
bd1p d1p_src 0 v = {vdd} - 0.55 + 0.55*v(d1_bit)
bd1n d1n_src 0 v = {vdd} - 0.55*v(d1_bit)
bd2p d2p_src 0 v = {vdd} - 0.55 + 0.55*v(d2_bit)
bd2n d2n_src 0 v = {vdd} - 0.55*v(d2_bit)
xrank1a d1p_src d1n_src D1_P D1_N HALF VBN VDD 0 rank1_out
xrank1b d2p_src d2n_src D2_P D2_N HALF VBN VDD 0 rank1_out
cwd1p D1_P 0 10f $ wire estimate, rank 1 to rank 2
cwd1n D1_N 0 10f $ wire estimate, rank 1 to rank 2
cwd2p D2_P 0 10f $ wire estimate, rank 1 to rank 2
cwd2n D2_N 0 10f $ wire estimate, rank 1 to rank 2

xdut D1_P D1_N D2_P D2_N CK_P CK_N Y_P Y_N HALF VBN VDD 0 mcml_mux2

* predriver load
cwyp Y_P 0 10f $ wire estimate
cwyn Y_N 0 10f $ wire estimate
xpre Y_P Y_N P_P P_N HALF BAL VBN VDD 0 cml_predrv
cdrvp P_P 0 40f $ driver input pair, estimate
cdrvn P_N 0 40f $ driver input pair, estimate

.control
save v(Y_P) v(Y_N) v(CK_P) v(CK_N) v(D1_P) v(D1_N) v(D2_P) v(D2_N)
tran 20p 61n
rusage all
let ydiff = v(Y_P) - v(Y_N)
meas tran output_swing_vppd pp ydiff from=5n to=61n
set wr_singlescale
set wr_vecnames
wrdata mux2cell_out.txt ydiff
wrdata mux2cell_nodes.txt v(CK_P) v(CK_N) v(D1_P) v(D1_N) v(D2_P) v(D2_N)
.endc
.end
