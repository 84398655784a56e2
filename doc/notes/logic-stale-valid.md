# Logic: a stale valid word after each wake

After the first wakes into half rate every lane took one old data word and then flagged the new
preamble as an error. The far word clock stops with rx_valid high, so the first rising edge after the
restart presented the last word of the previous session as valid once more. EN low now clears
rx_valid without a clock, as it sets the realign flag.
