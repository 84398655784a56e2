# deskew: fixed delay longer than one UI allows

The plan puts the extra far-die clock delay into the deskew so that clock minus data is about 400 ps
at typ with the code near mid-range. With the CK1250r tree measured at about 90 ps to its leaves and
rx_amp and mcml_ckbuf nearly cancelling (25 ps and 16 ps), fclk_amp and deskew together should take
about 230 ps at code 0. They take 427 ps at typ (benches/deskew.sp, schematic), because the converter,
two starved nodes, the fast inverters between them and the output drivers each cost 40 to 100 ps in
this process. Clock minus data is then about 510 ps at code 0 and 670 ps at code 15, so no code
centres the clock at typ. Versions with fewer or lighter stages took 260 to 310 ps at typ, and
the one of them run at every corner missed both corner limits. This is not fixed.

In the lane's own deskew sweep (benches/rxtiming.sp, typ, schematic) the best code is the last one,
15, with the clock 77 ps before the eye centre at the first demux12, and the lane run at that code
measured 82 ps. Fixed cap_cmim of about 17 steps on the two starved nodes of each chain moved the best
code to 5, but the sweep's range from code 0 to 15 fell from 157 to 112 ps, below the 120 ps limit;
with about 8 steps the deskew bench gave 136 ps of range at typ and the best code was again 15. The
fixed caps were therefore left out, and the typ sampling offset stays open.

Each data lane now carries a replica of the far clock path (rx_replica), with a deskew copy held at
code 8, so the fixed delay is matched instead of trimmed. The centring bench (benches/farclk.sp,
schematic) chooses codes 4 to 7 at full speed and 6 to 10 at half speed over the five corners, with
the clock within 7 ps of the eye centre.
