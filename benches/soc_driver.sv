// SoC side of the march bench, run inside ngspice through d_cosim
`timescale 1ns / 1ps

module soc_driver (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic [15:0] Q,
    input  logic        READY,
    input  logic        PUF_VALID,
    input  logic        CAL_FAIL,
    input  logic [2:0]  CAL_CODE,
    output logic        CEN,
    output logic        WEN,
    output logic [3:0]  A,
    output logic [15:0] D,
    output logic        PUF_REQ,
    output logic        DONE
);

    localparam int STARTUP_LIMIT = 400;
    localparam int CAL_LIMIT = 100;

    logic [15:0] response  [16];
    logic [15:0] flipped   [16];
    int          words;
    int          cycle;
    int          last_word_cycle;
    int          cal_cycles;
    int          cells_ok;
    bit          ready_seen;

    initial begin
        CEN = 1'b1;
        WEN = 1'b1;
        A = 4'd0;
        D = 16'h0000;
        PUF_REQ = 1'b0;
        DONE = 1'b0;
        words = 0;
        cycle = 0;
        last_word_cycle = 0;
        ready_seen = 0;
        cells_ok = 0;
    end

    // Cycles from reset release, counted on CLK rise. The power-up words are
    // taken on the rise where PUF_VALID is high, before the next read's sense.
    always @(posedge CLK) begin
        if (!RST_N) begin
            cycle <= 0;
        end else begin
            cycle <= cycle + 1;
            if (PUF_VALID && words < 16 && !ready_seen) begin
                response[words] = Q;
                words = words + 1;
                last_word_cycle = cycle;
            end
        end
    end

    // Requests during start-up, which the controller must ignore. Every drive
    // changes on CLK fall, half a cycle from the core's latches. The windows
    // end before the earliest READY.
    always @(negedge CLK) begin
        if (!ready_seen) begin
            if (RST_N && ((cycle >= 4 && cycle < 40) || (cycle >= 140 && cycle < 154))) begin
                CEN <= 1'b0;
                WEN <= (cycle % 3 != 0);
                A <= cycle[3:0];
                D <= 16'ha5a5 ^ 16'(cycle);
            end else begin
                CEN <= 1'b1;
                WEN <= 1'b1;
            end
            PUF_REQ <= RST_N && (cycle == 12 || cycle == 90 || cycle == 142 || cycle == 150);
        end
    end

    task automatic write_rows(input bit complement);
        for (int row = 0; row < 16; row++) begin
            @(negedge CLK);
            CEN <= 1'b0;
            WEN <= 1'b0;
            A <= row[3:0];
            D <= complement ? ~response[row] : response[row];
        end
    endtask

    // Reads run back to back. Each word is taken on the rise that latches the
    // next read, while Q still holds the previous one.
    task automatic read_rows();
        for (int step = 0; step <= 16; step++) begin
            @(negedge CLK);
            if (step < 16) begin
                CEN <= 1'b0;
                WEN <= 1'b1;
                A <= step[3:0];
            end else begin
                CEN <= 1'b1;
                WEN <= 1'b1;
            end
            @(posedge CLK);
            if (step > 0) begin
                flipped[step - 1] = Q;
                $display("progress %0.1f ns: row %0d read back as %h", $realtime, step - 1, Q);
            end
        end
    endtask

    function automatic int count_ones(input logic [15:0] value);
        int total = 0;
        for (int bit_index = 0; bit_index < 16; bit_index++)
            total += (value[bit_index] === 1'b1);
        return total;
    endfunction

    initial begin
        int waited;

        for (waited = 0; waited < STARTUP_LIMIT && !RST_N; waited++)
            @(posedge CLK);
        $display("progress %0.1f ns: reset released", $realtime);
        for (waited = 0; waited < STARTUP_LIMIT && words < 16; waited++)
            @(posedge CLK);
        $display("progress %0.1f ns: power-up read done, %0d of 16 words", $realtime, words);
        for (int row = 0; row < 16; row++)
            $display("response row %0d: %h", row, response[row]);

        for (waited = 0; waited < CAL_LIMIT && !READY; waited++)
            @(posedge CLK);
        ready_seen = READY;
        cal_cycles = ready_seen ? cycle - last_word_cycle : CAL_LIMIT;
        $display("progress %0.1f ns: calibration %0s at code %0d", $realtime,
                 ready_seen ? "done" : "not done", CAL_CODE);
        $display("cal_cycles = %0d", cal_cycles);
        $display("cal_code = %0d", CAL_CODE);
        $display("cal_fail = %0d", CAL_FAIL);

        if (ready_seen && words == 16) begin
            write_rows(1);
            $display("progress %0.1f ns: complement written", $realtime);
            read_rows();
            for (int row = 0; row < 16; row++) begin
                cells_ok += count_ones(~(flipped[row] ^ ~response[row]));
                $display("read back row %0d: %h", row, flipped[row]);
            end

            // The response goes back into every row, so every data path carries both values.
            // The bench checks the cells themselves at the end, which spares a second read pass.
            write_rows(0);
            @(negedge CLK);
            CEN <= 1'b1;
            WEN <= 1'b1;
            @(negedge CLK);
            $display("progress %0.1f ns: response written back", $realtime);
        end
        $display("cells_ok = %0d", cells_ok);
        $display("march_done = %0d", ready_seen && words == 16);
        // everything is printed; the bench stops the transient on this edge
        @(negedge CLK);
        DONE <= 1'b1;
    end

endmodule


// d_cosim top: one input and one output vector on the SPICE side. The outputs
// are split into two ports because the Icarus shim handles at most 32 bits a
// port; ngspice joins them into one vector in port order.
module tupnbl_soc (
    input  logic [0:18] analog_in,
    output logic [0:30] core_out,
    output logic [0:6]  status_out
);

    logic        CLK, RST_N, RQ;
    logic [15:0] Q;
    logic        CEN, WEN, PUF_REQ, DONE;
    logic [3:0]  A;
    logic [15:0] D;
    logic        READY, PUF_VALID, CAL_FAIL;
    logic [2:0]  CAL_CODE, CODE;
    logic [3:0]  CORE_A;
    logic        RD, WR, CLR, RWR, RDATA, RAMP_EN, HDR_N, VCLAMP;
    logic [15:0] DIN;

    // clk rst_n q0..q15 rq
    assign CLK = analog_in[0];
    assign RST_N = analog_in[1];
    assign RQ = analog_in[18];
    for (genvar i = 0; i < 16; i++) begin : q_bits
        assign Q[i] = analog_in[2 + i];
    end

    // a0..a3 rd wr clr rwr rdata code0..code2 din0..din15 ramp_en hdr_n vclamp
    for (genvar i = 0; i < 4; i++) begin : a_bits
        assign core_out[i] = CORE_A[i];
    end
    assign core_out[4] = RD;
    assign core_out[5] = WR;
    assign core_out[6] = CLR;
    assign core_out[7] = RWR;
    assign core_out[8] = RDATA;
    for (genvar i = 0; i < 3; i++) begin : code_bits
        assign core_out[9 + i] = CODE[i];
    end
    for (genvar i = 0; i < 16; i++) begin : din_bits
        assign core_out[12 + i] = DIN[i];
    end
    assign core_out[28] = RAMP_EN;
    assign core_out[29] = HDR_N;
    assign core_out[30] = VCLAMP;

    // ready puf_valid cal_fail cal_code0..cal_code2 done
    assign status_out[0] = READY;
    assign status_out[1] = PUF_VALID;
    assign status_out[2] = CAL_FAIL;
    for (genvar i = 0; i < 3; i++) begin : cal_code_bits
        assign status_out[3 + i] = CAL_CODE[i];
    end
    assign status_out[6] = DONE;

    tupnbl_ctrl controller (
        .CLK(CLK), .RST_N(RST_N), .CEN(CEN), .WEN(WEN), .A(A), .D(D), .PUF_REQ(PUF_REQ),
        .READY(READY), .PUF_VALID(PUF_VALID), .CAL_FAIL(CAL_FAIL), .CAL_CODE(CAL_CODE),
        .CORE_A(CORE_A), .RD(RD), .WR(WR), .CLR(CLR), .RWR(RWR), .RDATA(RDATA), .CODE(CODE),
        .DIN(DIN), .RAMP_EN(RAMP_EN), .HDR_N(HDR_N), .VCLAMP(VCLAMP), .RQ(RQ)
    );

    soc_driver soc (
        .CLK(CLK), .RST_N(RST_N), .Q(Q), .READY(READY), .PUF_VALID(PUF_VALID),
        .CAL_FAIL(CAL_FAIL), .CAL_CODE(CAL_CODE), .CEN(CEN), .WEN(WEN), .A(A), .D(D),
        .PUF_REQ(PUF_REQ), .DONE(DONE)
    );

endmodule
