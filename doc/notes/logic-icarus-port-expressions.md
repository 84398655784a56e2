# Logic: Icarus drops enum compares in port connections

The first logic bench run sent only zeros. near_top connected the serialiser FIFO's write enable as
`.write_en(word_en && phase != PHASE_IDLE)`, and Icarus 13 evaluated that expression to x (phase is an
enum from the package), so the FIFO never took a word. Verilator and Yosys read the same line
correctly. Every expression with a phase compare that fed a port was moved into a named signal
(write_en and prbs7_enable in near_top, search_enable and realign_now in far_top).
