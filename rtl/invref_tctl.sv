// Mode decoder of invref. EN low powers the macro down: pd and pd_b drive the
// bias and core switches, and every mux enable is off whatever TEST and SEL
// are. With EN high, TEST selects the test mode and SEL picks what ATEST shows,
// the tail-current copy (SEL low) or the vbn replica (SEL high), whose leg in
// the bias runs only while en_v is asserted.

module invref_tctl (
    input  logic en,
    input  logic test,
    input  logic sel,
    output logic en_i,
    output logic en_ib,
    output logic en_v,
    output logic en_vb,
    output logic pd,
    output logic pd_b
);

    assign en_i  = en & test & ~sel;
    assign en_v  = en & test & sel;
    assign en_ib = ~en_i;
    assign en_vb = ~en_v;
    assign pd    = ~en;
    assign pd_b  = en;

endmodule
