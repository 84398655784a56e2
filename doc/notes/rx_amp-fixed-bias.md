# rx_amp on a fixed tail current

With the development bias (a diode-connected unit fed by 50 uA times iref_scale) the load drop did not track rsil. At slow (125 C) the output common mode fell to VDD - 0.35 V, so the swing was about 0.70 V instead of 0.55 V and the DAC step moved to 2.69 mV. With the bias block, which sets the unit current to 0.55 V over 11 kohm of rsil, the output common mode stays between VDD - 0.283 V and VDD - 0.295 V and the step between 2.50 and 2.74 mV over the five corners (benches/rxamp.sp, schematic). rx_amp must therefore be biased from the bias block, and a bench on a fixed current only holds at typ.
