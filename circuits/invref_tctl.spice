* invref_tctl: test mode decoder from kit cells

.subckt invref_tctl vdd vss test sel en_i en_ib en_v en_vb

xu1 sel_b sel vdd vss sg13g2_inv_1

* current readout, TEST and not SEL
xu2 en_ib test sel_b vdd vss sg13g2_nand2_1
xu3 en_i en_ib vdd vss sg13g2_inv_1

* vbn readout, TEST and SEL
xu4 en_vb test sel vdd vss sg13g2_nand2_1
xu5 en_v en_vb vdd vss sg13g2_inv_1
.ends invref_tctl
