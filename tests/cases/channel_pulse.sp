Spalatch channel pulse, transient and ac of the same netlist

.include $ROOT/channel/channel.spice

* one 400 ps UI with 40 ps edges, 1 V differential EMF behind 50 ohm a leg
.subckt drive S_P S_N
Vp S_P 0 dc 0 ac 0.5 pulse(0 0.5 100p 40p 40p 360p 100n)
Vn S_N 0 dc 0 ac 0.5 180 pulse(0 -0.5 100p 40p 40p 360p 100n)
.ends drive

* channel with 50 ohm near-end legs and 120 fF at every pad, far end open
.subckt loaded A1S_P A1S_N VS_P VS_N A1F_P A1F_N VF_P VF_N
Xchannel a1n_p a1n_n vn_p vn_n a2n_p a2n_n ckn_p ckn_n A1F_P A1F_N VF_P VF_N a2f_p a2f_n ckf_p ckf_n 0 channel
R1 a1n_p A1S_P 50
R2 a1n_n A1S_N 50
R3 vn_p VS_P 50
R4 vn_n VS_N 50
R5 a2n_p 0 50
R6 a2n_n 0 50
R7 ckn_p 0 50
R8 ckn_n 0 50
Cn1 a1n_p 0 120f
Cn2 a1n_n 0 120f
Cn3 vn_p 0 120f
Cn4 vn_n 0 120f
Cn5 a2n_p 0 120f
Cn6 a2n_n 0 120f
Cn7 ckn_p 0 120f
Cn8 ckn_n 0 120f
Cf1 A1F_P 0 120f
Cf2 A1F_N 0 120f
Cf3 VF_P 0 120f
Cf4 VF_N 0 120f
Cf5 a2f_p 0 120f
Cf6 a2f_n 0 120f
Cf7 ckf_p 0 120f
Cf8 ckf_n 0 120f
.ends loaded

* victim driven
Xdrive_t t_s_p t_s_n drive
Xt 0 0 t_s_p t_s_n t_a1f_p t_a1f_n t_vf_p t_vf_n loaded

* aggressor 1 driven
Xdrive_x x_s_p x_s_n drive
Xx x_s_p x_s_n 0 0 x_a1f_p x_a1f_n x_vf_p x_vf_n loaded

.control
set wr_singlescale
set wr_vecnames
ac lin 1001 0 50g
let through = v(t_vf_p) - v(t_vf_n)
let fext = v(x_vf_p) - v(x_vf_n)
wrdata channel_ac.txt through fext
tran 0.5p 4n 0 0.5p
let through = v(t_vf_p) - v(t_vf_n)
let fext = v(x_vf_p) - v(x_vf_n)
wrdata channel_tran.txt through fext
.endc

.end
