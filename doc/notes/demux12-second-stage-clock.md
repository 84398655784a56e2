# demux12 second stage on the wrong divider phase

QE changes after CK1250r rising, as does QA of mcml_div2, so the QE cell was first clocked from QB straight off the divider, which placed its sampling about 430 ps after each QE change. Once the rx_ck625tree converters and CMOS stages were put between the divider and the cells, that choice sampled QE only 49 ps after its change (setup) at typ. The tree adds close to half a 625 MHz period, so the QE cell must take tree a (from QA) and the QO cell tree b (from QB). benches/demux.sp then gives setup 327 to 624 ps and hold 128 to 458 ps over typ, slow and fast. The assignment depends on the tree delay, so it must be rechecked whenever the tree changes.

The word clock's divider now takes tree b's tap, because the converters' outputs are retimed onto
tree a and des4to8 must sample between the two groups of changes (doc/notes/des4to8-word-clock-edge.md).
The second-stage assignment is unchanged.
