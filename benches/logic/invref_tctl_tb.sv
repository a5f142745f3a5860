// Self-checking testbench of invref_tctl, for the RTL and the final netlist
`timescale 1ns / 10ps

module invref_tctl_tb;

    localparam int STEP_NS = 10;

    logic en;
    logic test;
    logic sel;
    wire en_i;
    wire en_ib;
    wire en_v;
    wire en_vb;
    wire pd;
    wire pd_b;

    int failures = 0;
    int unknown_outputs = 0;
    int checks = 0;

    invref_tctl dut (
        .en   (en),
        .test (test),
        .sel  (sel),
        .en_i (en_i),
        .en_ib(en_ib),
        .en_v (en_v),
        .en_vb(en_vb),
        .pd   (pd),
        .pd_b (pd_b)
    );

    // Expected {en_i, en_ib, en_v, en_vb, pd, pd_b} from the mode table. EN
    // low turns every gate off whatever TEST and SEL are, unknown or open
    // included, and TEST low does the same whatever SEL is.
    function automatic logic [5:0] expected(logic en_level, logic test_level, logic sel_level);
        if (en_level === 1'b0) return 6'b010110;
        if (en_level !== 1'b1) return 6'bxxxxxx;
        if (test_level === 1'b0) return 6'b010101;
        if (test_level === 1'b1 && sel_level === 1'b0) return 6'b100101;
        if (test_level === 1'b1 && sel_level === 1'b1) return 6'b011001;
        return 6'bxxxxxx;
    endfunction

    task automatic apply(logic en_level, logic test_level, logic sel_level, string what);
        logic [5:0] outputs;
        logic [5:0] wanted;
        en   = en_level;
        test = test_level;
        sel  = sel_level;
        #STEP_NS;
        outputs = {en_i, en_ib, en_v, en_vb, pd, pd_b};
        wanted  = expected(en_level, test_level, sel_level);
        checks++;
        foreach (outputs[bit_index]) begin
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown_outputs++;
        end
        if (outputs !== wanted) begin
            failures++;
            $display("FAIL %s: EN=%b TEST=%b SEL=%b gives en_i en_ib en_v en_vb pd pd_b = %b, expected %b",
                     what, en_level, test_level, sel_level, outputs, wanted);
        end
    endtask

    // unknown, open, low and high
    logic levels[4] = '{1'bx, 1'bz, 1'b0, 1'b1};

    initial begin
        // power-up: EN low, TEST and SEL in every state including unknown and open
        #STEP_NS;
        foreach (levels[test_index]) begin
            foreach (levels[sel_index]) begin
                apply(1'b0, levels[test_index], levels[sel_index],
                      $sformatf("power-down, TEST=%b SEL=%b", levels[test_index], levels[sel_index]));
            end
        end

        // normal mode while SEL is unknown or open
        apply(1'b1, 1'b0, 1'bx, "normal, SEL unknown");
        apply(1'b1, 1'b0, 1'bz, "normal, SEL open");
        apply(1'b1, 1'b0, 1'b0, "normal, SEL low");
        apply(1'b1, 1'b0, 1'b1, "normal, SEL high");
        apply(1'b1, 1'b0, 1'bx, "normal, SEL unknown again");

        // test modes left as SEL goes unknown or open
        apply(1'b1, 1'b1, 1'b0, "copy");
        apply(1'b1, 1'b0, 1'bz, "TEST falls as SEL opens");
        apply(1'b1, 1'b1, 1'b1, "vbn");
        apply(1'b1, 1'b0, 1'bx, "TEST falls as SEL goes unknown");

        // EN changes with TEST high
        apply(1'b0, 1'b1, 1'b0, "power-down, TEST high, SEL low");
        apply(1'b1, 1'b1, 1'b0, "EN rises into the copy");
        apply(1'b0, 1'b1, 1'b0, "EN falls in the copy");
        apply(1'b0, 1'b1, 1'b1, "power-down, TEST and SEL high");
        apply(1'b1, 1'b1, 1'b1, "EN rises into vbn");
        apply(1'b0, 1'b1, 1'b1, "EN falls in vbn");
        apply(1'b1, 1'b1, 1'b0, "EN rises into the copy again");
        apply(1'b0, 1'b1, 1'bz, "EN falls as SEL opens");
        apply(1'b1, 1'b1, 1'b1, "EN rises into vbn again");
        apply(1'b0, 1'b1, 1'bx, "EN falls as SEL goes unknown");
        apply(1'b1, 1'b1, 1'b0, "EN rises into the copy a third time");
        apply(1'b0, 1'bz, 1'bz, "EN falls as TEST and SEL open");
        apply(1'b1, 1'b1, 1'b1, "EN rises into vbn a third time");
        apply(1'b0, 1'bx, 1'bx, "EN falls as TEST and SEL go unknown");

        // every sequence of three input states, so every change of one, two
        // or all three inputs is met from every state
        for (int first = 0; first < 8; first++) begin
            for (int second = 0; second < 8; second++) begin
                for (int third = 0; third < 8; third++) begin
                    apply(first[2], first[1], first[0],
                          $sformatf("sequence %0d%0d%0d, first", first, second, third));
                    apply(second[2], second[1], second[0],
                          $sformatf("sequence %0d%0d%0d, second", first, second, third));
                    apply(third[2], third[1], third[0],
                          $sformatf("sequence %0d%0d%0d, third", first, second, third));
                end
            end
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
