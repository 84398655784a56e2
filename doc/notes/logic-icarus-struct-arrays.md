# Logic: Icarus stops on a member of a struct array

The first build of the sequential deskew search kept each side's window as an unpacked array of a
packed struct (`window_t found [2]`) and read members such as `found[0].lowest`. Verilator and Yosys
took it, but Icarus 13 aborted while elaborating the reset test ("failed assertion
base_index.size()+1 == net->packed_dimensions()" in elab_expr.cc), so `make logic` stopped before its
first case. A member of a plain struct variable elaborates, so each side's window is now its own
variable (found_above, found_below, best_above, best_below, walk_above, walk_below).
