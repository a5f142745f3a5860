// invref_tctl, equal in logic, whose en_vb goes unknown with SEL unknown
module invref_tctl (
    input  logic test,
    input  logic sel,
    output logic en_i,
    output logic en_ib,
    output logic en_v,
    output logic en_vb
);

    assign en_i  = test & ~sel;
    assign en_v  = test & sel;
    assign en_ib = ~en_i;
    assign en_vb = ~(en_v ^ (sel ^ sel));

endmodule
