// Model bench's read: start-up and calibration through the controller, then the read deck's pattern
`timescale 1ns / 1ps

module model_read;

    `include "ctrl_harness.svh"
    `include "model_core.svh"

    initial begin
        realtime rise;
        logic [15:0] word;

        RST_N = 1'b0;
        soc_idle();
        #0.1 supply = core.vdd_run;
        repeat (3) @(posedge CLK);
        #3 RST_N = 1'b1;
        for (int cycle = 0; cycle < 400 && READY !== 1'b1; cycle++)
            @(posedge CLK);
        if (READY !== 1'b1 || CAL_FAIL !== 1'b0) begin
            $display("model_read: start-up did not end calibrated (READY %b, CAL_FAIL %b)", READY, CAL_FAIL);
            $finish_and_return(1);
        end

        // write rows 14 and 15, read 14, then time the read of 15 from its CLK rise
        soc_write(4'd14, 16'haaaa);
        soc_write(4'd15, 16'h5555);
        soc_read(4'd14, word);
        if (word !== 16'haaaa) begin
            $display("model_read: row 14 read %h, not aaaa", word);
            $finish_and_return(1);
        end
        @(negedge CLK);
        #1;
        CEN = 1'b0;
        A = 4'd15;
        @(posedge CLK);
        rise = $realtime;
        @(Q);
        if (Q !== 16'h5555) begin
            $display("model_read: row 15 read %h, not 5555", Q);
            $finish_and_return(1);
        end
        $display("model_access_ns = %.4f", $realtime - rise - core.wl_delay_ns);
        $display("model_code = %0d", CAL_CODE);
        $display("model_bl_low_mv = %.2f", 1000.0 * core.bitline_low);
        $finish;
    end

    initial begin
        #20us;
        $display("model_read: time limit");
        $finish_and_return(1);
    end

endmodule
