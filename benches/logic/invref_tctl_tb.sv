// Self-checking testbench of invref_tctl, for the RTL and the final netlist
`timescale 1ns / 10ps

module invref_tctl_tb;

    localparam int STEP_NS = 10;

    logic test;
    logic sel;
    wire en_i;
    wire en_ib;
    wire en_v;
    wire en_vb;

    int failures = 0;
    int unknown_outputs = 0;
    int checks = 0;

    invref_tctl dut (
        .test (test),
        .sel  (sel),
        .en_i (en_i),
        .en_ib(en_ib),
        .en_v (en_v),
        .en_vb(en_vb)
    );

    // Expected {en_i, en_ib, en_v, en_vb} from the test-control table. TEST
    // low turns every gate off whatever SEL is, unknown or open included.
    function automatic logic [3:0] expected(logic test_level, logic sel_level);
        if (test_level === 1'b0) return 4'b0101;
        if (test_level === 1'b1 && sel_level === 1'b0) return 4'b1001;
        if (test_level === 1'b1 && sel_level === 1'b1) return 4'b0110;
        return 4'bxxxx;
    endfunction

    task automatic apply(logic test_level, logic sel_level, string what);
        logic [3:0] outputs;
        logic [3:0] wanted;
        test = test_level;
        sel  = sel_level;
        #STEP_NS;
        outputs = {en_i, en_ib, en_v, en_vb};
        wanted  = expected(test_level, sel_level);
        checks++;
        foreach (outputs[bit_index]) begin
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown_outputs++;
        end
        if (outputs !== wanted) begin
            failures++;
            $display("FAIL %s: TEST=%b SEL=%b gives en_i en_ib en_v en_vb = %b, expected %b",
                     what, test_level, sel_level, outputs, wanted);
        end
    endtask

    initial begin
        // reset: inputs from power-up, TEST held low while SEL is unknown or open
        #STEP_NS;
        apply(1'b0, 1'bx, "reset, SEL unknown");
        apply(1'b0, 1'bz, "reset, SEL open");
        apply(1'b0, 1'b0, "reset, SEL low");
        apply(1'b0, 1'b1, "reset, SEL high");
        apply(1'b0, 1'bx, "reset, SEL unknown again");
        apply(1'b1, 1'b0, "reset, copy");
        apply(1'b0, 1'bz, "reset, TEST falls as SEL opens");
        apply(1'b1, 1'b1, "reset, vbn");
        apply(1'b0, 1'bx, "reset, TEST falls as SEL goes unknown");

        // every sequence of three input states, so every change of one input
        // with the other high or low and every change of both is met
        for (int first = 0; first < 4; first++) begin
            for (int second = 0; second < 4; second++) begin
                for (int third = 0; third < 4; third++) begin
                    apply(first[1], first[0], $sformatf("sequence %0d%0d%0d, first", first, second, third));
                    apply(second[1], second[0], $sformatf("sequence %0d%0d%0d, second", first, second, third));
                    apply(third[1], third[0], $sformatf("sequence %0d%0d%0d, third", first, second, third));
                end
            end
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
