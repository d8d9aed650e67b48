// Calibration sweep: the controller around the model, one start-up for each part's replica need
`timescale 1ns / 1ps

module cal_sweep;

    localparam int MAX_PARTS = 100000;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b0;
    logic        READY, PUF_VALID, CAL_FAIL;
    logic [2:0]  CAL_CODE, CODE;
    logic [3:0]  CORE_A;
    logic        RD, WR, CLR, RWR, RDATA, RAMP_EN, HDR_N, VCLAMP, RQ;
    logic [15:0] DIN, Q;
    real         supply = 0.0;

    always #10 CLK = !CLK;

    tupnbl_ctrl controller (
        .CLK(CLK), .RST_N(RST_N), .CEN(1'b1), .WEN(1'b1), .A(4'd0), .D(16'h0000), .PUF_REQ(1'b0),
        .READY(READY), .PUF_VALID(PUF_VALID), .CAL_FAIL(CAL_FAIL), .CAL_CODE(CAL_CODE),
        .CORE_A(CORE_A), .RD(RD), .WR(WR), .CLR(CLR), .RWR(RWR), .RDATA(RDATA), .CODE(CODE),
        .DIN(DIN), .RAMP_EN(RAMP_EN), .HDR_N(HDR_N), .VCLAMP(VCLAMP), .RQ(RQ)
    );

    tupnbl_model model (
        .VDD(supply), .VSS(0.0), .CLK(CLK), .A(CORE_A), .RD(RD), .WR(WR), .CLR(CLR), .RWR(RWR),
        .RDATA(RDATA), .CODE(CODE), .DIN(DIN), .Q(Q), .RQ(RQ), .RAMP_EN(RAMP_EN), .HDR_N(HDR_N),
        .VCLAMP(VCLAMP)
    );

    // cycles from the last power-up word to READY
    int  cycles;
    bit  counting;

    always @(posedge CLK) begin
        if (PUF_VALID === 1'b1) begin
            counting = 1;
            cycles = 0;
        end else if (counting) begin
            cycles++;
        end
    end

    initial begin
        string path, line;
        int    file, status, part, need_one, need_zero, limit;

        if (!$value$plusargs("needs=%s", path))
            $fatal(1, "cal_sweep: no +needs=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cal_sweep: cannot open %s", path);
        #0.1 supply = model.vdd_run;

        part = 0;
        while (!$feof(file) && part < MAX_PARTS) begin
            line = "";
            status = $fgets(line, file);
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            if ($sscanf(line, "%d %d", need_one, need_zero) != 2)
                $fatal(1, "cal_sweep: %s: cannot read the line '%s'", path, line);

            // reset with this part's replica, then run start-up to READY
            @(posedge CLK);
            #3 RST_N = 1'b0;
            model.replica_need[1] = need_one;
            model.replica_need[0] = need_zero;
            counting = 0;
            cycles = -1;
            repeat (3) @(posedge CLK);
            #3 RST_N = 1'b1;
            limit = 0;
            while (READY !== 1'b1 && limit < 1000) begin
                @(posedge CLK);
                #1 limit++;
            end
            if (READY !== 1'b1)
                $fatal(1, "cal_sweep: part %0d never reached READY", part);
            if ((^{CAL_CODE, CAL_FAIL}) === 1'bx)
                $fatal(1, "cal_sweep: part %0d ends with an unknown code or flag", part);
            $display("part %0d need %0d %0d code %0d fail %0d cycles %0d", part, need_one, need_zero,
                     CAL_CODE, CAL_FAIL, cycles);
            part++;
        end
        $fclose(file);
        $display("parts = %0d", part);
        $finish;
    end

endmodule
