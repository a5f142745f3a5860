// invref_tctl with the SEL polarity swapped
module invref_tctl (
    input  logic test,
    input  logic sel,
    output logic en_i,
    output logic en_ib,
    output logic en_v,
    output logic en_vb
);

    assign en_i  = test & sel;
    assign en_v  = test & ~sel;
    assign en_ib = ~en_i;
    assign en_vb = ~en_v;

endmodule
