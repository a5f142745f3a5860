module invref_tctl (en_i,
    en_ib,
    en_v,
    en_vb,
    sel,
    test);
 output en_i;
 output en_ib;
 output en_v;
 output en_vb;
 input sel;
 input test;

 wire net3;
 wire net4;
 wire net5;
 wire net6;
 wire net1;
 wire net2;

 sg13g2_nor2b_2 _0_ (.A(net1),
    .B_N(net2),
    .Y(net3));
 sg13g2_and2_1 _1_ (.A(net2),
    .B(net1),
    .X(net5));
 sg13g2_nand2_1 _2_ (.Y(net6),
    .A(net2),
    .B(net1));
 sg13g2_nand2b_1 _3_ (.Y(net4),
    .B(net2),
    .A_N(net1));
 sg13g2_buf_1 input1 (.A(sel),
    .X(net1));
 sg13g2_buf_1 input2 (.A(test),
    .X(net2));
 sg13g2_buf_1 output3 (.A(net3),
    .X(en_i));
 sg13g2_buf_1 output4 (.A(net4),
    .X(en_ib));
 sg13g2_buf_1 output5 (.A(net5),
    .X(en_v));
 sg13g2_buf_1 output6 (.A(net6),
    .X(en_vb));
endmodule
