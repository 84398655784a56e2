* far die from the data legs and the first demux12 to des4to8, shared by benches/des4to8.sp and
* benches/des4to8_half.sp
* The deck sets HALF, t_reset and t_release and drives bits, CK_P, CK_N, DIV_P and DIV_N.

vsup VDD 0 {vdd}
vdes VDDS 0 {vdd}
vaux VDD_AUX 0 {vdd}
ven EN 0 {vdd}

* bias from the reference current
iref IREF 0 {50u*iref_scale}
rref IREF 0 1meg
Xbias IREF EN HALF VBN IB VDD 0 bias
rib VDD IB 10k

* rx_amp output, 0.55 V differential from 458 ohm legs
bline_p src_p 0 v={vdd}-0.275+0.275*v(bits)
bline_n src_n 0 v={vdd}-0.275-0.275*v(bits)
rleg_p src_p RA_P 458
rleg_n src_n RA_N 458
cra_p RA_P 0 20f $ rx_amp output and wire, estimate
cra_n RA_N 0 20f $ rx_amp output and wire, estimate

* divider, reset released while its clock is low
vrst RST 0 pwl(0 {vdd} {t_reset-50p} {vdd} {t_reset} 0)
Xdiv DIV_P DIV_N CKA_P CKA_N CKB_P CKB_N RST HALF VBN VDD 0 mcml_div2

* CMOS trees, leaf 0 of each to this lane, the other seven lanes as clock-input loads
Xtree CKA_P CKA_N CKB_P CKB_N
+ LA0_P LA0_N LA1_P LA1_N LA2_P LA2_N LA3_P LA3_N LA4_P LA4_N LA5_P LA5_N LA6_P LA6_N LA7_P LA7_N
+ LB0_P LB0_N LB1_P LB1_N LB2_P LB2_N LB3_P LB3_N LB4_P LB4_N LB5_P LB5_N LB6_P LB6_N LB7_P LB7_N
+ WD_P WD_N EN VDD 0 rx_ck625tree
Xleaf1 LA1_P LA1_N LB1_P LB1_N VBN VDD 0 ckload2 units=8
Xleaf2 LA2_P LA2_N LB2_P LB2_N VBN VDD 0 ckload2 units=8
Xleaf3 LA3_P LA3_N LB3_P LB3_N VBN VDD 0 ckload2 units=8
Xleaf4 LA4_P LA4_N LB4_P LB4_N VBN VDD 0 ckload2 units=8
Xleaf5 LA5_P LA5_N LB5_P LB5_N VBN VDD 0 ckload2 units=8
Xleaf6 LA6_P LA6_N LB6_P LB6_N VBN VDD 0 ckload2 units=8
Xleaf7 LA7_P LA7_N LB7_P LB7_N VBN VDD 0 ckload2 units=8

* word clock, tree b divided by a kit flip-flop, as in the lane
vrstb rstb_src 0 pwl(0 0 {t_release} 0 {t_release+100p} {vdd})
rrstb rstb_src RSTB 1k
Xword FCK FCKB WD_N FCKB RSTB VDD 0 sg13g2_dfrbp_1
cfck FCK 0 10f $ wire estimate
cfckb FCKB 0 5f $ wire estimate

* demux12 first and second stage
Xfirst RA_P RA_N CK_P CK_N QE_P QE_N QO_P QO_N HALF VBN VDD 0 demux12
Xfirst_hold QE_P QE_N QO_P QO_N 0 demux12_hold
Xsecond_e QE_P QE_N LA0_P LA0_N QEE_P QEE_N QEO_P QEO_N HALF VBN VDD 0 demux12 units=4 ckunits=8
Xsecond_e_hold QEE_P QEE_N QEO_P QEO_N 0 demux12_hold side=4.08u
Xsecond_o QO_P QO_N LB0_P LB0_N QOE_P QOE_N QOO_P QOO_N HALF VBN VDD 0 demux12 units=4 ckunits=8
Xsecond_o_hold QOE_P QOE_N QOO_P QOO_N 0 demux12_hold side=4.08u

* converters
Xconv0 QEE_P QEE_N S0 S0B EN VDD 0 cml2cmos
Xconv1 QEO_P QEO_N S1 S1B EN VDD 0 cml2cmos
Xconv2 QOE_P QOE_N S2 S2B EN VDD 0 cml2cmos
Xconv3 QOO_P QOO_N S3 S3B EN VDD 0 cml2cmos

* retiming flip-flops on CK625r_a, then des4to8 on the word clock from tree b
* At each des4to8 sampling edge R0, R2, R1 and R3 hold four consecutive bits in that order, so they go
* to A0 to A3 and register bit k is serial bit k, as in the lane.
Xretime S0 S1 S2 S3 LA0_P LA0_N R0 R1 R2 R3 VDDS 0 rx_retime
Xdes R0 R2 R1 R3 FCK FCKB Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDDS 0 des4to8
cwire_s0 S0 0 3f $ wire estimate, 15 um
cwire_s1 S1 0 3f $ wire estimate, 15 um
cwire_s2 S2 0 3f $ wire estimate, 15 um
cwire_s3 S3 0 3f $ wire estimate, 15 um
cwire_r0 R0 0 3f $ wire estimate, 15 um
cwire_r1 R1 0 3f $ wire estimate, 15 um
cwire_r2 R2 0 3f $ wire estimate, 15 um
cwire_r3 R3 0 3f $ wire estimate, 15 um

* far word register on the word clock, reset with the word flip-flop
xreg0 W0 W0B FCK Q0 RSTB VDD_AUX 0 sg13g2_dfrbp_1
xreg1 W1 W1B FCK Q1 RSTB VDD_AUX 0 sg13g2_dfrbp_1
xreg2 W2 W2B FCK Q2 RSTB VDD_AUX 0 sg13g2_dfrbp_1
xreg3 W3 W3B FCK Q3 RSTB VDD_AUX 0 sg13g2_dfrbp_1
xreg4 W4 W4B FCK Q4 RSTB VDD_AUX 0 sg13g2_dfrbp_1
xreg5 W5 W5B FCK Q5 RSTB VDD_AUX 0 sg13g2_dfrbp_1
xreg6 W6 W6B FCK Q6 RSTB VDD_AUX 0 sg13g2_dfrbp_1
xreg7 W7 W7B FCK Q7 RSTB VDD_AUX 0 sg13g2_dfrbp_1
