// Model bench's read: start-up and calibration through the controller, then the read deck's pattern
`timescale 1ns / 1ps

module model_read;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b0;
    logic        CEN = 1'b1, WEN = 1'b1, PUF_REQ = 1'b0;
    logic [3:0]  A = 4'd0;
    logic [15:0] D = 16'h0000;
    logic        READY, PUF_VALID, CAL_FAIL, RD, WR, CLR, RWR, RDATA, RAMP_EN, HDR_N, VCLAMP, RQ;
    logic [2:0]  CAL_CODE, CODE;
    logic [3:0]  CORE_A;
    logic [15:0] DIN, Q;
    real         supply = 0.0;

    always #10 CLK = !CLK;

    tupnbl_ctrl controller (
        .CLK(CLK), .RST_N(RST_N), .CEN(CEN), .WEN(WEN), .A(A), .D(D), .PUF_REQ(PUF_REQ),
        .READY(READY), .PUF_VALID(PUF_VALID), .CAL_FAIL(CAL_FAIL), .CAL_CODE(CAL_CODE),
        .CORE_A(CORE_A), .RD(RD), .WR(WR), .CLR(CLR), .RWR(RWR), .RDATA(RDATA), .CODE(CODE),
        .DIN(DIN), .RAMP_EN(RAMP_EN), .HDR_N(HDR_N), .VCLAMP(VCLAMP), .RQ(RQ)
    );

    tupnbl_model model (
        .VDD(supply), .VSS(0.0), .CLK(CLK), .A(CORE_A), .RD(RD), .WR(WR), .CLR(CLR), .RWR(RWR),
        .RDATA(RDATA), .CODE(CODE), .DIN(DIN), .Q(Q), .RQ(RQ), .RAMP_EN(RAMP_EN), .HDR_N(HDR_N),
        .VCLAMP(VCLAMP)
    );

    // one SoC access, launched on CLK fall
    task automatic access(input logic write, input logic [3:0] row, input logic [15:0] data);
        @(negedge CLK);
        #1;
        CEN = 1'b0;
        WEN = !write;
        A = row;
        D = data;
        @(negedge CLK);
        #1;
        CEN = 1'b1;
        WEN = 1'b1;
    endtask

    initial begin
        realtime rise;

        #0.1 supply = model.vdd_run;
        repeat (3) @(posedge CLK);
        #3 RST_N = 1'b1;
        for (int cycle = 0; cycle < 400 && READY !== 1'b1; cycle++)
            @(posedge CLK);
        if (READY !== 1'b1 || CAL_FAIL !== 1'b0) begin
            $display("model_read: start-up did not end calibrated (READY %b, CAL_FAIL %b)", READY, CAL_FAIL);
            $finish_and_return(1);
        end

        // write rows 14 and 15, read 14, then time the read of 15 from its CLK rise
        access(1'b1, 4'd14, 16'haaaa);
        access(1'b1, 4'd15, 16'h5555);
        access(1'b0, 4'd14, 16'h0000);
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
        $display("model_access_ns = %.4f", $realtime - rise - model.wl_delay_ns);
        $display("model_code = %0d", CAL_CODE);
        $display("model_bl_low_mv = %.2f", 1000.0 * model.bitline_low);
        $finish;
    end

    initial begin
        #20us;
        $display("model_read: time limit");
        $finish_and_return(1);
    end

endmodule
