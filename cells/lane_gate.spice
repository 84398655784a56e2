.subckt lane_gate VBNI EN VBN VDD VSS

* enable
* The inverter runs from VDD, not from VBNI, because the bias block empties VBNI in idle and the
* pull-down must stay on while it is empty.
XMinvp ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u $ logic only
XMinvn ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ logic only

* switch
* Near 0.6 V at slow_cold both devices are weak, so each is wide enough to charge the lane's
* branch (about 11 pF with its local caps) within a few ns of the die's VBN.
XMpn VBNI EN VBN VSS sg13_lv_nmos w=128u l=0.13u ng=32 $ passes the branch at the low end of VBN
XMpp VBN ENB VBNI VBNI sg13_lv_pmos w=128u l=0.13u ng=32 $ passes the branch at the high end of VBN

* pull-down
XMoff VBN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u $ empties the branch in tens of ns
.ends lane_gate
