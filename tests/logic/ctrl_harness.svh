// Controller, its pins, its 50 MHz clock and the SoC's accesses, shared by the controller's testbenches

    // The inputs start unknown, and each testbench sets them at time 0.
    logic        CLK = 1'b0;
    logic        RST_N;
    logic        CEN, WEN, PUF_REQ;
    logic [3:0]  A;
    logic [15:0] D;
    logic        READY, PUF_VALID, CAL_FAIL;
    logic [2:0]  CAL_CODE, CODE;
    logic [3:0]  CORE_A;
    logic        RD, WR, CLR, RWR, RDATA, RAMP_EN, HDR_N, VCLAMP, RQ;
    logic [15:0] DIN, Q;

    always #10 CLK = !CLK;

    tupnbl_ctrl dut (
        .CLK(CLK), .RST_N(RST_N), .CEN(CEN), .WEN(WEN), .A(A), .D(D), .PUF_REQ(PUF_REQ),
        .READY(READY), .PUF_VALID(PUF_VALID), .CAL_FAIL(CAL_FAIL), .CAL_CODE(CAL_CODE),
        .CORE_A(CORE_A), .RD(RD), .WR(WR), .CLR(CLR), .RWR(RWR), .RDATA(RDATA), .CODE(CODE),
        .DIN(DIN), .RAMP_EN(RAMP_EN), .HDR_N(HDR_N), .VCLAMP(VCLAMP), .RQ(RQ)
    );

    // SoC side idle: no access and no request
    task automatic soc_idle();
        {CEN, WEN, A, D, PUF_REQ} = {1'b1, 1'b1, 4'd0, 16'h0000, 1'b0};
    endtask

    // Memory-mode accesses, launched on CLK fall like the controller's own. Q must be known from the
    // first read on, until the next start-up.
    bit q_known_due = 0;

    task automatic soc_access(input logic write, input logic [3:0] row, input logic [15:0] data);
        @(negedge CLK);
        #1;
        {CEN, WEN, A, D} = {1'b0, !write, row, data};
        @(negedge CLK);
        #1;
        {CEN, WEN} = 2'b11;
    endtask

    task automatic soc_write(input logic [3:0] row, input logic [15:0] data);
        soc_access(1'b1, row, data);
    endtask

    task automatic soc_read(input logic [3:0] row, output logic [15:0] data);
        soc_access(1'b0, row, D);
        q_known_due = 1;
        @(posedge CLK);
        data = Q;
    endtask
