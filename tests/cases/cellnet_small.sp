* small_cells -- kit cells of module small, written by ribit.cellnet
.subckt small_cells vdd vss clk rst_n d1 d0 q1 q0 flag
xc1 n10 d0 vdd vss sg13g2_inv_1
xcore_ff q0 nc_core_ff_q_n clk n10 rst_n vdd vss sg13g2_dfrbp_1
xc3 flag d1 vdd vdd vss sg13g2_nand2_1
xc4 q1 q0 vdd vss sg13g2_buf_1
.ends small_cells
