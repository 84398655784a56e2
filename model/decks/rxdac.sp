* rx_amp offset trim tables, full speed and half-speed mode, its outputs unloaded
.include header.spice
.include cells.spice

vsup vdd 0 {vdd}
ven en 0 {vdd}
vhalf mode 0 0
bhalf half 0 v = {vdd}*v(mode)

* bias
iref iref 0 {50u*iref_scale}
rref iref 0 1meg
xbias iref en half vbn ib vdd 0 bias

* line at the pad, 50 ohm legs from the driver, at the line's common mode
vid drive 0 0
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

* trim code from one swept source, sign bit low
vcode code 0 0
bos0 os0 0 v={vdd}*(floor((v(code)+0.25)/1) - 2*floor((v(code)+0.25)/2))
bos1 os1 0 v={vdd}*(floor((v(code)+0.25)/2) - 2*floor((v(code)+0.25)/4))
bos2 os2 0 v={vdd}*(floor((v(code)+0.25)/4) - 2*floor((v(code)+0.25)/8))
bos3 os3 0 v={vdd}*(floor((v(code)+0.25)/8) - 2*floor((v(code)+0.25)/16))
bos4 os4 0 v={vdd}*floor((v(code)+0.25)/16)
vos5 os5 0 0
* The outputs carry no next stage. rx_replica's trip made Newton fail and fall back to gmin stepping
* at about a third of the codes, and the load moves the table by about 0.1 mV.
$INSTANCE xamp rx_amp IN_P=pad_p IN_N=pad_n OS0=os0 OS1=os1 OS2=os2 OS3=os3 OS4=os4 OS5=os5 Y_P=y_p Y_N=y_n EN?=en HALF=half VBN=vbn VDD=vdd VSS=0

* IB loaded as in rxamp.sp
$WITH rx_replica xibdiode ib ib vdd vdd sg13_lv_pmos w=1u l=0.25u
$WITHOUT rx_replica rib vdd ib 10k

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* every code in one sweep, so that the operating point is found once
dc vid -0.16 0.16 10m vcode 0 31 1
let out = v(y_p) - v(y_n)
wrdata rxdac.txt out v(code)

* half-speed mode, bias and amplifier
alter vhalf dc = 1
dc vid -0.16 0.16 10m vcode 0 31 1
let out = v(y_p) - v(y_n)
wrdata rxdac_half.txt out v(code)
rusage totcputime totiter traniter
.endc
.end
