# cml_predrv: balance without touching the tail gate

BAL used to pull the predriver's tail gates to VSS along with shorting its outputs. Each release then
recharged the two tail gates and their 0.6 pF caps from VBN: the same driver bench on the first-lane
cells shows a dip of 55 mV at typ and 47 mV at slow. BAL now opens a wide NMOS switch between the
tail and the input pair, so both outputs rest at VDD, the driver's legs carry equal current, and the
tail gate stays on VBN. The switch drops about 12 mV at 1.2 mA. The line then shows at most 0.5 mV while
balanced, and VBN moves by 0.35 to 0.63 mV at the release over the five corners, which is the data
ripple of VBN in that bench (benches/driver.sp, bal_mv and vbn_dip_mv, schematic).
