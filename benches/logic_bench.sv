// Logic bench: tupnbl_ctrl and tupnbl_cal around the real-number model, with model/tupnbl_tt.txt
`timescale 1ns / 1ps

module logic_bench;

    localparam int MAX_TRACE = 600;

    // operations seen by the core at CLK rise
    localparam int OP_NONE = 0;
    localparam int OP_CLR  = 1;
    localparam int OP_RD   = 2;
    localparam int OP_RWR  = 3;
    localparam int OP_WR   = 4;
    localparam int OP_MANY = 5;

    // array supply controls at CLK rise
    localparam int SUPPLY_CLAMP = 0;
    localparam int SUPPLY_RAMP  = 1;
    localparam int SUPPLY_MAIN  = 2;
    localparam int SUPPLY_BAD   = 3;
    localparam int SUPPLY_OFF   = 4;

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
    real         supply = 0.0;

    always #10 CLK = !CLK;

    tupnbl_ctrl controller (
        .CLK(CLK), .RST_N(RST_N), .CEN(CEN), .WEN(WEN), .A(A), .D(D), .PUF_REQ(PUF_REQ),
        .READY(READY), .PUF_VALID(PUF_VALID), .CAL_FAIL(CAL_FAIL), .CAL_CODE(CAL_CODE),
        .CORE_A(CORE_A), .RD(RD), .WR(WR), .CLR(CLR), .RWR(RWR), .RDATA(RDATA), .CODE(CODE),
        .DIN(DIN), .RAMP_EN(RAMP_EN), .HDR_N(HDR_N), .VCLAMP(VCLAMP), .RQ(RQ)
    );

    tupnbl_model #(.PARAMETERS("model/tupnbl_tt.txt")) model (
        .VDD(supply), .VSS(0.0), .CLK(CLK), .A(CORE_A), .RD(RD), .WR(WR), .CLR(CLR), .RWR(RWR),
        .RDATA(RDATA), .CODE(CODE), .DIN(DIN), .Q(Q), .RQ(RQ), .RAMP_EN(RAMP_EN), .HDR_N(HDR_N),
        .VCLAMP(VCLAMP)
    );

    // results
    int passed = 0;
    int failed = 0;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s", what);
        end
    endtask

    // Reset test. From the first assertion of RST_N every output bit is sampled 2 ns after each CLK
    // edge, Q while PUF_VALID is high or after a memory-mode read, and each bit ever unknown counts once.
    bit          xcheck = 0;
    bit          q_known_due = 0;
    logic [36:0] x_control = '0;
    logic [15:0] x_q = '0;

    function automatic logic [36:0] controls();
        return {READY, PUF_VALID, CAL_FAIL, CAL_CODE, CORE_A, RD, WR, CLR, RWR, RDATA, CODE, DIN, RAMP_EN,
                HDR_N, VCLAMP};
    endfunction

    always @(CLK) begin
        logic [36:0] now;
        #2;
        now = controls();
        if (xcheck)
            for (int k = 0; k < 37; k++)
                if (now[k] !== 1'b0 && now[k] !== 1'b1)
                    x_control[k] = 1'b1;
        if (xcheck && (PUF_VALID === 1'b1 || q_known_due))
            for (int k = 0; k < 16; k++)
                if (Q[k] !== 1'b0 && Q[k] !== 1'b1)
                    x_q[k] = 1'b1;
    end

    function automatic int x_outputs();
        return $countones(x_control) + $countones(x_q);
    endfunction

    // cycle trace from the release of the controller's reset
    bit          recording = 0;
    int          cycles = 0;
    int          trace_op     [MAX_TRACE];
    int          trace_supply [MAX_TRACE];
    logic [3:0]  trace_row    [MAX_TRACE];
    logic        trace_valid  [MAX_TRACE];
    logic        trace_ready  [MAX_TRACE];
    logic [15:0] trace_q      [MAX_TRACE];
    logic [2:0]  trace_code   [MAX_TRACE];
    logic        trace_rdata  [MAX_TRACE];
    logic [15:0] words        [16];

    always @(posedge CLK) begin
        if (recording && cycles < MAX_TRACE) begin
            case ({CLR, RD, RWR, WR})
                4'b0000: trace_op[cycles] = OP_NONE;
                4'b1000: trace_op[cycles] = OP_CLR;
                4'b0100: trace_op[cycles] = OP_RD;
                4'b0010: trace_op[cycles] = OP_RWR;
                4'b0001: trace_op[cycles] = OP_WR;
                default: trace_op[cycles] = OP_MANY;
            endcase
            case ({VCLAMP, HDR_N, RAMP_EN})
                3'b110:  trace_supply[cycles] = SUPPLY_CLAMP;
                3'b011:  trace_supply[cycles] = SUPPLY_RAMP;
                3'b000:  trace_supply[cycles] = SUPPLY_MAIN;
                3'b010:  trace_supply[cycles] = SUPPLY_OFF;
                default: trace_supply[cycles] = SUPPLY_BAD;
            endcase
            trace_row[cycles]   = CORE_A;
            trace_valid[cycles] = PUF_VALID;
            trace_ready[cycles] = READY;
            trace_q[cycles]     = Q;
            trace_code[cycles]  = CODE;
            trace_rdata[cycles] = RDATA;
            cycles++;
        end
    end

    // SoC side during start-up: quiet (unknown inputs) or busy (accesses and PUF_REQ pulses that must
    // be ignored). Drives change 1 ns after CLK fall, to avoid a race with the controller.
    bit busy = 0;

    function automatic bit request_cycle(input int cycle);
        return cycle == 8 || cycle == 60 || cycle == 153 || cycle == 160 || cycle == 172;
    endfunction

    always @(negedge CLK) begin
        #1;
        if (recording) begin
            if (READY === 1'b1) begin
                CEN = 1'b1;
                WEN = 1'b1;
                A = 4'd0;
                D = 16'h0000;
                PUF_REQ = 1'b0;
            end else if (busy) begin
                CEN = 1'b0;
                WEN = cycles[0];
                A = cycles[3:0];
                D = 16'ha5a5 ^ 16'(cycles);
                PUF_REQ = request_cycle(cycles);
            end else begin
                CEN = 1'bx;
                WEN = 1'bx;
                A = 4'bxxxx;
                D = 16'hxxxx;
                PUF_REQ = 1'b0;
            end
        end
    end

    task automatic record_until_ready();
        int seen;
        cycles = 0;
        recording = 1;
        seen = 0;
        for (int k = 0; k < MAX_TRACE - 2 && seen < 2; k++) begin
            @(posedge CLK);
            #1;
            if (READY === 1'b1)
                seen++;
        end
        recording = 0;
        CEN = 1'b1;
        WEN = 1'b1;
        A = 4'd0;
        D = 16'h0000;
        PUF_REQ = 1'b0;
    endtask

    // Reset with the replica's needs set, and record a whole start-up
    task automatic startup(input int need_one, input int need_zero, input bit with_requests);
        @(posedge CLK);
        #3 RST_N = 1'b0;
        #1 xcheck = 1;
        q_known_due = 0;
        model.replica_need[1] = need_one;
        model.replica_need[0] = need_zero;
        busy = with_requests;
        CEN = 1'bx;
        WEN = 1'bx;
        A = 4'bxxxx;
        D = 16'hxxxx;
        PUF_REQ = 1'b0;
        repeat (3) @(posedge CLK);
        #3 RST_N = 1'b1;
        @(posedge controller.rst_n);
        record_until_ready();
    endtask

    // The recorded start-up against the sequence; the cycles from the last power-up word to READY
    task automatic check_sequence(input string name, output int cal_cycles);
        int at, read_start, cal_start, last_word, first_ready;
        bit ok;

        at = 0;
        ok = trace_supply[at] == SUPPLY_OFF && trace_op[at] == OP_CLR;
        at++;
        check(ok, {name, ": first clear access with the header off and the clamp still off"});

        ok = 1;
        for (int k = 0; k < 5; k++) begin
            ok &= trace_supply[at] == SUPPLY_CLAMP && trace_op[at] == OP_CLR;
            at++;
        end
        check(ok, {name, ": 5 more clear accesses, clamped"});

        ok = 1;
        for (int k = 0; k < 128; k++) begin
            ok &= trace_supply[at] == SUPPLY_RAMP && trace_op[at] == OP_NONE;
            at++;
        end
        check(ok, {name, ": 128 ramp cycles"});

        ok = 1;
        for (int k = 0; k < 4; k++) begin
            ok &= trace_supply[at] == SUPPLY_MAIN && trace_op[at] == OP_NONE;
            at++;
        end
        check(ok, {name, ": 4 main-header cycles before the read"});

        read_start = at;
        ok = 1;
        for (int k = 0; k < 16; k++) begin
            ok &= trace_supply[at] == SUPPLY_MAIN && trace_op[at] == OP_RD && trace_row[at] == k;
            at++;
        end
        check(ok, {name, ": 16 power-up reads on rows 0 to 15"});

        ok = 1;
        for (int k = 0; k < at + 4 && k < cycles; k++)
            ok &= trace_valid[k] === (k > read_start && k <= read_start + 16);
        check(ok, {name, ": PUF_VALID in the 16 cycles after each read"});

        ok = 1;
        for (int k = 0; k < 16; k++) begin
            words[k] = trace_q[read_start + 1 + k];
            ok &= words[k] === model.powerup_word(k);
        end
        check(ok, {name, ": the 16 power-up words on Q under PUF_VALID"});

        cal_start = at;
        ok = 1;
        while (at < cycles && trace_op[at] == OP_RWR) begin
            ok &= trace_row[at] == 4'd15 && trace_supply[at] == SUPPLY_MAIN;
            at++;
        end
        check(ok && (at - cal_start) % 2 == 0 && at > cal_start,
              {name, ": calibration writes the replica row in pairs"});
        check(trace_rdata[cal_start] === !model.powerup_bit(256),
              {name, ": first replica write is the complement of its power-up state"});
        ok = 1;
        for (int k = cal_start; k + 1 < at; k += 2)
            ok &= trace_rdata[k + 1] === !trace_rdata[k] && trace_code[k] === trace_code[k + 1]
                  && trace_code[k] === 3'((k - cal_start) / 2);
        check(ok, {name, ": each step writes back at the same code, codes rise from 0"});

        last_word = read_start + 16;
        first_ready = -1;
        for (int k = 0; k < cycles; k++)
            if (first_ready < 0 && trace_ready[k] === 1'b1)
                first_ready = k;
        check(first_ready == at, {name, ": READY right after the last replica write"});
        cal_cycles = first_ready - last_word;
        check(first_ready > 0 && cal_cycles <= 64, $sformatf("%s: READY %0d cycles after the read", name, cal_cycles));
        check(model.supply_faults == 0, {name, ": clamp, feeder and header never overlap"});
    endtask

    // memory-mode accesses, launched on CLK fall
    task automatic soc_write(input logic [3:0] row, input logic [15:0] data);
        @(negedge CLK);
        #1;
        CEN = 1'b0;
        WEN = 1'b0;
        A = row;
        D = data;
        @(negedge CLK);
        #1;
        CEN = 1'b1;
        WEN = 1'b1;
    endtask

    task automatic soc_read(input logic [3:0] row, output logic [15:0] data);
        @(negedge CLK);
        #1;
        CEN = 1'b0;
        WEN = 1'b1;
        A = row;
        @(negedge CLK);
        #1;
        CEN = 1'b1;
        q_known_due = 1;
        @(posedge CLK);
        data = Q;
    endtask

    int cal_cycles;

    task automatic calibration_case(input string name, input int need_one, input int need_zero,
                                    input logic [2:0] code_expected, input logic fail_expected);
        startup(need_one, need_zero, 0);
        check_sequence(name, cal_cycles);
        check(CAL_CODE === code_expected, $sformatf("%s: code %0d, expected %0d", name, CAL_CODE, code_expected));
        check(CAL_FAIL === fail_expected, $sformatf("%s: CAL_FAIL %b, expected %b", name, CAL_FAIL, fail_expected));
    endtask

    initial begin
        logic [15:0] word;
        logic [15:0] response [16];
        int writes_before, model_need;
        bit ok;

        RST_N = 1'bx;
        CEN = 1'bx;
        WEN = 1'bx;
        A = 4'bxxxx;
        D = 16'hxxxx;
        PUF_REQ = 1'bx;
        #0.1 supply = model.vdd_run;

        // power-on reset
        #5 RST_N = 1'b0;
        #1 xcheck = 1;
        PUF_REQ = 1'b0;
        check((^controls()) !== 1'bx, "reset: every control output known at once");
        check(VCLAMP === 1'b0 && HDR_N === 1'b1 && RAMP_EN === 1'b0 && CLR === 1'b1 && READY === 1'b0,
              "reset: header, clamp and feeder off, clearing, not ready");

        // start-up with the replica as the parameter file has it
        model_need = model.replica_need[1];
        startup(model_need, model_need, 0);
        check_sequence("start-up", cal_cycles);
        check(CAL_CODE === 3'(model_need + 1 > 7 ? 7 : model_need + 1) && CAL_FAIL === 1'b0,
              $sformatf("start-up: code %0d for the model's replica need %0d", CAL_CODE, model_need));
        check(model.writes == 0, "start-up: no array write");
        for (int row = 0; row < 16; row++)
            response[row] = words[row];

        // every replica need from 0 to 7, and one that code 7 does not meet
        for (int need = 0; need < 8; need++)
            calibration_case($sformatf("need %0d", need), need, need, 3'(need + 1 > 7 ? 7 : need + 1), 1'b0);
        calibration_case("never", 8, 8, 3'd7, 1'b1);
        check(cal_cycles == 16, $sformatf("never: 8 steps in 16 cycles (%0d)", cal_cycles));
        calibration_case("ones at 2, zeros at 5", 2, 5, 3'd6, 1'b0);
        calibration_case("ones at 6, zeros at 1", 6, 1, 3'd7, 1'b0);

        // accesses and PUF_REQ during start-up
        writes_before = model.writes;
        startup(3, 3, 1);
        check_sequence("busy", cal_cycles);
        check(model.writes == writes_before, "busy: no SoC write reached the array in start-up");
        check(CAL_CODE === 3'd4 && CAL_FAIL === 1'b0, "busy: code 4 for a need of 3, nothing lost");

        // memory mode
        startup(model_need, model_need, 0);
        check_sequence("memory", cal_cycles);
        writes_before = model.writes;
        for (int row = 0; row < 16; row++)
            soc_write(row[3:0], 16'h1111 * row[3:0] ^ 16'h8001);
        check(model.writes == writes_before + 16, "memory: 16 SoC writes reach the array");
        ok = 1;
        for (int row = 0; row < 16; row++) begin
            soc_read(row[3:0], word);
            ok &= word === (16'h1111 * row[3:0] ^ 16'h8001);
        end
        check(ok, "memory: 16 reads return the words written");
        soc_write(4'd9, 16'h0ff0);
        soc_read(4'd3, word);
        check(word === (16'h3333 ^ 16'h8001), "memory: a write leaves the other rows alone");
        soc_read(4'd9, word);
        check(word === 16'h0ff0, "memory: row 9 rewritten");

        // PUF_REQ from memory mode runs start-up again and gives the same response
        @(negedge CLK);
        #1 PUF_REQ = 1'b1;
        @(negedge CLK);
        #1 PUF_REQ = 1'b0;
        check(READY === 1'b0 && CLR === 1'b1 && VCLAMP === 1'b0, "rerun: PUF_REQ drops READY and clears");
        q_known_due = 0;
        record_until_ready();
        check_sequence("rerun", cal_cycles);
        ok = 1;
        for (int k = 0; k < 16; k++)
            ok &= words[k] === response[k];
        check(ok, "rerun: the same power-up response as the first start-up");
        soc_read(4'd9, word);
        check(word === response[9], "rerun: the written data is gone, the power-up word is back");

        // reset in the middle of the ramp
        @(posedge CLK);
        #3 RST_N = 1'b0;
        #1;
        check(VCLAMP === 1'b0 && HDR_N === 1'b1 && RAMP_EN === 1'b0 && CLR === 1'b1 && READY === 1'b0,
              "reset from memory mode: header off and clearing at once");
        repeat (3) @(posedge CLK);
        #3 RST_N = 1'b1;
        for (int k = 0; k < 400 && RAMP_EN !== 1'b1; k++)
            @(posedge CLK);
        repeat (50) @(posedge CLK);
        #3 RST_N = 1'b0;
        #1;
        check(VCLAMP === 1'b0 && HDR_N === 1'b1 && RAMP_EN === 1'b0 && CLR === 1'b1,
              "mid-ramp reset: feeder off and clearing at once");
        repeat (2) @(posedge CLK);
        #3 RST_N = 1'b1;
        @(posedge controller.rst_n);
        record_until_ready();
        check_sequence("after mid-ramp reset", cal_cycles);

        $display("%0d checks passed, %0d failed", passed, failed);
        $display("failures = %0d", failed);
        $display("x_outputs = %0d", x_outputs());
        $finish;
    end

    // bound the whole run
    initial begin
        #5ms;
        $display("logic_bench: time limit, %0d checks passed and %0d failed so far", passed, failed);
        $finish_and_return(1);
    end

endmodule
