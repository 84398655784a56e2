.subckt deskew A_P A_N DS0 DS1 DS2 DS3 IB Y_P Y_N EN VDD VSS

* enable
xmenp enb EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum logic
xmenn enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic

* bias from IB
xmpd IB IB VDD VDD sg13_lv_pmos w=1u l=0.25u  $ reference diode, 20 uA
xmpe IB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ parks the pmos bias in idle
xmpn vnb IB VDD VDD sg13_lv_pmos w=1u l=0.25u  $ 20 uA into the nmos reference
xmnd vnb vnb VSS VSS sg13_lv_nmos w=0.5u l=0.25u  $ nmos reference diode
xmne vnb enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ parks the nmos bias in idle

* cml to cmos, both senses, starved by its tail
xot1 tail1 vnb VSS VSS sg13_lv_nmos w=8u l=0.25u ng=16  $ 16 fingers of the reference, 320 uA
xoi1p d1p A_P tail1 VSS sg13_lv_nmos w=8u l=0.13u ng=4  $ switches fully on a partly switched input
xoi1n d1n A_N tail1 VSS sg13_lv_nmos w=8u l=0.13u ng=4  $ switches fully on a partly switched input
xod1p d1p d1p VDD VDD sg13_lv_pmos w=12u l=0.13u  $ mirror input
xod1n d1n d1n VDD VDD sg13_lv_pmos w=12u l=0.13u  $ mirror input
xou1p ap d1n VDD VDD sg13_lv_pmos w=12u l=0.13u  $ 1:1 pull-up
xou1n an d1p VDD VDD sg13_lv_pmos w=12u l=0.13u  $ 1:1 pull-up
xoc1p m1p d1p VDD VDD sg13_lv_pmos w=12u l=0.13u  $ 1:1 into the nmos mirror
xoc1n m1n d1n VDD VDD sg13_lv_pmos w=12u l=0.13u  $ 1:1 into the nmos mirror
xom1p m1p m1p VSS VSS sg13_lv_nmos w=4u l=0.13u  $ mirror input
xom1n m1n m1n VSS VSS sg13_lv_nmos w=4u l=0.13u  $ mirror input
xoo1p ap m1p VSS VSS sg13_lv_nmos w=4u l=0.13u  $ 1:1 pull-down
xoo1n an m1n VSS VSS sg13_lv_nmos w=4u l=0.13u  $ 1:1 pull-down

* P chain
xmrpp rp ap VDD VDD sg13_lv_pmos w=1.2u l=0.13u  $ small gate on the slow node
xmrpn rp ap VSS VSS sg13_lv_nmos w=0.6u l=0.13u  $ small gate on the slow node
xsbpp vpbp IB VDD VDD sg13_lv_pmos w=12u l=0.25u ng=12  $ 12 fingers of the reference, 240 uA
xibpp bp rp vpbp VDD sg13_lv_pmos w=3.6u l=0.13u  $ passes the starve current with little drain load
xibpn bp rp vnbp VSS sg13_lv_nmos w=1.8u l=0.13u  $ passes the starve current with little drain load
xsbpn vnbp vnb VSS VSS sg13_lv_nmos w=6u l=0.25u ng=12  $ 12 fingers of the reference, 240 uA
xmopp op bp VDD VDD sg13_lv_pmos w=2u l=0.13u  $ small gate on the slow node
xmopn op bp VSS VSS sg13_lv_nmos w=1u l=0.13u  $ small gate on the slow node

* N chain
xmrnp rn an VDD VDD sg13_lv_pmos w=1.2u l=0.13u  $ small gate on the slow node
xmrnn rn an VSS VSS sg13_lv_nmos w=0.6u l=0.13u  $ small gate on the slow node
xsbnp vpbn IB VDD VDD sg13_lv_pmos w=12u l=0.25u ng=12  $ 12 fingers of the reference, 240 uA
xibnp bn rn vpbn VDD sg13_lv_pmos w=3.6u l=0.13u  $ passes the starve current with little drain load
xibnn bn rn vnbn VSS sg13_lv_nmos w=1.8u l=0.13u  $ passes the starve current with little drain load
xsbnn vnbn vnb VSS VSS sg13_lv_nmos w=6u l=0.25u ng=12  $ 12 fingers of the reference, 240 uA
xmonp on bn VDD VDD sg13_lv_pmos w=2u l=0.13u  $ small gate on the slow node
xmonn on bn VSS VSS sg13_lv_nmos w=1u l=0.13u  $ small gate on the slow node

* cross coupling
xmxap rn rp VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ weak, only aligns the two chains
xmxan rn rp VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ weak, only aligns the two chains
xmxbp rp rn VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ weak, only aligns the two chains
xmxbn rp rn VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ weak, only aligns the two chains
xmxcp on op VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ weak, only aligns the two chains
xmxcn on op VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ weak, only aligns the two chains
xmxdp op on VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ weak, only aligns the two chains
xmxdn op on VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ weak, only aligns the two chains

* output drivers
xmdnp dn op VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2  $ drives the level shifter and wire
xmdnn dn op VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2  $ drives the level shifter and wire
xmdpp dp on VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2  $ drives the level shifter and wire
xmdpn dp on VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2  $ drives the level shifter and wire

* cml output level
* A rail-to-rail input would starve the tree root's tail through the middle of each edge, so each
* output is a divider from VDD that maps the rails to the cml levels (VDD and VDD - 0.55 V).
xrsp dp Y_P VSS rppd w=0.5u l=4.2u  $ series leg, the divider ratio sets the swing
xrsn dn Y_N VSS rppd w=0.5u l=4.2u  $ same as xrsp
xrpp topp Y_P VSS rppd w=0.5u l=3.2u  $ top leg
xrpn topn Y_N VSS rppd w=0.5u l=3.2u  $ same as xrpp
xtopp topp enb VDD VDD sg13_lv_pmos w=4u l=0.13u  $ cuts the divider current in idle, one a leg so the legs do not meet
xtopn topn enb VDD VDD sg13_lv_pmos w=4u l=0.13u  $ same as xtopp

* idle levels
xparkap ap enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ keeps the fast inverters out of crowbar
xparkan an EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ the N chain idles high so the cross-coupled pairs agree
xparkbp bp enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ keeps the fast inverters out of crowbar
xparkbn bn EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ the N chain idles high so the cross-coupled pairs agree

* code decode
xmh1a h1bx DS2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum logic
xmh1b h1b DS3 h1bx VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum logic
xmh1c h1b DS2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic
xmh1d h1b DS3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic
xmh1ip h1 h1b VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum logic
xmh1in h1 h1b VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic
xmh3a h3b DS2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum logic
xmh3b h3b DS3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum logic
xmh3c h3b DS2 h3bx VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic
xmh3d h3bx DS3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic
xmh3ip h3 h3b VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum logic
xmh3in h3 h3b VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic
xml1a l1bx DS0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum logic
xml1b l1b DS1 l1bx VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum logic
xml1c l1b DS0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic
xml1d l1b DS1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic
xml3a l3b DS0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum logic
xml3b l3b DS1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum logic
xml3c l3b DS0 l3bx VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic
xml3d l3bx DS1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic
xmd1p d1b DS1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum logic
xmd1n d1b DS1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic
xmd3p d3b DS3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum logic
xmd3n d3b DS3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic

* thermometer
* Unit k = 4a + b is on for code >= k, which is h(a+1) or (h(a) and l(b)).
xmt1a t1 h1b VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum logic
xmt1b t1 l1b VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum logic
xmt1c t1 h1b t1x VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic
xmt1d t1x l1b VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic
xmt2a t2 h1b VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum logic
xmt2b t2 d1b VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum logic
xmt2c t2 h1b t2x VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic
xmt2d t2x d1b VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic
xmt3a t3 h1b VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum logic
xmt3b t3 l3b VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum logic
xmt3c t3 h1b t3x VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic
xmt3d t3x l3b VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic
xmt5a t5x h1b VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum logic
xmt5b t5 l1b t5x VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum logic
xmt5c t5 d3b VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum logic
xmt5d t5 d3b t5y VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic
xmt5e t5y h1b VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic
xmt5f t5y l1b VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic
xmt6a t6x h1b VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum logic
xmt6b t6 d1b t6x VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum logic
xmt6c t6 d3b VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum logic
xmt6d t6 d3b t6y VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic
xmt6e t6y h1b VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic
xmt6f t6y d1b VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic
xmt7a t7x h1b VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum logic
xmt7b t7 l3b t7x VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum logic
xmt7c t7 d3b VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum logic
xmt7d t7 d3b t7y VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic
xmt7e t7y h1b VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic
xmt7f t7y l3b VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic
xmt9a t9x d3b VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum logic
xmt9b t9 l1b t9x VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum logic
xmt9c t9 h3b VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum logic
xmt9d t9 h3b t9y VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic
xmt9e t9y d3b VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic
xmt9f t9y l1b VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic
xmt10a t10x d3b VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum logic
xmt10b t10 d1b t10x VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum logic
xmt10c t10 h3b VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum logic
xmt10d t10 h3b t10y VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic
xmt10e t10y d3b VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic
xmt10f t10y d1b VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic
xmt11a t11x d3b VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum logic
xmt11b t11 l3b t11x VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum logic
xmt11c t11 h3b VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum logic
xmt11d t11 h3b t11y VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic
xmt11e t11y d3b VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic
xmt11f t11y l3b VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic
xmt13a t13x h3b VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum logic
xmt13b t13 l1b t13x VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum logic
xmt13c t13 h3b VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic
xmt13d t13 l1b VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic
xmt14a t14x h3b VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum logic
xmt14b t14 d1b t14x VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum logic
xmt14c t14 h3b VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic
xmt14d t14 d1b VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic
xmt15a t15x h3b VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum logic
xmt15b t15 l3b t15x VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum logic
xmt15c t15 h3b VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic
xmt15d t15 l3b VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic

* switched units, a half step on each chain so that the chains stay aligned
* Each added unit moves the edge a little less than the one before, so the units grow with the code.
* A unit on the second node (bp, bn) moves the edge more than one of the same size on the first
* (ap, an), by 7 % at the first units and 17 % at the last, so the even units are smaller and grow
* more slowly.
xcu1p ap u1p cap_cmim w=1.395u l=1.395u  $ graded so that the later, lighter steps match the first
xsu1p u1p t1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small drain, so little of the unit is left when off
xcu1n an u1n cap_cmim w=1.395u l=1.395u  $ graded so that the later, lighter steps match the first
xsu1n u1n t1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small drain, so little of the unit is left when off
xcu2p bp u2p cap_cmim w=1.345u l=1.345u  $ graded as the odd units, less the second node's extra weight
xsu2p u2p t2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small drain, so little of the unit is left when off
xcu2n bn u2n cap_cmim w=1.345u l=1.345u  $ graded as the odd units, less the second node's extra weight
xsu2n u2n t2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small drain, so little of the unit is left when off
xcu3p ap u3p cap_cmim w=1.425u l=1.425u  $ graded so that the later, lighter steps match the first
xsu3p u3p t3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small drain, so little of the unit is left when off
xcu3n an u3n cap_cmim w=1.425u l=1.425u  $ graded so that the later, lighter steps match the first
xsu3n u3n t3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small drain, so little of the unit is left when off
xcu4p bp u4p cap_cmim w=1.365u l=1.365u  $ graded as the odd units, less the second node's extra weight
xsu4p u4p h1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small drain, so little of the unit is left when off
xcu4n bn u4n cap_cmim w=1.365u l=1.365u  $ graded as the odd units, less the second node's extra weight
xsu4n u4n h1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small drain, so little of the unit is left when off
xcu5p ap u5p cap_cmim w=1.460u l=1.460u  $ graded so that the later, lighter steps match the first
xsu5p u5p t5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small drain, so little of the unit is left when off
xcu5n an u5n cap_cmim w=1.460u l=1.460u  $ graded so that the later, lighter steps match the first
xsu5n u5n t5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small drain, so little of the unit is left when off
xcu6p bp u6p cap_cmim w=1.375u l=1.375u  $ graded as the odd units, less the second node's extra weight
xsu6p u6p t6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small drain, so little of the unit is left when off
xcu6n bn u6n cap_cmim w=1.375u l=1.375u  $ graded as the odd units, less the second node's extra weight
xsu6n u6n t6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small drain, so little of the unit is left when off
xcu7p ap u7p cap_cmim w=1.490u l=1.490u  $ graded so that the later, lighter steps match the first
xsu7p u7p t7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small drain, so little of the unit is left when off
xcu7n an u7n cap_cmim w=1.490u l=1.490u  $ graded so that the later, lighter steps match the first
xsu7n u7n t7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small drain, so little of the unit is left when off
xcu8p bp u8p cap_cmim w=1.385u l=1.385u  $ graded as the odd units, less the second node's extra weight
xsu8p u8p DS3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small drain, so little of the unit is left when off
xcu8n bn u8n cap_cmim w=1.385u l=1.385u  $ graded as the odd units, less the second node's extra weight
xsu8n u8n DS3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small drain, so little of the unit is left when off
xcu9p ap u9p cap_cmim w=1.515u l=1.515u  $ graded so that the later, lighter steps match the first
xsu9p u9p t9 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small drain, so little of the unit is left when off
xcu9n an u9n cap_cmim w=1.515u l=1.515u  $ graded so that the later, lighter steps match the first
xsu9n u9n t9 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small drain, so little of the unit is left when off
xcu10p bp u10p cap_cmim w=1.400u l=1.400u  $ graded as the odd units, less the second node's extra weight
xsu10p u10p t10 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small drain, so little of the unit is left when off
xcu10n bn u10n cap_cmim w=1.400u l=1.400u  $ graded as the odd units, less the second node's extra weight
xsu10n u10n t10 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small drain, so little of the unit is left when off
xcu11p ap u11p cap_cmim w=1.540u l=1.540u  $ graded so that the later, lighter steps match the first
xsu11p u11p t11 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small drain, so little of the unit is left when off
xcu11n an u11n cap_cmim w=1.540u l=1.540u  $ graded so that the later, lighter steps match the first
xsu11n u11n t11 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small drain, so little of the unit is left when off
xcu12p bp u12p cap_cmim w=1.415u l=1.415u  $ graded as the odd units, less the second node's extra weight
xsu12p u12p h3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small drain, so little of the unit is left when off
xcu12n bn u12n cap_cmim w=1.415u l=1.415u  $ graded as the odd units, less the second node's extra weight
xsu12n u12n h3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small drain, so little of the unit is left when off
xcu13p ap u13p cap_cmim w=1.580u l=1.580u  $ graded so that the later, lighter steps match the first
xsu13p u13p t13 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small drain, so little of the unit is left when off
xcu13n an u13n cap_cmim w=1.580u l=1.580u  $ graded so that the later, lighter steps match the first
xsu13n u13n t13 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small drain, so little of the unit is left when off
xcu14p bp u14p cap_cmim w=1.440u l=1.440u  $ graded as the odd units, less the second node's extra weight
xsu14p u14p t14 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small drain, so little of the unit is left when off
xcu14n bn u14n cap_cmim w=1.440u l=1.440u  $ graded as the odd units, less the second node's extra weight
xsu14n u14n t14 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small drain, so little of the unit is left when off
xcu15p ap u15p cap_cmim w=1.605u l=1.605u  $ graded so that the later, lighter steps match the first
xsu15p u15p t15 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small drain, so little of the unit is left when off
xcu15n an u15n cap_cmim w=1.605u l=1.605u  $ graded so that the later, lighter steps match the first
xsu15n u15n t15 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small drain, so little of the unit is left when off

* output wire to the tree
cwp Y_P VSS 10f  $ wire estimate
cwn Y_N VSS 10f  $ wire estimate

.ends deskew
