Spalatch interposer channel, loss and crosstalk at 1.25 GHz

.include $ROOT/channel/channel.spice

* channel with the bump and ESD capacitance at every pad
.subckt link A1N_P A1N_N VN_P VN_N A2N_P A2N_N CKN_P CKN_N A1F_P A1F_N VF_P VF_N A2F_P A2F_N CKF_P CKF_N
Xchannel A1N_P A1N_N VN_P VN_N A2N_P A2N_N CKN_P CKN_N A1F_P A1F_N VF_P VF_N A2F_P A2F_N CKF_P CKF_N 0 channel
Cn1 A1N_P 0 120f
Cn2 A1N_N 0 120f
Cn3 VN_P 0 120f
Cn4 VN_N 0 120f
Cn5 A2N_P 0 120f
Cn6 A2N_N 0 120f
Cn7 CKN_P 0 120f
Cn8 CKN_N 0 120f
Cf1 A1F_P 0 120f
Cf2 A1F_N 0 120f
Cf3 VF_P 0 120f
Cf4 VF_N 0 120f
Cf5 A2F_P 0 120f
Cf6 A2F_N 0 120f
Cf7 CKF_P 0 120f
Cf8 CKF_N 0 120f
.ends link

* 50 ohm per leg, as the driver's rsil loads or a reference port
.subckt legs P1 P2 P3 P4 P5 P6 P7 P8 S1 S2 S3 S4 S5 S6 S7 S8
R1 P1 S1 50
R2 P2 S2 50
R3 P3 S3 50
R4 P4 S4 50
R5 P5 S5 50
R6 P6 S6 50
R7 P7 S7 50
R8 P8 S8 50
.ends legs

* reference: 100 ohm differential at both ends, 2 V differential EMF so that v(far) is S21
Vr_p r_s_p 0 dc 0 ac 1
Vr_n r_s_n 0 dc 0 ac 1 180
Xr_near r_a1n_p r_a1n_n r_vn_p r_vn_n r_a2n_p r_a2n_n r_ckn_p r_ckn_n 0 0 r_s_p r_s_n 0 0 0 0 legs
Xr r_a1n_p r_a1n_n r_vn_p r_vn_n r_a2n_p r_a2n_n r_ckn_p r_ckn_n r_a1f_p r_a1f_n r_vf_p r_vf_n r_a2f_p r_a2f_n r_ckf_p r_ckf_n link
Xr_far r_a1f_p r_a1f_n r_vf_p r_vf_n r_a2f_p r_a2f_n r_ckf_p r_ckf_n 0 0 0 0 0 0 0 0 legs

* victim differential, far end open
Vd_p d_s_p 0 dc 0 ac 0.5
Vd_n d_s_n 0 dc 0 ac 0.5 180
Xd_near d_a1n_p d_a1n_n d_vn_p d_vn_n d_a2n_p d_a2n_n d_ckn_p d_ckn_n 0 0 d_s_p d_s_n 0 0 0 0 legs
Xd d_a1n_p d_a1n_n d_vn_p d_vn_n d_a2n_p d_a2n_n d_ckn_p d_ckn_n d_a1f_p d_a1f_n d_vf_p d_vf_n d_a2f_p d_a2f_n d_ckf_p d_ckf_n link

* victim common mode, far end open
Vc_p c_s 0 dc 0 ac 1
Xc_near c_a1n_p c_a1n_n c_vn_p c_vn_n c_a2n_p c_a2n_n c_ckn_p c_ckn_n 0 0 c_s c_s 0 0 0 0 legs
Xc c_a1n_p c_a1n_n c_vn_p c_vn_n c_a2n_p c_a2n_n c_ckn_p c_ckn_n c_a1f_p c_a1f_n c_vf_p c_vf_n c_a2f_p c_a2f_n c_ckf_p c_ckf_n link

* aggressor 1
Va1_p a1_s_p 0 dc 0 ac 0.5
Va1_n a1_s_n 0 dc 0 ac 0.5 180
Xa1_near a1_a1n_p a1_a1n_n a1_vn_p a1_vn_n a1_a2n_p a1_a2n_n a1_ckn_p a1_ckn_n a1_s_p a1_s_n 0 0 0 0 0 0 legs
Xa1 a1_a1n_p a1_a1n_n a1_vn_p a1_vn_n a1_a2n_p a1_a2n_n a1_ckn_p a1_ckn_n a1_a1f_p a1_a1f_n a1_vf_p a1_vf_n a1_a2f_p a1_a2f_n a1_ckf_p a1_ckf_n link

* aggressor 2
Va2_p a2_s_p 0 dc 0 ac 0.5
Va2_n a2_s_n 0 dc 0 ac 0.5 180
Xa2_near a2_a1n_p a2_a1n_n a2_vn_p a2_vn_n a2_a2n_p a2_a2n_n a2_ckn_p a2_ckn_n 0 0 0 0 a2_s_p a2_s_n 0 0 legs
Xa2 a2_a1n_p a2_a1n_n a2_vn_p a2_vn_n a2_a2n_p a2_a2n_n a2_ckn_p a2_ckn_n a2_a1f_p a2_a1f_n a2_vf_p a2_vf_n a2_a2f_p a2_a2f_n a2_ckf_p a2_ckf_n link

* forwarded clock
Vk_p k_s_p 0 dc 0 ac 0.5
Vk_n k_s_n 0 dc 0 ac 0.5 180
Xk_near k_a1n_p k_a1n_n k_vn_p k_vn_n k_a2n_p k_a2n_n k_ckn_p k_ckn_n 0 0 0 0 0 0 k_s_p k_s_n legs
Xk k_a1n_p k_a1n_n k_vn_p k_vn_n k_a2n_p k_a2n_n k_ckn_p k_ckn_n k_a1f_p k_a1f_n k_vf_p k_vf_n k_a2f_p k_a2f_n k_ckf_p k_ckf_n link

.control
ac dec 100 10meg 10g

* ratios to the driving pair's EMF
let loss = -db(v(r_vf_p) - v(r_vf_n))
let rx_gain = db(v(d_vf_p) - v(d_vf_n))
let cm_gain = db((v(c_vf_p) + v(c_vf_n)) / 2)
let cm_to_dm = db(v(c_vf_p) - v(c_vf_n))
let fext_a1 = db(v(a1_vf_p) - v(a1_vf_n))
let fext_a2 = db(v(a2_vf_p) - v(a2_vf_n))
let next_a1 = db(v(a1_vn_p) - v(a1_vn_n))
let next_a2 = db(v(a2_vn_p) - v(a2_vn_n))
let clk_neighbour = db(v(k_a2f_p) - v(k_a2f_n))
let clk_victim = db(v(k_vf_p) - v(k_vf_n))

meas ac loss_db find loss at=1.25e9
meas ac rx_gain_db find rx_gain at=1.25e9
meas ac cm_gain_db find cm_gain at=1.25e9
meas ac cm_to_dm_db find cm_to_dm at=1.25e9
meas ac fext_a1_db find fext_a1 at=1.25e9
meas ac fext_a2_db find fext_a2 at=1.25e9
meas ac next_a1_db find next_a1 at=1.25e9
meas ac next_a2_db find next_a2 at=1.25e9
meas ac clk_coupling_db find clk_neighbour at=1.25e9
meas ac clk_victim_db find clk_victim at=1.25e9

* worst side
let fext_db = fext_a2_db
if fext_a1_db > fext_a2_db
  let fext_db = fext_a1_db
end
let next_db = next_a2_db
if next_a1_db > next_a2_db
  let next_db = next_a1_db
end
print fext_db next_db
.endc

.end
