# deskew table in half-speed mode while fclk_amp still halves its own tail

After change C1 the bias block halves every unit's current at HALF = 1. fclk_amp, rx_ck1250tree,
rx_amp and deskew have not yet moved to the new ports, so fclk_amp and the tree still switch off half
of their tails as well, and run at a quarter of their full-rate current in half-speed mode. The
extraction's half-rate far-path run then gives an uneven deskew table (steps of 4 to 21 ps at typ,
schematic) and a longer clock path. The half-rate far-die figures are to be taken again when those
blocks follow C1.
