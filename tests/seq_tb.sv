// ==================================================================================================
// seq_tb.sv   Self-checking testbench of the test-mode sequencer
// ==================================================================================================

`timescale 1ns / 1ps

module seq_tb;

    localparam real TCK_PERIOD = 100.0;
    localparam real SETTLE     = 1.0;

    // ---- Reference model -------------------------------------------------------------------------

    // Index 0 is normal operation and 1 is state Z. Indices 2 to 11 are U1a, U1b and U2 to U9.
    localparam int STATES = 12;

    function automatic logic [27:0] expected(int index);
        case (index)
            0:       return 28'h00203FF;
            1:       return 28'h0C203FF;
            2:       return 28'hE840401;
            3:       return 28'hE840402;
            4:       return 28'hE860004;
            5:       return 28'hC860808;
            6:       return 28'hC8A1010;
            7:       return 28'h98A2020;
            8:       return 28'h9924040;
            9:       return 28'h3928080;
            10:      return 28'h3A30100;
            11:      return 28'h7A20200;
            default: return 'x;
        endcase
    endfunction

    // Filter node (1 to 4 for X1 to X4) at each unit's output and input. The inputs of U1a and U1b
    // are on the pin side of insw, which is given as node 0.
    function automatic int output_node(int unit);
        case (unit)
            0, 1, 2, 3: return 1;
            4, 5:       return 2;
            6, 7:       return 3;
            default:    return 4;
        endcase
    endfunction

    function automatic int input_node(int unit);
        case (unit)
            0, 1:    return 0;
            2, 4:    return 1;
            3, 6:    return 2;
            5, 8:    return 3;
            default: return 4;
        endcase
    endfunction

    // Rebuilds each word from the switch rules, so a typing slip in the table above shows up.
    function automatic logic [27:0] rule_word(int index);
        logic [27:0] word;
        int          unit;

        word = '0;
        if (index == 0) begin
            word[9:0] = '1;
            word[17]  = 1'b1;
        end else if (index == 1) begin
            word[9:0] = '1;
            word[17]  = 1'b1;
            word[22]  = 1'b1;
            word[23]  = 1'b1;
        end else begin
            unit       = index - 2;
            word[unit] = 1'b1;
            word[23]   = 1'b1;

            // Feedback
            case (unit)
                0, 1: word[10] = 1'b1;
                3:    word[11] = 1'b1;
                4:    word[12] = 1'b1;
                5:    word[13] = 1'b1;
                6:    word[14] = 1'b1;
                7:    word[15] = 1'b1;
                8:    word[16] = 1'b1;
                default: ;
            endcase

            // Input switch
            word[17] = (unit > 1);

            // Bus to the output node
            word[17 + output_node(unit)] = 1'b1;

            // Parking of idle nodes
            for (int node = 1; node <= 4; node++)
                if (node != output_node(unit) && node != input_node(unit))
                    word[23 + node] = 1'b1;
        end
        return word;
    endfunction

    function automatic int model_next(int index);
        return (index == STATES - 1) ? 1 : index + 1;
    endfunction

    // ---- Device under test -----------------------------------------------------------------------

    logic        tck, trst_n, ten;
    logic [27:0] ctl;

    seq dut (.pins({ten, trst_n, tck}), .ctl(ctl));

    // ---- Checks ----------------------------------------------------------------------------------

    int failures = 0;
    int model    = 0;
    bit armed    = 0;

    task automatic check(string label, int index);
        if (ctl !== expected(index)) begin
            $display("FAIL %0t %s: ctl %h, expected %h (index %0d)", $time, label, ctl,
                     expected(index), index);
            failures++;
        end
    endtask

    always @(ctl) begin
        if (armed && $isunknown(ctl)) begin
            $display("FAIL %0t unknown bit on ctl %b", $time, ctl);
            failures++;
        end
    end

    // ---- Stimulus --------------------------------------------------------------------------------

    // Inputs change in the low half of TCK, and ctl is checked shortly after each rising edge and
    // again just before the next one.
    task automatic clock(string label);
        #(TCK_PERIOD / 4) tck = 1'b1;
        if (ten && trst_n)
            model = model_next(model);
        #(SETTLE) check({label, " after edge"}, model);
        #(TCK_PERIOD / 4 - SETTLE) tck = 1'b0;
        #(TCK_PERIOD / 2 - SETTLE) check({label, " before edge"}, model);
        #(SETTLE);
    endtask

    task automatic set_ten(logic value);
        ten = value;
        if (!ten)
            model = 0;
        #(SETTLE);
    endtask

    task automatic set_trst_n(logic value);
        trst_n = value;
        if (!trst_n)
            model = 0;
        #(SETTLE);
    endtask

    task automatic reset();
        set_trst_n(1'b0);
        check("TRST_N low", 0);
        #(TCK_PERIOD);
        set_trst_n(1'b1);
        check("TRST_N released", 0);
    endtask

    int code;
    int walk;

    initial begin
        $timeformat(-9, 0, " ns", 0);
        tck    = 1'b0;
        trst_n = 1'b1;
        ten    = 1'b0;

        // Rules against the typed table
        for (int index = 0; index < STATES; index++)
            if (rule_word(index) !== expected(index)) begin
                $display("FAIL table index %0d: %h, rules give %h", index, expected(index),
                         rule_word(index));
                failures++;
            end

        // Power-up with TEN low and no TCK edge
        #(SETTLE);
        armed = 1;
        check("power-up, TEN low", 0);

        // Unknown register with TEN low
        dut.state = 'x;
        #(SETTLE) check("register unknown, TEN low", 0);

        // TCK edges with TEN low
        repeat (3) clock("TEN low");

        // TRST_N reset
        reset();
        set_ten(1'b1);
        check("TEN raised", 0);

        // Two full walks with the wrap from U9 to Z
        for (walk = 0; walk < 2 * (STATES - 1) + 1; walk++)
            clock($sformatf("walk step %0d", walk));

        // TEN pulsed low in U4 between TCK edges
        while (model != 6)
            clock("to U4");
        set_ten(1'b0);
        check("TEN dropped in U4", 0);
        #(TCK_PERIOD / 5);
        set_ten(1'b1);
        check("TEN raised in U4 without an edge", 0);
        clock("Z after TEN pulse");
        clock("U1a after TEN pulse");

        // TEN held low in U2 over TCK edges
        while (model != 4)
            clock("to U2");
        set_ten(1'b0);
        check("TEN dropped in U2", 0);
        repeat (2) clock("TEN low after U2");
        set_ten(1'b1);
        check("TEN raised after U2", 0);
        clock("Z after TEN low");

        // TRST_N pulsed low in U7 between TCK edges
        while (model != 9)
            clock("to U7");
        set_trst_n(1'b0);
        check("TRST_N low in U7", 0);
        #(TCK_PERIOD / 5);
        set_trst_n(1'b1);
        check("TRST_N released in U7 without an edge", 0);
        clock("Z after TRST_N pulse");

        // TRST_N held low in U8 over TCK edges
        while (model != 10)
            clock("to U8");
        set_trst_n(1'b0);
        check("TRST_N low in U8", 0);
        repeat (2) clock("TRST_N low after U8");
        set_trst_n(1'b1);
        check("TRST_N released after U8", 0);
        clock("Z after TRST_N low");

        // TRST_N asserted in U9, next to the wrap
        while (model != 11)
            clock("to U9");
        reset();
        clock("Z after U9 reset");

        // Unused register codes
        // No input sequence reaches these codes, so each is written into the register directly.
        for (code = STATES; code < 2 ** $bits(dut.state); code++) begin
            dut.state = code[$bits(dut.state) - 1:0];
            #(SETTLE);
            if ($isunknown(ctl)) begin
                $display("FAIL unused code %0d: ctl %b", code, ctl);
                failures++;
            end
            #(TCK_PERIOD / 4) tck = 1'b1;
            #(SETTLE);
            if (ctl !== expected(0) && ctl !== expected(1)) begin
                $display("FAIL unused code %0d: ctl %h after one edge", code, ctl);
                failures++;
            end
            #(TCK_PERIOD / 4 - SETTLE) tck = 1'b0;
            #(TCK_PERIOD / 2);
            model = (ctl === expected(1)) ? 1 : 0;
            clock($sformatf("second edge from unused code %0d", code));
            reset();
        end

        // TEN dropped last, as at the end of a test
        clock("Z before exit");
        clock("U1a before exit");
        set_ten(1'b0);
        check("TEN dropped at exit", 0);

        #(TCK_PERIOD);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
