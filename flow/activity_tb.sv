// Routed controller around the core stand-in, for the flow's power figures
`timescale 1ns / 1ps

module activity_tb;

    `include "ctrl_harness.svh"

    string       window;
    string       dump;
    int          cycles;
    int          valid_words;

    // The replica writes at code 0, as in the transistor runs at 1.08 to 1.32 V.
    core_stub core (
        .CLK(CLK), .A(CORE_A), .RD(RD), .WR(WR), .CLR(CLR), .RWR(RWR), .RDATA(RDATA),
        .CODE(CODE), .DIN(DIN), .RAMP_EN(RAMP_EN), .HDR_N(HDR_N), .VCLAMP(VCLAMP),
        .Q(Q), .RQ(RQ), .set_code(4'd0), .reset_code(4'd0), .replica_powerup(1'b0),
        .seed(16'h3c5a)
    );

    always @(posedge CLK)
        if (PUF_VALID === 1'b1)
            valid_words++;

    // The start-up window runs from reset release to READY, the memory window
    // over 100 idle cycles once READY is high.
    initial begin
        RST_N = 1'b0;
        soc_idle();
        if (!$value$plusargs("window=%s", window) || !$value$plusargs("vcd=%s", dump)) begin
            $display("ERROR activity_tb needs +window=startup|memory and +vcd=FILE");
            $fatal(1);
        end
        valid_words = 0;
        $dumpfile(dump);

        repeat (3) @(posedge CLK);
        #3 RST_N = 1'b1;
        if (window == "startup")
            $dumpvars(0, dut);

        cycles = 0;
        while (READY !== 1'b1 && cycles < 400) begin
            @(posedge CLK);
            cycles++;
        end
        if (READY !== 1'b1 || valid_words != 16 || CAL_FAIL !== 1'b0 || CAL_CODE !== 3'd1) begin
            $display("ERROR start-up: READY %b after %0d cycles, %0d words, CAL_FAIL %b, code %0d",
                     READY, cycles, valid_words, CAL_FAIL, CAL_CODE);
            $fatal(1);
        end
        $display("start-up took %0d cycles", cycles);

        if (window == "memory") begin
            repeat (2) @(posedge CLK);
            $dumpvars(0, dut);
            repeat (100) @(posedge CLK);
        end
        $dumpflush;
        $finish;
    end

endmodule
