* Generated from rtl/handover_seq.sv by `make seq` (synth/handover_seq.tcl, synth/write_spice.py).
* Do not edit. The cells are the kit's sky130_fd_sc_hd subcircuits, included by the deck.

.subckt handover_seq clk rst_n pg phi phib done vdd18 vss
xu0 drive_phase_late drive_phase done vss vss vdd18 vdd18 phib sky130_fd_sc_hd__nor3b_1
xu1 done vss vss vdd18 vdd18 n16 sky130_fd_sc_hd__clkinv_1
xu2 count_0_ count_1_ count_2_ vss vss vdd18 vdd18 n15 sky130_fd_sc_hd__nand3_1
xu3 count_4_ count_3_ vss vss vdd18 vdd18 n2 sky130_fd_sc_hd__nor2_1
xu4 count_5_ n2 vss vss vdd18 vdd18 n3 sky130_fd_sc_hd__nand2_1
xu5 n15 n3 n16 vss vss vdd18 vdd18 n4 sky130_fd_sc_hd__o21ai_0
xu6 count_4_ count_3_ count_5_ pg_sync vss vss vdd18 vdd18 n5 sky130_fd_sc_hd__or4_1
xu7 done n5 vss vss vdd18 vdd18 n6 sky130_fd_sc_hd__nor2_1
xu8 n16 n5 count_0_ vss vss vdd18 vdd18 n7 sky130_fd_sc_hd__a21oi_1
xu9 count_0_ n16 n7 vss vss vdd18 vdd18 n1 sky130_fd_sc_hd__a21oi_1
xu10 done count_1_ count_0_ vss vss vdd18 vdd18 n8 sky130_fd_sc_hd__and3b_1
xu11 done count_2_ count_1_ count_0_ vss vss vdd18 vdd18 n9 sky130_fd_sc_hd__and4b_1
xu12 count_3_ n9 vss vss vdd18 vdd18 n10 sky130_fd_sc_hd__nand2_1
xu13 count_4_ count_3_ n9 vss vss vdd18 vdd18 n11 sky130_fd_sc_hd__nand3_1
xu14 count_4_ n10 vss vss vdd18 vdd18 n0 sky130_fd_sc_hd__xnor2_1
xu15 count_3_ n9 vss vss vdd18 vdd18 n12 sky130_fd_sc_hd__nor2_1
xu16 count_3_ n9 n12 n6 vss vss vdd18 vdd18 n21 sky130_fd_sc_hd__a211oi_1
xu17 count_2_ n8 vss vss vdd18 vdd18 n13 sky130_fd_sc_hd__nor2_1
xu18 n6 n9 n13 vss vss vdd18 vdd18 n20 sky130_fd_sc_hd__nor3_1
xu19 count_0_ n16 count_1_ vss vss vdd18 vdd18 n14 sky130_fd_sc_hd__a21oi_1
xu20 n6 n8 n14 vss vss vdd18 vdd18 n19 sky130_fd_sc_hd__nor3_1
xu21 drive_phase done vss vss vdd18 vdd18 n18 sky130_fd_sc_hd__xor2_1
xu22 count_5_ n11 vss vss vdd18 vdd18 n17 sky130_fd_sc_hd__xnor2_1
xu23 clk n4 rst_n vss vss vdd18 vdd18 done sky130_fd_sc_hd__dfrtp_1
xu24 clk drive_phase rst_n vss vss vdd18 vdd18 drive_phase_late sky130_fd_sc_hd__dfrtn_1
xu25 clk pg rst_n vss vss vdd18 vdd18 pg_meta sky130_fd_sc_hd__dfrtp_1
xu26 clk pg_meta rst_n vss vss vdd18 vdd18 pg_sync sky130_fd_sc_hd__dfrtp_1
xu27 clk n20 rst_n vss vss vdd18 vdd18 count_2_ sky130_fd_sc_hd__dfrtp_1
xu28 clk n1 rst_n vss vss vdd18 vdd18 count_0_ sky130_fd_sc_hd__dfrtp_1
xu29 clk n21 rst_n vss vss vdd18 vdd18 count_3_ sky130_fd_sc_hd__dfrtp_1
xu30 drive_phase_late drive_phase vss vss vdd18 vdd18 phi sky130_fd_sc_hd__and2_0
xu31 clk n19 rst_n vss vss vdd18 vdd18 count_1_ sky130_fd_sc_hd__dfrtp_1
xu32 clk n0 rst_n vss vss vdd18 vdd18 count_4_ sky130_fd_sc_hd__dfrtp_1
xu33 clk n18 rst_n vss vss vdd18 vdd18 drive_phase sky130_fd_sc_hd__dfrtp_1
xu34 clk n17 rst_n vss vss vdd18 vdd18 count_5_ sky130_fd_sc_hd__dfrtp_1

* wire load estimate, 1 fF a net plus 1 fF a sink
cw_clk clk vss 12f
cw_count_0_ count_0_ vss 7f
cw_count_1_ count_1_ vss 5f
cw_count_2_ count_2_ vss 4f
cw_count_3_ count_3_ vss 7f
cw_count_4_ count_4_ vss 5f
cw_count_5_ count_5_ vss 4f
cw_done done vss 7f
cw_drive_phase drive_phase vss 5f
cw_drive_phase_late drive_phase_late vss 3f
cw_n0 n0 vss 2f
cw_n1 n1 vss 2f
cw_n2 n2 vss 2f
cw_n3 n3 vss 2f
cw_n4 n4 vss 2f
cw_n5 n5 vss 3f
cw_n6 n6 vss 4f
cw_n7 n7 vss 2f
cw_n8 n8 vss 3f
cw_n9 n9 vss 6f
cw_n10 n10 vss 2f
cw_n11 n11 vss 2f
cw_n12 n12 vss 2f
cw_n13 n13 vss 2f
cw_n14 n14 vss 2f
cw_n15 n15 vss 2f
cw_n16 n16 vss 5f
cw_n17 n17 vss 2f
cw_n18 n18 vss 2f
cw_n19 n19 vss 2f
cw_n20 n20 vss 2f
cw_n21 n21 vss 2f
cw_pg pg vss 2f
cw_pg_meta pg_meta vss 2f
cw_pg_sync pg_sync vss 2f
cw_rst_n rst_n vss 12f
.ends handover_seq
