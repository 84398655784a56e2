.subckt rx_ck625tree QA_P QA_N QB_P QB_N LA0_P LA0_N LA1_P LA1_N LA2_P LA2_N LA3_P LA3_N LA4_P LA4_N LA5_P LA5_N LA6_P LA6_N LA7_P LA7_N LB0_P LB0_N LB1_P LB1_N LB2_P LB2_N LB3_P LB3_N LB4_P LB4_N LB5_P LB5_N LB6_P LB6_N LB7_P LB7_N DIV_P DIV_N EN VDD VSS

* converters
xconva QA_P QA_N ya yba EN VDD VSS cml2cmos
xconvb QB_P QB_N yb ybb EN VDD VSS cml2cmos

* CK625r_a, true sense
xrootatn rat yba VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ drives two 120 um trunks and the branch inputs
xrootatp rat yba VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 $ twice the NMOS for equal edges
xblatn olat blat VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ drives the 240 um H and 4 leaf inputs
xblatp olat blat VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 $ twice the NMOS for equal edges
xbratn orat brat VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ drives the 240 um H and 4 leaf inputs
xbratp orat brat VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 $ twice the NMOS for equal edges
xleaf0atn LA0_P li0at VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf0atp LA0_P li0at VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf1atn LA1_P li1at VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf1atp LA1_P li1at VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf2atn LA2_P li2at VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf2atp LA2_P li2at VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf3atn LA3_P li3at VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf3atp LA3_P li3at VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf4atn LA4_P li4at VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf4atp LA4_P li4at VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf5atn LA5_P li5at VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf5atp LA5_P li5at VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf6atn LA6_P li6at VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf6atp LA6_P li6at VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf7atn LA7_P li7at VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf7atp LA7_P li7at VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges

* CK625r_a, complement
xrootacn rac ya VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ drives two 120 um trunks and the branch inputs
xrootacp rac ya VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 $ twice the NMOS for equal edges
xblacn olac blac VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ drives the 240 um H and 4 leaf inputs
xblacp olac blac VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 $ twice the NMOS for equal edges
xbracn orac brac VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ drives the 240 um H and 4 leaf inputs
xbracp orac brac VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 $ twice the NMOS for equal edges
xleaf0acn LA0_N li0ac VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf0acp LA0_N li0ac VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf1acn LA1_N li1ac VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf1acp LA1_N li1ac VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf2acn LA2_N li2ac VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf2acp LA2_N li2ac VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf3acn LA3_N li3ac VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf3acp LA3_N li3ac VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf4acn LA4_N li4ac VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf4acp LA4_N li4ac VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf5acn LA5_N li5ac VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf5acp LA5_N li5ac VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf6acn LA6_N li6ac VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf6acp LA6_N li6ac VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf7acn LA7_N li7ac VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf7acp LA7_N li7ac VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges

* CK625r_b, true sense
xrootbtn rbt ybb VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ drives two 120 um trunks and the branch inputs
xrootbtp rbt ybb VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 $ twice the NMOS for equal edges
xblbtn olbt blbt VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ drives the 240 um H and 4 leaf inputs
xblbtp olbt blbt VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 $ twice the NMOS for equal edges
xbrbtn orbt brbt VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ drives the 240 um H and 4 leaf inputs
xbrbtp orbt brbt VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 $ twice the NMOS for equal edges
xleaf0btn LB0_P li0bt VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf0btp LB0_P li0bt VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf1btn LB1_P li1bt VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf1btp LB1_P li1bt VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf2btn LB2_P li2bt VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf2btp LB2_P li2bt VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf3btn LB3_P li3bt VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf3btp LB3_P li3bt VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf4btn LB4_P li4bt VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf4btp LB4_P li4bt VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf5btn LB5_P li5bt VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf5btp LB5_P li5bt VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf6btn LB6_P li6bt VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf6btp LB6_P li6bt VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf7btn LB7_P li7bt VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf7btp LB7_P li7bt VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xdiv1btn dmbt dibt VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ stands in for a branch stage in delay
xdiv1btp dmbt dibt VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 $ twice the NMOS for equal edges
xdiv2btn DIV_P dmbt VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives the flip-flop clock pin
xdiv2btp DIV_P dmbt VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges

* CK625r_b, complement
xrootbcn rbc yb VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ drives two 120 um trunks and the branch inputs
xrootbcp rbc yb VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 $ twice the NMOS for equal edges
xblbcn olbc blbc VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ drives the 240 um H and 4 leaf inputs
xblbcp olbc blbc VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 $ twice the NMOS for equal edges
xbrbcn orbc brbc VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ drives the 240 um H and 4 leaf inputs
xbrbcp orbc brbc VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 $ twice the NMOS for equal edges
xleaf0bcn LB0_N li0bc VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf0bcp LB0_N li0bc VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf1bcn LB1_N li1bc VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf1bcp LB1_N li1bc VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf2bcn LB2_N li2bc VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf2bcp LB2_N li2bc VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf3bcn LB3_N li3bc VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf3bcp LB3_N li3bc VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf4bcn LB4_N li4bc VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf4bcp LB4_N li4bc VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf5bcn LB5_N li5bc VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf5bcp LB5_N li5bc VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf6bcn LB6_N li6bc VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf6bcp LB6_N li6bc VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xleaf7bcn LB7_N li7bc VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives one clock input and its stub
xleaf7bcp LB7_N li7bc VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
xdiv1bcn dmbc dibc VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ stands in for a branch stage in delay
xdiv1bcp dmbc dibc VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 $ twice the NMOS for equal edges
xdiv2bcn DIV_N dmbc VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives the flip-flop clock pin
xdiv2bcp DIV_N dmbc VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges

* wire
rw0 rat blat 12 $ wire estimate, 120 um
rw1 rat brat 12 $ wire estimate, 120 um
rw2 olat tl0at 6 $ wire estimate, 60 um
rw3 tl0at li0at 3 $ wire estimate, 30 um
rw4 tl0at li1at 3 $ wire estimate, 30 um
rw5 olat tl1at 6 $ wire estimate, 60 um
rw6 tl1at li2at 3 $ wire estimate, 30 um
rw7 tl1at li3at 3 $ wire estimate, 30 um
rw8 orat tr0at 6 $ wire estimate, 60 um
rw9 tr0at li4at 3 $ wire estimate, 30 um
rw10 tr0at li5at 3 $ wire estimate, 30 um
rw11 orat tr1at 6 $ wire estimate, 60 um
rw12 tr1at li6at 3 $ wire estimate, 30 um
rw13 tr1at li7at 3 $ wire estimate, 30 um
rw14 rbt dibt 2 $ wire estimate, 20 um
rw15 rac blac 12 $ wire estimate, 120 um
rw16 rac brac 12 $ wire estimate, 120 um
rw17 olac tl0ac 6 $ wire estimate, 60 um
rw18 tl0ac li0ac 3 $ wire estimate, 30 um
rw19 tl0ac li1ac 3 $ wire estimate, 30 um
rw20 olac tl1ac 6 $ wire estimate, 60 um
rw21 tl1ac li2ac 3 $ wire estimate, 30 um
rw22 tl1ac li3ac 3 $ wire estimate, 30 um
rw23 orac tr0ac 6 $ wire estimate, 60 um
rw24 tr0ac li4ac 3 $ wire estimate, 30 um
rw25 tr0ac li5ac 3 $ wire estimate, 30 um
rw26 orac tr1ac 6 $ wire estimate, 60 um
rw27 tr1ac li6ac 3 $ wire estimate, 30 um
rw28 tr1ac li7ac 3 $ wire estimate, 30 um
rw29 rbc dibc 2 $ wire estimate, 20 um
rw30 rbt blbt 12 $ wire estimate, 120 um
rw31 rbt brbt 12 $ wire estimate, 120 um
rw32 olbt tl0bt 6 $ wire estimate, 60 um
rw33 tl0bt li0bt 3 $ wire estimate, 30 um
rw34 tl0bt li1bt 3 $ wire estimate, 30 um
rw35 olbt tl1bt 6 $ wire estimate, 60 um
rw36 tl1bt li2bt 3 $ wire estimate, 30 um
rw37 tl1bt li3bt 3 $ wire estimate, 30 um
rw38 orbt tr0bt 6 $ wire estimate, 60 um
rw39 tr0bt li4bt 3 $ wire estimate, 30 um
rw40 tr0bt li5bt 3 $ wire estimate, 30 um
rw41 orbt tr1bt 6 $ wire estimate, 60 um
rw42 tr1bt li6bt 3 $ wire estimate, 30 um
rw43 tr1bt li7bt 3 $ wire estimate, 30 um
rw44 rbc blbc 12 $ wire estimate, 120 um
rw45 rbc brbc 12 $ wire estimate, 120 um
rw46 olbc tl0bc 6 $ wire estimate, 60 um
rw47 tl0bc li0bc 3 $ wire estimate, 30 um
rw48 tl0bc li1bc 3 $ wire estimate, 30 um
rw49 olbc tl1bc 6 $ wire estimate, 60 um
rw50 tl1bc li2bc 3 $ wire estimate, 30 um
rw51 tl1bc li3bc 3 $ wire estimate, 30 um
rw52 orbc tr0bc 6 $ wire estimate, 60 um
rw53 tr0bc li4bc 3 $ wire estimate, 30 um
rw54 tr0bc li5bc 3 $ wire estimate, 30 um
rw55 orbc tr1bc 6 $ wire estimate, 60 um
rw56 tr1bc li6bc 3 $ wire estimate, 30 um
rw57 tr1bc li7bc 3 $ wire estimate, 30 um
cw_yba yba VSS 10f $ wire estimate
cw_rat rat VSS 24f $ wire estimate
cw_blat blat VSS 13f $ wire estimate
cw_brat brat VSS 13f $ wire estimate
cw_olat olat VSS 12f $ wire estimate
cw_tl0at tl0at VSS 13f $ wire estimate
cw_li0at li0at VSS 4f $ wire estimate
cw_la0_p LA0_P VSS 4f $ wire estimate
cw_li1at li1at VSS 4f $ wire estimate
cw_la1_p LA1_P VSS 4f $ wire estimate
cw_tl1at tl1at VSS 13f $ wire estimate
cw_li2at li2at VSS 4f $ wire estimate
cw_la2_p LA2_P VSS 4f $ wire estimate
cw_li3at li3at VSS 4f $ wire estimate
cw_la3_p LA3_P VSS 4f $ wire estimate
cw_orat orat VSS 12f $ wire estimate
cw_tr0at tr0at VSS 13f $ wire estimate
cw_li4at li4at VSS 4f $ wire estimate
cw_la4_p LA4_P VSS 4f $ wire estimate
cw_li5at li5at VSS 4f $ wire estimate
cw_la5_p LA5_P VSS 4f $ wire estimate
cw_tr1at tr1at VSS 13f $ wire estimate
cw_li6at li6at VSS 4f $ wire estimate
cw_la6_p LA6_P VSS 4f $ wire estimate
cw_li7at li7at VSS 4f $ wire estimate
cw_la7_p LA7_P VSS 4f $ wire estimate
cw_dibt dibt VSS 3f $ wire estimate
cw_dmbt dmbt VSS 2f $ wire estimate
cw_div_p DIV_P VSS 10f $ wire estimate
cw_ya ya VSS 10f $ wire estimate
cw_rac rac VSS 24f $ wire estimate
cw_blac blac VSS 13f $ wire estimate
cw_brac brac VSS 13f $ wire estimate
cw_olac olac VSS 12f $ wire estimate
cw_tl0ac tl0ac VSS 13f $ wire estimate
cw_li0ac li0ac VSS 4f $ wire estimate
cw_la0_n LA0_N VSS 4f $ wire estimate
cw_li1ac li1ac VSS 4f $ wire estimate
cw_la1_n LA1_N VSS 4f $ wire estimate
cw_tl1ac tl1ac VSS 13f $ wire estimate
cw_li2ac li2ac VSS 4f $ wire estimate
cw_la2_n LA2_N VSS 4f $ wire estimate
cw_li3ac li3ac VSS 4f $ wire estimate
cw_la3_n LA3_N VSS 4f $ wire estimate
cw_orac orac VSS 12f $ wire estimate
cw_tr0ac tr0ac VSS 13f $ wire estimate
cw_li4ac li4ac VSS 4f $ wire estimate
cw_la4_n LA4_N VSS 4f $ wire estimate
cw_li5ac li5ac VSS 4f $ wire estimate
cw_la5_n LA5_N VSS 4f $ wire estimate
cw_tr1ac tr1ac VSS 13f $ wire estimate
cw_li6ac li6ac VSS 4f $ wire estimate
cw_la6_n LA6_N VSS 4f $ wire estimate
cw_li7ac li7ac VSS 4f $ wire estimate
cw_la7_n LA7_N VSS 4f $ wire estimate
cw_dibc dibc VSS 3f $ wire estimate
cw_dmbc dmbc VSS 2f $ wire estimate
cw_div_n DIV_N VSS 10f $ wire estimate
cw_ybb ybb VSS 10f $ wire estimate
cw_rbt rbt VSS 26f $ wire estimate
cw_blbt blbt VSS 13f $ wire estimate
cw_brbt brbt VSS 13f $ wire estimate
cw_olbt olbt VSS 12f $ wire estimate
cw_tl0bt tl0bt VSS 13f $ wire estimate
cw_li0bt li0bt VSS 4f $ wire estimate
cw_lb0_p LB0_P VSS 4f $ wire estimate
cw_li1bt li1bt VSS 4f $ wire estimate
cw_lb1_p LB1_P VSS 4f $ wire estimate
cw_tl1bt tl1bt VSS 13f $ wire estimate
cw_li2bt li2bt VSS 4f $ wire estimate
cw_lb2_p LB2_P VSS 4f $ wire estimate
cw_li3bt li3bt VSS 4f $ wire estimate
cw_lb3_p LB3_P VSS 4f $ wire estimate
cw_orbt orbt VSS 12f $ wire estimate
cw_tr0bt tr0bt VSS 13f $ wire estimate
cw_li4bt li4bt VSS 4f $ wire estimate
cw_lb4_p LB4_P VSS 4f $ wire estimate
cw_li5bt li5bt VSS 4f $ wire estimate
cw_lb5_p LB5_P VSS 4f $ wire estimate
cw_tr1bt tr1bt VSS 13f $ wire estimate
cw_li6bt li6bt VSS 4f $ wire estimate
cw_lb6_p LB6_P VSS 4f $ wire estimate
cw_li7bt li7bt VSS 4f $ wire estimate
cw_lb7_p LB7_P VSS 4f $ wire estimate
cw_yb yb VSS 10f $ wire estimate
cw_rbc rbc VSS 26f $ wire estimate
cw_blbc blbc VSS 13f $ wire estimate
cw_brbc brbc VSS 13f $ wire estimate
cw_olbc olbc VSS 12f $ wire estimate
cw_tl0bc tl0bc VSS 13f $ wire estimate
cw_li0bc li0bc VSS 4f $ wire estimate
cw_lb0_n LB0_N VSS 4f $ wire estimate
cw_li1bc li1bc VSS 4f $ wire estimate
cw_lb1_n LB1_N VSS 4f $ wire estimate
cw_tl1bc tl1bc VSS 13f $ wire estimate
cw_li2bc li2bc VSS 4f $ wire estimate
cw_lb2_n LB2_N VSS 4f $ wire estimate
cw_li3bc li3bc VSS 4f $ wire estimate
cw_lb3_n LB3_N VSS 4f $ wire estimate
cw_orbc orbc VSS 12f $ wire estimate
cw_tr0bc tr0bc VSS 13f $ wire estimate
cw_li4bc li4bc VSS 4f $ wire estimate
cw_lb4_n LB4_N VSS 4f $ wire estimate
cw_li5bc li5bc VSS 4f $ wire estimate
cw_lb5_n LB5_N VSS 4f $ wire estimate
cw_tr1bc tr1bc VSS 13f $ wire estimate
cw_li6bc li6bc VSS 4f $ wire estimate
cw_lb6_n LB6_N VSS 4f $ wire estimate
cw_li7bc li7bc VSS 4f $ wire estimate
cw_lb7_n LB7_N VSS 4f $ wire estimate
.ends rx_ck625tree
