# des4to8: data-dependent sampling instant

In the first version the two clock phases were made from CK and CKB by one inverter each, with a weak cross-coupled pair between them. The sampling sweep in benches/des4to8.sp (typ, schematic) then missed a rising A that changed 34 ps before the CK edge but still caught a falling A that changed 22 ps after it. A transmission-gate latch passes a rising input through its PMOS and a falling input through its NMOS, and the two phases crossed about 50 ps apart because CK lags CKB. The cross-coupled pair is now as strong as the phase drivers, which narrows the window that A must avoid from about 56 ps to about 27 ps at typ. It costs 26 ps of CK-to-Q and about 30 uA.

The sweep has since left benches/des4to8.sp, which now drives des4to8 from the real second-stage
demux12 cells, converters and retiming latches and measures the margins at its internal sampling
phase instead (doc/notes/rx_retime-latches.md).

The sign-off rows now read each input against the window from the word clock's edge to the later of
the two phases' crossings, because a falling input is lost well before the phases cross at slow
(des4to8-word-clock-edge.md).
