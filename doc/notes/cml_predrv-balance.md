# cml_predrv: balance without touching the tail gate

BAL used to pull the predriver's tail gates to VSS along with shorting its outputs. Each release then
recharged the two tail gates and their 0.6 pF caps from VBN, which dipped the die's line by about
50 mV. BAL now opens a wide NMOS switch between the tail and the input pair, so both outputs rest at
VDD, the driver's legs carry equal current, and the tail gate stays on VBN. The switch drops about
20 mV at 2 mA. In benches/driver.sp the line shows under 0.4 mV while balanced and VBN moves by 0.9 to
2.1 mV at the release (vbn_dip_mv, typ, slow and slow_cold, schematic), which is the data ripple of
VBN in that bench.
