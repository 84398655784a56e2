.subckt rx_replica A_P A_N IB Y_P Y_N EN HALF VBN VDD VSS

.subckt rep_stage A_P A_N Y_P Y_N GATE HALF VDD VSS params: units=5 lseg=183u lload=141u wby=7.5u
xsegp VDD midp VSS rsil w=0.5u l={lseg} $ opened by HALF = 1 to double the load
xsegn VDD midn VSS rsil w=0.5u l={lseg} $ same as xsegp
xbyp VDD HALF midp VDD sg13_lv_pmos w={wby} l=0.13u ng=2 $ counted in the load
xbyn VDD HALF midn VDD sg13_lv_pmos w={wby} l=0.13u ng=2 $ same as xbyp
xloadp midp Y_N VSS rsil w=0.5u l={lload} $ with the bypass 11k/units for 0.55 V
xloadn midn Y_P VSS rsil w=0.5u l={lload} $ same as xloadp
xinp Y_N A_P tail VSS sg13_lv_nmos w={1e-6*units} l=0.13u $ 1 um per unit as in the tree
xinn Y_P A_N tail VSS sg13_lv_nmos w={1e-6*units} l=0.13u $ same as xinp
xtail tail GATE VSS VSS sg13_lv_nmos w=4u l=0.5u m={units} $ unit devices
.ends rep_stage

* enable
xmenp enb EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum logic
xmenn enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic

* deskew copy at a quarter of its currents
* IB is the deskew's own reference line, so this copy mirrors its gate and adds no diode to it.
xmpn vnb IB VDD VDD sg13_lv_pmos w=1u l=0.25u  $ 20 uA into the nmos reference, as in the deskew
xmnd vnb vnb VSS VSS sg13_lv_nmos w=0.5u l=0.25u  $ nmos reference diode
xmne vnb enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ parks the nmos bias in idle

* cml to cmos
xot1 tail1 vnb VSS VSS sg13_lv_nmos w=2.35u l=0.25u ng=4  $ 94 uA, over a quarter for the copy's larger share of parasitics
xoi1p d1p A_P tail1 VSS sg13_lv_nmos w=2u l=0.13u  $ a quarter of the deskew's
xoi1n d1n A_N tail1 VSS sg13_lv_nmos w=2u l=0.13u  $ a quarter of the deskew's
xod1p d1p d1p VDD VDD sg13_lv_pmos w=3u l=0.13u  $ mirror input
xod1n d1n d1n VDD VDD sg13_lv_pmos w=3u l=0.13u  $ mirror input
xou1p ap d1n VDD VDD sg13_lv_pmos w=3u l=0.13u  $ 1:1 pull-up
xou1n an d1p VDD VDD sg13_lv_pmos w=3u l=0.13u  $ 1:1 pull-up
xoc1p m1p d1p VDD VDD sg13_lv_pmos w=3u l=0.13u  $ 1:1 into the nmos mirror
xoc1n m1n d1n VDD VDD sg13_lv_pmos w=3u l=0.13u  $ 1:1 into the nmos mirror
xom1p m1p m1p VSS VSS sg13_lv_nmos w=1u l=0.13u  $ mirror input
xom1n m1n m1n VSS VSS sg13_lv_nmos w=1u l=0.13u  $ mirror input
xoo1p ap m1p VSS VSS sg13_lv_nmos w=1u l=0.13u  $ 1:1 pull-down
xoo1n an m1n VSS VSS sg13_lv_nmos w=1u l=0.13u  $ 1:1 pull-down

* P chain
xmrpp rp ap VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ a quarter of the deskew's
xmrpn rp ap VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ a quarter of the deskew's
xsbpp vpbp IB VDD VDD sg13_lv_pmos w=3.5u l=0.25u ng=3  $ 70 uA, as xot1
xibpp bp rp vpbp VDD sg13_lv_pmos w=0.9u l=0.13u  $ a quarter of the deskew's
xibpn bp rp vnbp VSS sg13_lv_nmos w=0.45u l=0.13u  $ a quarter of the deskew's
xsbpn vnbp vnb VSS VSS sg13_lv_nmos w=1.75u l=0.25u ng=3  $ 70 uA, as xot1
xmopp op bp VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ a quarter of the deskew's
xmopn op bp VSS VSS sg13_lv_nmos w=0.25u l=0.13u  $ a quarter of the deskew's

* N chain
xmrnp rn an VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ a quarter of the deskew's
xmrnn rn an VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ a quarter of the deskew's
xsbnp vpbn IB VDD VDD sg13_lv_pmos w=3.5u l=0.25u ng=3  $ 70 uA, as xot1
xibnp bn rn vpbn VDD sg13_lv_pmos w=0.9u l=0.13u  $ a quarter of the deskew's
xibnn bn rn vnbn VSS sg13_lv_nmos w=0.45u l=0.13u  $ a quarter of the deskew's
xsbnn vnbn vnb VSS VSS sg13_lv_nmos w=1.75u l=0.25u ng=3  $ 70 uA, as xot1
xmonp on bn VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ a quarter of the deskew's
xmonn on bn VSS VSS sg13_lv_nmos w=0.25u l=0.13u  $ a quarter of the deskew's

* cross coupling
xmxap rn rp VDD VDD sg13_lv_pmos w=0.15u l=0.13u  $ minimum, weak as in the deskew
xmxan rn rp VSS VSS sg13_lv_nmos w=0.15u l=0.26u  $ long, as weak against its driver as in the deskew
xmxbp rp rn VDD VDD sg13_lv_pmos w=0.15u l=0.13u  $ minimum, weak as in the deskew
xmxbn rp rn VSS VSS sg13_lv_nmos w=0.15u l=0.26u  $ long, as weak against its driver as in the deskew
xmxcp on op VDD VDD sg13_lv_pmos w=0.15u l=0.13u  $ minimum, weak as in the deskew
xmxcn on op VSS VSS sg13_lv_nmos w=0.15u l=0.26u  $ long, as weak against its driver as in the deskew
xmxdp op on VDD VDD sg13_lv_pmos w=0.15u l=0.13u  $ minimum, weak as in the deskew
xmxdn op on VSS VSS sg13_lv_nmos w=0.15u l=0.26u  $ long, as weak against its driver as in the deskew

* mid code: on each node one unit switched on and one off, a quarter of the deskew's eight
xcu1p ap u1p cap_cmim w=1.44u l=1.44u  $ mean of the deskew's units 1, 3, 5 and 7
xsu1p u1p VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ on, as the deskew's switch
xcu9p ap u9p cap_cmim w=1.515u l=1.515u  $ deskew unit
xsu9p u9p VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ off, as the deskew's switch
xcu1n an u1n cap_cmim w=1.44u l=1.44u  $ mean of the deskew's units 1, 3, 5 and 7
xsu1n u1n VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ on, as the deskew's switch
xcu9n an u9n cap_cmim w=1.515u l=1.515u  $ deskew unit
xsu9n u9n VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ off, as the deskew's switch
xcu2p bp u2p cap_cmim w=1.37u l=1.37u  $ mean of the deskew's units 2, 4, 6 and 8
xsu2p u2p VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ on, as the deskew's switch
xcu10p bp u10p cap_cmim w=1.40u l=1.40u  $ deskew unit
xsu10p u10p VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ off, as the deskew's switch
xcu2n bn u2n cap_cmim w=1.37u l=1.37u  $ mean of the deskew's units 2, 4, 6 and 8
xsu2n u2n VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ on, as the deskew's switch
xcu10n bn u10n cap_cmim w=1.40u l=1.40u  $ deskew unit
xsu10n u10n VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ off, as the deskew's switch

* idle levels
xparkap ap enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ as in the deskew
xparkan an EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ as in the deskew
xparkbp bp enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ as in the deskew
xparkbn bn EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ as in the deskew

* drivers and cml level
xmdnp dn op VDD VDD sg13_lv_pmos w=1.5u l=0.13u  $ a quarter of the deskew's
xmdnn dn op VSS VSS sg13_lv_nmos w=0.75u l=0.13u  $ a quarter of the deskew's
xmdpp dp on VDD VDD sg13_lv_pmos w=1.5u l=0.13u  $ a quarter of the deskew's
xmdpn dp on VSS VSS sg13_lv_nmos w=0.75u l=0.13u  $ a quarter of the deskew's
xrsp dp sp VSS rppd w=0.5u l=17.6u  $ four times the deskew's, contacts counted
xrsn dn sn VSS rppd w=0.5u l=17.6u  $ same as xrsp
xrpp topp sp VSS rppd w=0.5u l=13.6u  $ four times the deskew's, contacts counted
xrpn topn sn VSS rppd w=0.5u l=13.6u  $ same as xrpp
xtopp topp enb VDD VDD sg13_lv_pmos w=1u l=0.13u  $ a quarter of the deskew's
xtopn topn enb VDD VDD sg13_lv_pmos w=1u l=0.13u  $ same as xtopp
csp sp VSS 2.5f  $ wire estimate, a quarter of the deskew's
csn sn VSS 2.5f  $ wire estimate, a quarter of the deskew's

* tail bias
xrg VBN gate VSS rsil w=0.5u l=72u  $ 1 kohm, with xcg keeps data kicks off the shared line
xcg gate VSS cap_cmim w=8u l=8u  $ 100 fF

* tree root and branch copies, a fifth of the tree's 20 units
xroot sp sn rp_p rp_n gate HALF VDD VSS rep_stage units=4 lseg=229u lload=177u wby=6u
xbranch rp_p rp_n bp_p bp_n gate HALF VDD VSS rep_stage units=4 lseg=229u lload=177u wby=6u

* clock buffer copy, a quarter of mcml_ckbuf's units
* Its load is sized for the clock buffer's R C, so the swing is 0.33 V, which still steers the
* latches' data pairs fully.
xbuf bp_p bp_n Y_P Y_N gate HALF VDD VSS rep_stage units=6 lseg=85u lload=66u wby=12u
cwp Y_P VSS 10f  $ wire estimate to demux12
cwn Y_N VSS 10f  $ wire estimate to demux12

.ends rx_replica
