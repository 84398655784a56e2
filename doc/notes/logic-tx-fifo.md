# Logic: the serialiser FIFO and its full test

tx_gearbox first tested full and empty through two-flop synchronisers in both directions. At every
wake the writer saw the read pointer two host words late, judged the four entries full after the
first few words, and dropped preamble words. The reader then ran dry once and sent a zero byte, which
moved every later word by eight bits, so the far die aligned on the preamble and then took every data
word wrong (8 of 8 lanes, every word, after each full-rate wake).

The host word clock and ck312 come from one reference, so the distance between the pointers is fixed
once the reader starts. The writer now never waits. The reader starts as soon as it sees one word
written, which leaves about two entries between the pointers, and it only flags an underflow (status
bit 8 on the near die) and never inserts a byte.
