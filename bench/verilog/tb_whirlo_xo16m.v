// Icarus testbench of the behavioural model: VALID timing, clock period, disable behaviour.
// Prints "CHECK name value" lines for the Python test and "FAIL ..." on a violated expectation.
`timescale 1ns/1fs
module tb;
    reg en = 0;
    reg [4:0] trim = 5'd15;
    wire clk, valid;
    wire xin, xout;
    whirlo_xo16m dut (.XIN(xin), .XOUT(xout), .EN(en), .TRIM(trim), .CLK(clk), .VALID(valid));
    real t_en, t_valid, t_c0, t_c1;
    integer cycles;
    real t_fall;
    always @(negedge valid) t_fall = $realtime;
    // watchdog: a model that never raises or drops VALID must end the run, not hang it
    initial begin
        #(3.0 * dut.T_VALID_NS + 1.0e6);
        $display("FAIL timeout");
        $finish;
    end
    initial begin
        #1000;
        if (valid !== 1'b0) $display("FAIL valid high while disabled");
        en = 1; t_en = $realtime;
        @(posedge valid); t_valid = $realtime;
        $display("CHECK t_valid_ns %0.3f", t_valid - t_en);
        @(posedge clk); t_c0 = $realtime;
        for (cycles = 0; cycles < 1000; cycles = cycles + 1) @(posedge clk);
        t_c1 = $realtime;
        $display("CHECK period_ns %0.6f", (t_c1 - t_c0) / 1000.0);
        en = 0; t_en = $realtime;
        #(dut.T_VALID_OFF_NS + 100.0);
        if (valid !== 1'b0) $display("FAIL valid still high after EN fell");
        else $display("CHECK t_off_ns %0.3f", t_fall - t_en);
        #(200);
        if (clk !== 1'b0) $display("FAIL clock still running when disabled");
        // a short enable pulse must not assert VALID; nor may a re-enable inherit the old pulse's timer
        en = 1; #(100); en = 0; #(dut.T_VALID_NS + 1000);
        if (valid !== 1'b0) $display("FAIL valid asserted after a short enable pulse");
        en = 1; #(100); en = 0; #(100); en = 1; t_en = $realtime;
        @(posedge valid);
        if ($realtime - t_en < dut.T_VALID_NS - 1.0) $display("FAIL valid too early after re-enable");
        $display("CHECK done 1");
        $finish;
    end
endmodule
