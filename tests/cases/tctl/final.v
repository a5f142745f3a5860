module invref_tctl (en,
    en_i,
    en_ib,
    en_v,
    en_vb,
    pd,
    pd_b,
    sel,
    test);
 input en;
 output en_i;
 output en_ib;
 output en_v;
 output en_vb;
 output pd;
 output pd_b;
 input sel;
 input test;

 wire _0_;
 wire net1;
 wire net4;
 wire net5;
 wire net6;
 wire net7;
 wire net8;
 wire net2;
 wire net3;

 sg13g2_inv_1 _1_ (.Y(net8),
    .A(net1));
 sg13g2_nand2_2 _2_ (.Y(_0_),
    .A(net1),
    .B(net3));
 sg13g2_nor2_1 _3_ (.A(net2),
    .B(_0_),
    .Y(net4));
 sg13g2_or2_1 _4_ (.X(net5),
    .B(_0_),
    .A(net2));
 sg13g2_nand3_1 _5_ (.B(net2),
    .C(net3),
    .A(net1),
    .Y(net7));
 sg13g2_inv_1 _6_ (.Y(net6),
    .A(net7));
 sg13g2_buf_1 input1 (.A(en),
    .X(net1));
 sg13g2_buf_1 input2 (.A(sel),
    .X(net2));
 sg13g2_buf_1 input3 (.A(test),
    .X(net3));
 sg13g2_buf_1 output4 (.A(net4),
    .X(en_i));
 sg13g2_buf_1 output5 (.A(net5),
    .X(en_ib));
 sg13g2_buf_1 output6 (.A(net6),
    .X(en_v));
 sg13g2_buf_1 output7 (.A(net7),
    .X(en_vb));
 sg13g2_buf_1 output8 (.A(net8),
    .X(pd));
 sg13g2_buf_1 output9 (.A(net1),
    .X(pd_b));
endmodule
