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

* input level, the trip point of a starved inverter
xmvp vmp IB VDD VDD sg13_lv_pmos w=2u l=0.5u  $ one finger of the reference, 20 uA
xmvip vm vm vmp VDD sg13_lv_pmos w=3.6u l=0.13u  $ same as the first stage
xmvin vm vm vmn VSS sg13_lv_nmos w=1.8u l=0.13u  $ same as the first stage
xmvn vmn vnb VSS VSS sg13_lv_nmos w=1u l=0.5u  $ one finger of the reference, 20 uA

* ac-coupled input
xccp A_P gp cap_cmim w=7u l=7u  $ 25 fF, ten times the stage gate
xccn A_N gn cap_cmim w=7u l=7u  $ 25 fF, ten times the stage gate
xmrp gp VDD vm VSS sg13_lv_nmos w=0.15u l=2u  $ bias resistor, corner near 30 MHz
xmrn gn VDD vm VSS sg13_lv_nmos w=0.15u l=2u  $ bias resistor, corner near 30 MHz

* P chain
xsapp vpap IB VDD VDD sg13_lv_pmos w=12u l=0.25u ng=12  $ 12 fingers of the reference, 240 uA
xiapp ap gp vpap VDD sg13_lv_pmos w=3.6u l=0.13u  $ passes the starve current with little drain load
xiapn ap gp vnap VSS sg13_lv_nmos w=1.8u l=0.13u  $ passes the starve current with little drain load
xsapn vnap vnb VSS VSS sg13_lv_nmos w=6u l=0.25u ng=12  $ 12 fingers of the reference, 240 uA
xmrpp rp ap VDD VDD sg13_lv_pmos w=1.2u l=0.13u  $ small gate on the slow node
xmrpn rp ap VSS VSS sg13_lv_nmos w=0.6u l=0.13u  $ small gate on the slow node
xsbpp vpbp IB VDD VDD sg13_lv_pmos w=12u l=0.25u ng=12  $ 12 fingers of the reference, 240 uA
xibpp bp rp vpbp VDD sg13_lv_pmos w=3.6u l=0.13u  $ passes the starve current with little drain load
xibpn bp rp vnbp VSS sg13_lv_nmos w=1.8u l=0.13u  $ passes the starve current with little drain load
xsbpn vnbp vnb VSS VSS sg13_lv_nmos w=6u l=0.25u ng=12  $ 12 fingers of the reference, 240 uA
xmopp op bp VDD VDD sg13_lv_pmos w=2u l=0.13u  $ small gate on the slow node
xmopn op bp VSS VSS sg13_lv_nmos w=1u l=0.13u  $ small gate on the slow node

* N chain
xsanp vpan IB VDD VDD sg13_lv_pmos w=12u l=0.25u ng=12  $ 12 fingers of the reference, 240 uA
xianp an gn vpan VDD sg13_lv_pmos w=3.6u l=0.13u  $ passes the starve current with little drain load
xiann an gn vnan VSS sg13_lv_nmos w=1.8u l=0.13u  $ passes the starve current with little drain load
xsann vnan vnb VSS VSS sg13_lv_nmos w=6u l=0.25u ng=12  $ 12 fingers of the reference, 240 uA
xmrnp rn an VDD VDD sg13_lv_pmos w=1.2u l=0.13u  $ small gate on the slow node
xmrnn rn an VSS VSS sg13_lv_nmos w=0.6u l=0.13u  $ small gate on the slow node
xsbnp vpbn IB VDD VDD sg13_lv_pmos w=12u l=0.25u ng=12  $ 12 fingers of the reference, 240 uA
xibnp bn rn vpbn VDD sg13_lv_pmos w=3.6u l=0.13u  $ passes the starve current with little drain load
xibnn bn rn vnbn VSS sg13_lv_nmos w=1.8u l=0.13u  $ passes the starve current with little drain load
xsbnn vnbn vnb VSS VSS sg13_lv_nmos w=6u l=0.25u ng=12  $ 12 fingers of the reference, 240 uA
xmonp on bn VDD VDD sg13_lv_pmos w=2u l=0.13u  $ small gate on the slow node
xmonn on bn VSS VSS sg13_lv_nmos w=1u l=0.13u  $ small gate on the slow node

* output drivers
xmdnp Y_N op VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2  $ drives the tree input and wire
xmdnn Y_N op VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2  $ drives the tree input and wire
xmdpp Y_P on VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2  $ drives the tree input and wire
xmdpn Y_P on VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2  $ drives the tree input and wire

* idle levels
xparkap ap enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ keeps the fast inverters out of crowbar
xparkan an enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ keeps the fast inverters out of crowbar
xparkbp bp enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ keeps the fast inverters out of crowbar
xparkbn bn enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ keeps the fast inverters out of crowbar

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

* thermometer, unit k = 4a + b is on for code >= k, that is h(a+1) or (h(a) and l(b))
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

* switched units, one switch each so that every unit loads its node alike
xcu1 ap u1 cap_cmim w=1.6u l=1.6u  $ one step
xsu1 u1 t1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small drain, so little of the unit is left when off
xcu2 an u2 cap_cmim w=1.6u l=1.6u  $ one step
xsu2 u2 t2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small drain, so little of the unit is left when off
xcu3 bp u3 cap_cmim w=1.6u l=1.6u  $ one step
xsu3 u3 t3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small drain, so little of the unit is left when off
xcu4 bn u4 cap_cmim w=1.6u l=1.6u  $ one step
xsu4 u4 h1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small drain, so little of the unit is left when off
xcu5 ap u5 cap_cmim w=1.6u l=1.6u  $ one step
xsu5 u5 t5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small drain, so little of the unit is left when off
xcu6 an u6 cap_cmim w=1.6u l=1.6u  $ one step
xsu6 u6 t6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small drain, so little of the unit is left when off
xcu7 bp u7 cap_cmim w=1.6u l=1.6u  $ one step
xsu7 u7 t7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small drain, so little of the unit is left when off
xcu8 bn u8 cap_cmim w=1.6u l=1.6u  $ one step
xsu8 u8 DS3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small drain, so little of the unit is left when off
xcu9 ap u9 cap_cmim w=1.6u l=1.6u  $ one step
xsu9 u9 t9 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small drain, so little of the unit is left when off
xcu10 an u10 cap_cmim w=1.6u l=1.6u  $ one step
xsu10 u10 t10 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small drain, so little of the unit is left when off
xcu11 bp u11 cap_cmim w=1.6u l=1.6u  $ one step
xsu11 u11 t11 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small drain, so little of the unit is left when off
xcu12 bn u12 cap_cmim w=1.6u l=1.6u  $ one step
xsu12 u12 h3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small drain, so little of the unit is left when off
xcu13 ap u13 cap_cmim w=1.6u l=1.6u  $ one step
xsu13 u13 t13 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small drain, so little of the unit is left when off
xcu14 an u14 cap_cmim w=1.6u l=1.6u  $ one step
xsu14 u14 t14 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small drain, so little of the unit is left when off
xcu15 bp u15 cap_cmim w=1.6u l=1.6u  $ one step
xsu15 u15 t15 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small drain, so little of the unit is left when off

* output wire to the tree
cwp Y_P VSS 10f  $ wire estimate
cwn Y_N VSS 10f  $ wire estimate

.ends deskew
