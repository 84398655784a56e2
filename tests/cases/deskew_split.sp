forwarded-clock receiver and deskew, code sweep, near and far supplies split
.include $ROOT/cells/bias.spice
.include $ROOT/cells/pad_esd.spice
.include $ROOT/cells/fclk_amp.spice
.include $ROOT/cells/deskew.spice
.include $ROOT/cells/rx_ck1250tree.spice

* copy of benches/deskew.sp with the line's common mode taken from the near die's supply (vdd_near)
* and every block on the far die's (vdd), for the split-supply crossed corners of tools/crossed.py
.param vcm={vdd_near-0.15} va=0.075

vsup VDD 0 {vdd}
vss VSS 0 0
ven EN 0 {vdd}
vhalf HALF 0 0

* bias
iref IREF 0 {50u*iref_scale}
rref IREF 0 100k
xbias IREF EN HALF VBN IBDUMMY VDD VSS bias
xibload IBDUMMY IBDUMMY VDD VDD sg13_lv_pmos w=2u l=0.5u

* 1.25 GHz clock, 300 mVppd, 50 ps edges, 50 ohm legs as from the driver
* The clock starts high. From a balanced input the operating point can leave the deskew's cross-coupled
* chains midway, and a run that started there still read 2 ps off at slow two periods later.
vckp sp 0 PWL(0 {vcm+va} 25p {vcm+va} 375p {vcm+va} 425p {vcm-va} 775p {vcm-va} 825p {vcm+va} r=25p)
vckn sn 0 PWL(0 {vcm-va} 25p {vcm-va} 375p {vcm-va} 425p {vcm+va} 775p {vcm+va} 825p {vcm-va} r=25p)
rckp sp INP 50
rckn sn INN 50
xpadp INP VDD VSS pad_esd
xpadn INN VDD VSS pad_esd

* deskew current from the bias block, here a bench source
ib IB VSS {20u*iref_scale}
rib IB VSS 1meg

* deskew code, a binary count from 0 to 15 in one run, each code held 3.2 ns
* A code changes 900 ps after the last input edge it is measured on, when that edge has left the
* deskew at every corner. Its own edges come 1.9 ns after the change, because a change disturbs the
* delay for about 0.7 ns (with 1.6 ns holds the odd codes read 1 ps late at slow_cold).
vds0 DS0 0 PULSE(0 {vdd} 5.69n 20p 20p 3.18n 6.4n)
vds1 DS1 0 PULSE(0 {vdd} 8.89n 20p 20p 6.38n 12.8n)
vds2 DS2 0 PULSE(0 {vdd} 15.29n 20p 20p 12.78n 25.6n)
vds3 DS3 0 PULSE(0 {vdd} 28.09n 20p 20p 25.58n 51.2n)

xamp INP INN AP AN HALF VBN VDD VSS fclk_amp
xdsk AP AN DS0 DS1 DS2 DS3 IB YP YN EN VDD VSS deskew

* CK1250r tree, its leaves loaded with the demux and divider clock inputs
xtree YP YN L0P L0N L1P L1N L2P L2N L3P L3N L4P L4N L5P L5N L6P L6N L7P L7N DVP DVN HALF VBN VDD VSS rx_ck1250tree
cl0p L0P VSS 12f $ clock input and wire estimate
cl0n L0N VSS 12f $ clock input and wire estimate
cl1p L1P VSS 12f $ clock input and wire estimate
cl1n L1N VSS 12f $ clock input and wire estimate
cl2p L2P VSS 12f $ clock input and wire estimate
cl2n L2N VSS 12f $ clock input and wire estimate
cl3p L3P VSS 12f $ clock input and wire estimate
cl3n L3N VSS 12f $ clock input and wire estimate
cl4p L4P VSS 12f $ clock input and wire estimate
cl4n L4N VSS 12f $ clock input and wire estimate
cl5p L5P VSS 12f $ clock input and wire estimate
cl5n L5N VSS 12f $ clock input and wire estimate
cl6p L6P VSS 12f $ clock input and wire estimate
cl6n L6N VSS 12f $ clock input and wire estimate
cl7p L7P VSS 12f $ clock input and wire estimate
cl7n L7N VSS 12f $ clock input and wire estimate
cdvp DVP VSS 12f $ clock input and wire estimate
cdvn DVN VSS 12f $ clock input and wire estimate

.control
let supply = @vsup[dc]
let rise = vector(16)
let fall = vector(16)
let root = vector(3)
tran 4p 53.7n 0 10p
let vin = v(inp) - v(inn)
let vout = v(yp) - v(yn)

* each code's falling input edge at 4.4 ns + 3.2 ns * code and its rising edge 400 ps later
* The deskew's bias lines drift under the clock's kicks for about 5 ns from the start, most at high
* codes, so code 0 is measured after 4.4 ns and every later code follows its neighbour's settled
* state. Each delay must stay under one period (800 ps), or the output edge found belongs to the
* input edge before.
* td is 100 ps ahead of the falling edge, so that a time point cannot step over it
let code = 0
while code < 16
  let window = 4.3e-9 + 3.2e-9*code
  meas tran tinf when vin=0 fall=1 td=$&window
  meas tran tinr when vin=0 rise=1 td=$&window
  meas tran toutf when vout=0 fall=1 td=$&tinf
  meas tran toutr when vout=0 rise=1 td=$&tinr
  let rise[code] = toutr - tinr
  let fall[code] = toutf - tinf
  let code = code + 1
end
destroy all

* tree root at mid code: its tail current through the edges and the delay to a leaf
alter @vds0[pulse] = [ 0 0 0 20p 20p 1n 2n ]
alter @vds1[pulse] = [ 0 0 0 20p 20p 1n 2n ]
alter @vds2[pulse] = [ 0 0 0 20p 20p 1n 2n ]
alter @vds3[pulse] = [ $&supply $&supply 0 20p 20p 1n 2n ]
save inp inn yp yn l0p l0n @n.xtree.xroot.xtail.nsg13_lv_nmos[ids]
* this run keeps 4 ps steps, because the tail's dip is a minimum and reads smaller on coarser steps
tran 4p 2.8n
let itail = @n.xtree.xroot.xtail.nsg13_lv_nmos[ids]
meas tran tail_avg avg itail from=1.6n to=2.4n
meas tran tail_min min itail from=1.6n to=2.4n
* the deskew takes more than 200 ps and the tree less than 400 ps at every corner
meas tran tir when v(inp)=v(inn) rise=1 td=1.2n
meas tran tif when v(inp)=v(inn) fall=1 td=1.2n
let tdrise = tir + 200p
let tdfall = tif + 200p
meas tran tdr when v(yp)=v(yn) rise=1 td=$&tdrise
meas tran tdf when v(yp)=v(yn) fall=1 td=$&tdfall
meas tran tlr when v(l0p)=v(l0n) rise=1 td=$&tdr
meas tran tlf when v(l0p)=v(l0n) fall=1 td=$&tdf
let root[0] = 100*(1 - tail_min/tail_avg)
let root[1] = 0.5e12*(tlr - tdr + tlf - tdf)
let root[2] = 0.5e12*(tlr - tir + tlf - tif)
destroy all

let delay = 0.5e12*(rise + fall)
let step = delay[1,15] - delay[0,14]
let range_ps = delay[15] - delay[0]
let max_step_ps = vecmax(step)
let min_step_ps = vecmin(step)
let delay_code0_ps = delay[0]
let dcd_max_ps = 1e12*vecmax(abs(rise - fall))
let root_tail_dip_pct = root[0]
let tree_delay_ps = root[1]
let clock_delay_ps = root[2]
echo "range_ps = $&range_ps"
echo "max_step_ps = $&max_step_ps"
echo "min_step_ps = $&min_step_ps"
echo "delay_code0_ps = $&delay_code0_ps"
echo "dcd_max_ps = $&dcd_max_ps"
echo "root_tail_dip_pct = $&root_tail_dip_pct"
echo "tree_delay_ps = $&tree_delay_ps"
echo "clock_delay_ps = $&clock_delay_ps"

setplot new
let code = vector(16)
let delay_ps = delay
setscale code
set wr_vecnames
set wr_singlescale
wrdata deskew_table.txt delay_ps
.endc
.end
