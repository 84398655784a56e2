rtl/spalatch_pkg.sv
rtl/prbs_gen.sv
rtl/prbs_check.sv
rtl/tx_gearbox.sv
rtl/rx_gearbox.sv
rtl/offset_cal.sv
rtl/deskew_search.sv
rtl/train_seq.sv
rtl/mode_ctrl.sv
rtl/regs.sv
rtl/near_top.sv
rtl/far_top.sv
