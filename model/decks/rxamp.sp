* rx_amp gain and noise into its next stage, code 0
.include header.spice
.include cells.spice

vsup vdd 0 {vdd}
ven en 0 {vdd}
vhalf half 0 0

* bias
iref iref 0 {50u*iref_scale}
rref iref 0 1meg
xbias iref en half vbn ib vdd 0 bias

* line at the pad, 50 ohm legs from the driver, at the line's common mode
vid drive 0 dc 0 ac 1
ecm_p line_p 0 vdd 0 1
ecm_n line_n 0 vdd 0 1
eline_p src_p line_p drive 0 0.5
eline_n src_n line_n drive 0 -0.5
vcm_p src_p cm_p 0.15
vcm_n src_n cm_n 0.15
rleg_p cm_p pad_p 50
rleg_n cm_n pad_n 50
xpad_p pad_p vdd 0 pad_esd
xpad_n pad_n vdd 0 pad_esd

* trim code 0
vcode code 0 0
bos0 os0 0 v={vdd}*(floor((v(code)+0.25)/1) - 2*floor((v(code)+0.25)/2))
bos1 os1 0 v={vdd}*(floor((v(code)+0.25)/2) - 2*floor((v(code)+0.25)/4))
bos2 os2 0 v={vdd}*(floor((v(code)+0.25)/4) - 2*floor((v(code)+0.25)/8))
bos3 os3 0 v={vdd}*(floor((v(code)+0.25)/8) - 2*floor((v(code)+0.25)/16))
bos4 os4 0 v={vdd}*floor((v(code)+0.25)/16)
vos5 os5 0 0
$INSTANCE xamp rx_amp IN_P=pad_p IN_N=pad_n OS0=os0 OS1=os1 OS2=os2 OS3=os3 OS4=os4 OS5=os5 Y_P=y_p Y_N=y_n EN?=en HALF=half VBN=vbn VDD=vdd VSS=0

* the next stage as the load: the data path's replica on the deskew's reference diode, or a demux12
* with its clock held
$WITH rx_replica $INSTANCE xload rx_replica A_P=y_p A_N=y_n IB=ib Y_P=rd_p Y_N=rd_n EN?=en HALF=half VBN=vbn VDD=vdd VSS=0
$WITH rx_replica xibdiode ib ib vdd vdd sg13_lv_pmos w=1u l=0.25u
$WITHOUT rx_replica rib vdd ib 10k
$WITHOUT rx_replica vckh ckh 0 {vdd}
$WITHOUT rx_replica vckl ckl 0 {vdd-0.55}
$WITHOUT rx_replica rckp ckh ck_p 458
$WITHOUT rx_replica rckn ckl ck_n 458
$WITHOUT rx_replica xload y_p y_n ck_p ck_n qe_p qe_n qo_p qo_n half vbn vdd 0 demux12

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* gain at balance from the small-signal slope, code 0
op
let rest = v(y_p) - v(y_n)
echo "rest_v = $&rest"
ac lin 1 10meg 10meg
let dc_gain = mag(v(y_p) - v(y_n))
echo "rx_gain = $&dc_gain"

* output noise up to 20 GHz; the pad-referred figure divides it by the gain
noise v(y_p, y_n) vid dec 20 1meg 20g
setplot noise2
echo "onoise_total_v = $&onoise_total"
rusage totcputime totiter traniter
.endc
.end
