// Test-mode decoder of invref. TEST selects the test mode and SEL picks what
// ATEST shows: the tail-current copy (SEL low) or the vbn replica (SEL high).
// Each transmission gate of the test mux takes an enable and its complement,
// and with TEST low all four enables are off whatever SEL is.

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
    assign en_vb = ~en_v;

endmodule
