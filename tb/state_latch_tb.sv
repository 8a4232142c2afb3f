// Random load and code sequence on the state latch, checked against a reference model.
`timescale 1ns / 1ps

module state_latch_tb;

    localparam int SLOTS = 600;
    localparam int SEED  = 20_261;

    logic       load = 1'b0;
    logic       rst_n = 1'b1;
    logic [4:0] code = 5'b00000;
    logic [4:0] state;

    logic [4:0] expected;
    int         failures = 0;
    int         checks = 0;
    int         loads = 0;
    int         idle_changes = 0;
    int         seed = SEED;

    state_latch dut (
        .load (load),
        .rst_n(rst_n),
        .code (code),
        .state(state)
    );

    // CHECK
    task automatic check(input string where);
        checks++;
        if (state !== expected) begin
            failures++;
            if (failures <= 10)
                $display("mismatch at %0t ps (%s): state %b, expected %b", $realtime, where, state, expected);
        end
    endtask

    // ONE 2 NS SLOT
    // Code changes at the start of the slot and load rises 0.5 ns later, as on
    // the steering bench. Load falls 1 ns after it rises.
    task automatic slot(input bit pulse, input bit change, input bit late_change);
        if (change) code = $random(seed);
        if (change && !pulse) idle_changes++;
        #0.4 check("before rise");

        #0.1;
        if (pulse) begin
            load = 1'b1;
            loads++;
            if (rst_n) expected = code;
        end
        #0.5 check("load high");

        #0.5 load = 1'b0;
        #0.2 check("after fall");

        // A second change while load is low must not reach the state.
        if (late_change) begin
            #0.05 code = $random(seed);
            idle_changes++;
            #0.2 check("idle change");
            #0.05;
        end else begin
            #0.3;
        end
    endtask

    // STIMULUS
    initial begin
        bit pulse, change, late_change;

        rst_n <= 1'b0;
        expected = 5'b00000;
        #0.5 check("power-up reset");
        #0.5 rst_n = 1'b1;
        #1.0;

        for (int index = 0; index < SLOTS; index++) begin
            pulse       = ($random(seed) & 3) != 0;
            change      = ($random(seed) & 7) != 0;
            late_change = !pulse && (($random(seed) & 3) == 0);

            // Mid-run reset, asserted while load is high and released 0.5 ns before a rise
            if (index == SLOTS / 2) begin
                fork
                    slot(1'b1, 1'b1, 1'b0);
                    begin
                        #0.8 rst_n = 1'b0;
                        expected = 5'b00000;
                        #0.1 check("reset asserted");
                    end
                join
                for (int held = 0; held < 3; held++) slot(1'b1, 1'b1, 1'b0);
                rst_n = 1'b1;
                continue;
            end

            slot(pulse, change, late_change);
        end

        $display("checks = %0d", checks);
        $display("loads = %0d", loads);
        $display("idle_changes = %0d", idle_changes);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
