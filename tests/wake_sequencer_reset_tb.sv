// Sequencer reset test
`timescale 1ps/1ps

module wake_sequencer_reset_tb;

    localparam real CLK_SEQ_PS = 17486.0;  // 1830 MHz / 32
    localparam real CLK_START_PS = 15000.0;  // lo_gen's first clk_seq edge after en

    logic en;
    logic clk_seq = 1'b0;
    logic clk_run = 1'b0;
    logic fast_settle, fast_settle_b, fine_settle, lo_en, ready;
    int failures = 0;
    int unknowns = 0;
    realtime fine_rise, lo_en_rise, settle_fall, ready_rise;

    wake_sequencer dut (
        .clk_seq, .en, .fast_settle, .fast_settle_b, .fine_settle, .lo_en, .ready
    );

    // Run clk_seq only while en is high, as lo_gen does
    always begin
        wait (clk_run);
        #(CLK_SEQ_PS / 2) clk_seq = clk_run;
        #(CLK_SEQ_PS / 2) clk_seq = 1'b0;
    end

    always @(posedge en) begin
        #(CLK_START_PS - CLK_SEQ_PS / 2) clk_run = en;
    end

    always @(negedge en) clk_run = 1'b0;

    always @(posedge fine_settle) fine_rise = $realtime;
    always @(posedge lo_en) lo_en_rise = $realtime;
    always @(negedge fast_settle) settle_fall = $realtime;
    always @(posedge ready) ready_rise = $realtime;

    task automatic check(input string what, input logic got, input logic want);
        if ($isunknown(got)) begin
            unknowns++;
            $display("unknown: %s is %b at %0t ps", what, got, $realtime);
        end else if (got !== want) begin
            failures++;
            $display("fail: %s is %b, wanted %b at %0t ps", what, got, want, $realtime);
        end
    endtask

    task automatic check_reset(input string when);
        $display("checking reset state: %s", when);
        check({when, ": fast_settle"}, fast_settle, 1'b1);
        check({when, ": fast_settle_b"}, fast_settle_b, 1'b0);
        check({when, ": fine_settle"}, fine_settle, 1'b0);
        check({when, ": lo_en"}, lo_en, 1'b0);
        check({when, ": ready"}, ready, 1'b0);
    endtask

    task automatic wake(input string when);
        realtime start;
        start = $realtime;
        en = 1'b1;
        wait (ready === 1'b1 || $realtime > start + 400_000);
        $display("%s: fine_settle %0.1f ns, lo_en %0.1f ns, fast_settle low %0.1f ns, ready %0.1f ns after en", when,
                 (fine_rise - start) / 1000.0, (lo_en_rise - start) / 1000.0, (settle_fall - start) / 1000.0,
                 (ready_rise - start) / 1000.0);
        check({when, ": ready"}, ready, 1'b1);
        check({when, ": lo_en"}, lo_en, 1'b1);
        check({when, ": fast_settle"}, fast_settle, 1'b0);
        check({when, ": fast_settle_b"}, fast_settle_b, 1'b1);
        check({when, ": fine_settle"}, fine_settle, 1'b1);
        if (!(fine_rise > start && lo_en_rise > fine_rise && settle_fall > lo_en_rise && ready_rise > settle_fall)) begin
            failures++;
            $display("fail: %s: the order is not fine_settle, lo_en, fast_settle low, ready", when);
        end
        if (ready_rise - start > 250_000) begin
            failures++;
            $display("fail: %s: ready %0.1f ns after en", when, (ready_rise - start) / 1000.0);
        end
    endtask

    initial begin
        // Power up with en low and no clock
        en = 1'bx;
        #2000 en = 1'b0;
        #20000 check_reset("power-up with clk_seq stopped");

        // Wake up once
        wake("first wake-up");

        // Drop en after ready, with the clock stopped at once
        #50000 en = 1'b0;
        #1000 check_reset("en low after ready");
        #100000 check_reset("en low, 100 ns later");
        wake("second wake-up");

        // Pulse en low for 20 ns during fast-settle
        #50000 en = 1'b0;
        #100000 en = 1'b1;
        wait (dut.count == 4'd2);
        #1000 en = 1'b0;
        #1000 check_reset("20 ns en pulse, during the pulse");
        #19000;
        check_reset("20 ns en pulse, at its end");
        wake("wake-up after the pulse");

        $display("unknown_outputs = %0d", unknowns);
        $display("reset_failures = %0d", failures);
        $finish;
    end

endmodule
