// Unknown values on the state latch outputs once reset has been asserted.
`timescale 1ns / 1ps

module state_latch_reset_tb;

    logic       load;
    logic       rst_n;
    logic [4:0] code;
    logic [4:0] state;

    int unknowns = 0;
    int checks = 0;

    state_latch dut (
        .load (load),
        .rst_n(rst_n),
        .code (code),
        .state(state)
    );

    // CHECK
    task automatic check(input string where);
        checks++;
        if ($isunknown(state)) begin
            unknowns++;
            $display("unknown at %0t ps (%s): state %b", $realtime, where, state);
        end
    endtask

    task automatic pulse_load;
        #0.5 load = 1'b1;
        #1.0 load = 1'b0;
        #0.5;
    endtask

    // STIMULUS
    initial begin
        // Reset is asserted at time zero with a nonblocking assignment, so the
        // latch has reached its event control when rst_n falls.
        rst_n <= 1'b0;
        load  <= 1'b0;
        code  <= 5'bxxxxx;
        #0.001 check("time zero");
        #0.5 check("reset held, load idle");

        // Load edges while reset is held, codes unknown
        repeat (3) begin
            pulse_load();
            check("load during reset");
        end

        // Release with load idle and codes still unknown
        rst_n = 1'b1;
        #0.5 check("reset released");
        #1.5 check("idle after release");

        code = 5'b10110;
        pulse_load();
        check("first load");

        code = 5'b01101;
        pulse_load();
        check("second load");

        // Second reset with codes unknown and load idle
        code = 5'bzzzzz;
        #0.3 rst_n = 1'b0;
        #0.1 check("second reset");
        #0.6 rst_n = 1'b1;
        #1.0 check("after second reset");

        $display("checks = %0d", checks);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
