# deskew: fixed delay longer than one UI allows

The plan puts the extra far-die clock delay into the deskew so that clock minus data is about 400 ps
at typ with the code near mid-range. With the CK1250r tree measured at about 90 ps to its leaves and
rx_amp and mcml_ckbuf nearly cancelling (25 ps and 16 ps), fclk_amp and deskew together should take
about 230 ps at code 0. They take 427 ps at typ (benches/deskew.sp, schematic), because the converter,
two starved nodes, the fast inverters between them and the output drivers each cost 40 to 100 ps in
this process. Clock minus data is then about 510 ps at code 0 and 670 ps at code 15, so no code
centres the clock at typ. Versions with fewer or lighter stages took 260 to 310 ps at typ, and
the one of them run at every corner missed both corner limits. This is not fixed.
