// Quick tests of tupnbl_ctrl and tupnbl_cal around core_stub
`timescale 1ns / 1ps

module tb_ctrl;

    localparam int MAX_TRACE = 600;

    // operations seen by the core at CLK rise
    localparam int OP_NONE = 0;
    localparam int OP_CLR  = 1;
    localparam int OP_RD   = 2;
    localparam int OP_RWR  = 3;
    localparam int OP_WR   = 4;
    localparam int OP_MANY = 5;

    // array supply state at CLK rise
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

    logic [3:0]  set_code, reset_code;
    logic        replica_powerup;
    logic [15:0] seed;

    always #10 CLK = !CLK;

    tupnbl_ctrl dut (
        .CLK(CLK), .RST_N(RST_N), .CEN(CEN), .WEN(WEN), .A(A), .D(D), .PUF_REQ(PUF_REQ),
        .READY(READY), .PUF_VALID(PUF_VALID), .CAL_FAIL(CAL_FAIL), .CAL_CODE(CAL_CODE),
        .CORE_A(CORE_A), .RD(RD), .WR(WR), .CLR(CLR), .RWR(RWR), .RDATA(RDATA), .CODE(CODE),
        .DIN(DIN), .RAMP_EN(RAMP_EN), .HDR_N(HDR_N), .VCLAMP(VCLAMP), .RQ(RQ)
    );

    core_stub core (
        .CLK(CLK), .A(CORE_A), .RD(RD), .WR(WR), .CLR(CLR), .RWR(RWR), .RDATA(RDATA),
        .CODE(CODE), .DIN(DIN), .RAMP_EN(RAMP_EN), .HDR_N(HDR_N), .VCLAMP(VCLAMP),
        .Q(Q), .RQ(RQ), .set_code(set_code), .reset_code(reset_code),
        .replica_powerup(replica_powerup), .seed(seed)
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

    // unknown outputs, sampled on both clock edges once reset has been applied
    bit xcheck = 0;
    int x_seen = 0;

    function automatic bit outputs_unknown();
        return ^{READY, PUF_VALID, CAL_FAIL, CAL_CODE, CORE_A, RD, WR, CLR, RWR, RDATA,
                 CODE, DIN, RAMP_EN, HDR_N, VCLAMP} === 1'bx;
    endfunction

    always @(CLK) begin
        #2;
        if (xcheck && outputs_unknown())
            x_seen++;
    end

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
    int          memory_code_mismatch = 0;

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
        if (READY === 1'b1 && CODE !== CAL_CODE)
            memory_code_mismatch++;
    end

    // SoC side during start-up: quiet (unknown inputs) or noisy (requests that
    // must be ignored, with PUF_REQ pulses at chosen trace cycles)
    bit noisy = 0;

    function automatic bit request_cycle(input int cycle);
        return cycle == 8 || cycle == 60 || cycle == 153 || cycle == 160 || cycle == 172;
    endfunction

    // Drives change 1 ns after CLK fall, to avoid a race with the controller.
    always @(negedge CLK) begin
        #1;
        if (recording) begin
            if (READY === 1'b1) begin
                CEN = 1'b1;
                WEN = 1'b1;
                A = 4'd0;
                D = 16'h0000;
                PUF_REQ = 1'b0;
            end else if (noisy) begin
                CEN = 1'b0;
                WEN = 1'b0;
                A = 4'd5;
                D = 16'ha5a5;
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

    // controller's gated clock against CLK
    int gated_edges = 0;
    int gated_falls = 0;
    int clk_falls = 0;

    always @(dut.gated_clk)
        gated_edges++;

    always @(negedge dut.gated_clk)
        gated_falls++;

    always @(negedge CLK)
        clk_falls++;

    function automatic logic [15:0] expected_word(input logic [15:0] s, input int row);
        return core.powerup_word(s, row);
    endfunction

    // Reset, run a whole start-up and record it, until READY has been seen
    // for two cycles.
    task automatic startup(input logic [3:0] set_need, input logic [3:0] reset_need,
                           input logic replica, input logic [15:0] pattern, input bit with_noise);
        @(posedge CLK);
        #3 RST_N = 1'b0;
        #1 xcheck = 1;
        set_code = set_need;
        reset_code = reset_need;
        replica_powerup = replica;
        seed = pattern;
        noisy = with_noise;
        CEN = 1'bx;
        WEN = 1'bx;
        A = 4'bxxxx;
        D = 16'hxxxx;
        PUF_REQ = 1'b0;
        repeat (3) @(posedge CLK);
        #3 RST_N = 1'b1;
        record_until_ready();
    endtask

    task automatic record_until_ready();
        int seen;
        cycles = 0;
        @(posedge dut.rst_n);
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

    // Check the recorded start-up against the sequence and return the cycles
    // from the last power-up word to READY.
    task automatic check_sequence(input string name, input logic [15:0] pattern,
                                  output int cal_cycles);
        int at, read_start, cal_start, last_word, first_ready;
        bit ok;

        at = 0;
        ok = 1;
        ok = trace_supply[at] == SUPPLY_OFF && trace_op[at] == OP_CLR;
        at++;
        check(ok, {name, ": first clear access with the header off and the clamp still off"});

        ok = 1;
        for (int k = 0; k < 5; k++) begin
            ok &= trace_supply[at] == SUPPLY_CLAMP && trace_op[at] == OP_CLR;
            at++;
        end
        check(ok, {name, ": 5 more clear accesses, clamped"});
        check(trace_supply[at] != SUPPLY_CLAMP, {name, ": clamp released after 6 cycles"});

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
        for (int k = 0; k < 16; k++)
            ok &= trace_q[read_start + 1 + k] === expected_word(pattern, k);
        check(ok, {name, ": all 16 power-up words on Q under PUF_VALID"});

        cal_start = at;
        while (at < cycles && trace_op[at] == OP_RWR) begin
            ok &= trace_row[at] == 4'd15 && trace_supply[at] == SUPPLY_MAIN;
            at++;
        end
        check(ok && (at - cal_start) % 2 == 0 && at > cal_start,
              {name, ": calibration writes the replica row in pairs"});
        check(trace_rdata[cal_start] === !replica_powerup,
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
        check(first_ready > 0 && cal_cycles <= 64, {name, ": READY within 64 cycles of the read"});
        check(core.supply_faults == 0, {name, ": clamp, feeder and header never overlap"});
    endtask

    // memory-mode accesses, launched on CLK fall like the controller's own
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
        @(posedge CLK);
        data = Q;
    endtask

    int cal_cycles;

    task automatic calibration_case(input string name, input logic [3:0] set_need,
                                    input logic [3:0] reset_need, input logic replica,
                                    input logic [2:0] code_expected, input logic fail_expected);
        startup(set_need, reset_need, replica, 16'h3c5a ^ {12'h0, set_need}, 0);
        check_sequence(name, 16'h3c5a ^ {12'h0, set_need}, cal_cycles);
        check(CAL_CODE === code_expected, $sformatf("%s: code %0d, expected %0d", name, CAL_CODE, code_expected));
        check(CAL_FAIL === fail_expected, $sformatf("%s: CAL_FAIL %b, expected %b", name, CAL_FAIL, fail_expected));
    endtask

    initial begin
        logic [15:0] word;
        int writes_before;
        int edges_before, gated_before, clk_before;
        logic [2:0] phase_held;
        logic [6:0] count_held;
        bit ok;

        RST_N = 1'b1;
        PUF_REQ = 1'b0;

        // reset and a plain start-up
        @(posedge CLK);
        #3 RST_N = 1'b0;
        #1 xcheck = 1;
        check(!outputs_unknown(), "reset: outputs known at once");
        check(VCLAMP === 1'b0 && HDR_N === 1'b1 && RAMP_EN === 1'b0 && CLR === 1'b1 && READY === 1'b0,
              "reset: header, clamp and feeder off, clearing, not ready");
        startup(4'd0, 4'd0, 1'b0, 16'h0001, 0);
        check_sequence("plain", 16'h0001, cal_cycles);
        check(CAL_CODE === 3'd1 && CAL_FAIL === 1'b0, "plain: replica writes at code 0, ends at 1");
        check(cal_cycles == 2, $sformatf("plain: one calibration step takes 2 cycles (%0d)", cal_cycles));
        check(core.writes == 0, "plain: no array write in start-up");

        // requests during start-up
        writes_before = core.writes;
        startup(4'd3, 4'd3, 1'b1, 16'h0002, 1);
        check_sequence("noisy", 16'h0002, cal_cycles);
        check(core.writes == writes_before, "noisy: CEN low in start-up reached no array write");
        check(CAL_CODE === 3'd4 && CAL_FAIL === 1'b0, "noisy: replica writes first at code 3, ends at 4");

        // calibrator cases
        calibration_case("code 3", 4'd3, 4'd3, 1'b0, 3'd4, 1'b0);
        check(cal_cycles == 8, $sformatf("code 3: 4 steps in 8 cycles (%0d)", cal_cycles));
        calibration_case("code 7 only", 4'd7, 4'd7, 1'b0, 3'd7, 1'b0);
        check(cal_cycles == 16, $sformatf("code 7 only: 8 steps in 16 cycles (%0d)", cal_cycles));
        calibration_case("never", 4'd8, 4'd8, 1'b1, 3'd7, 1'b1);
        check(cal_cycles == 16, $sformatf("never: 8 steps in 16 cycles (%0d)", cal_cycles));
        calibration_case("ones at 2, zeros at 5", 4'd2, 4'd5, 1'b0, 3'd6, 1'b0);
        calibration_case("ones at 6, zeros at 1", 4'd6, 4'd1, 1'b1, 3'd7, 1'b0);
        calibration_case("ones at 0, zeros at 4", 4'd0, 4'd4, 1'b1, 3'd5, 1'b0);
        calibration_case("ones at 0, zeros at 3", 4'd0, 4'd3, 1'b0, 3'd4, 1'b0);

        // memory mode
        startup(4'd2, 4'd2, 1'b0, 16'h0003, 0);
        check_sequence("memory", 16'h0003, cal_cycles);
        check(CAL_CODE === 3'd3, "memory: calibrated to code 3");
        phase_held = dut.phase;
        count_held = dut.count;
        writes_before = core.writes;
        edges_before = gated_edges;
        repeat (20) @(posedge CLK);
        check(gated_edges == edges_before,
              $sformatf("memory: controller clock still while idle (%0d edges)", gated_edges - edges_before));
        edges_before = gated_edges;
        for (int row = 0; row < 16; row++)
            soc_write(row[3:0], 16'h1111 * row[3:0] ^ 16'h8001);
        check(core.writes == writes_before + 16, "memory: 16 SoC writes reach the core");
        ok = 1;
        for (int row = 0; row < 16; row++) begin
            soc_read(row[3:0], word);
            ok &= word === (16'h1111 * row[3:0] ^ 16'h8001);
        end
        check(ok, "memory: 16 SoC reads return the written words");
        check(memory_code_mismatch == 0, "memory: CODE follows CAL_CODE");
        check(gated_edges == edges_before,
              $sformatf("memory: controller clock still through 32 SoC accesses (%0d edges)",
                        gated_edges - edges_before));
        check(dut.phase == phase_held && dut.count == count_held && READY === 1'b1,
              "memory: controller state held");
        @(negedge CLK);
        #1;
        CEN = 1'b1;
        WEN = 1'b0;
        A = 4'd7;
        D = 16'hffff;
        #1;
        check(RD === 1'b0 && WR === 1'b0 && CLR === 1'b0 && RWR === 1'b0 && DIN === 16'hffff && CORE_A === 4'd7,
              "memory: CEN high starts no access; A and D pass through");
        WEN = 1'b1;
        #1;
        check(RD === 1'b0 && WR === 1'b0, "memory: CEN high starts no read either");
        CEN = 1'b0;
        #1;
        check(RD === 1'b1 && WR === 1'b0, "memory: CEN low with WEN high reads");
        WEN = 1'b0;
        #1;
        check(RD === 1'b0 && WR === 1'b1, "memory: CEN and WEN low write");
        @(negedge CLK);
        #1;
        CEN = 1'b1;
        D = 16'h0000;

        // PUF_REQ in memory mode re-runs start-up
        set_code = 4'd5;
        reset_code = 4'd5;
        @(negedge CLK);
        #1 PUF_REQ = 1'b1;
        gated_before = gated_falls;
        clk_before = clk_falls;
        @(negedge CLK);
        #1;
        check(gated_falls == gated_before + 1 && clk_falls == clk_before + 1,
              "rerun: PUF_REQ restarts the controller clock on the next CLK fall");
        check(READY === 1'b0 && VCLAMP === 1'b0 && HDR_N === 1'b1 && CLR === 1'b1,
              "rerun: PUF_REQ drops READY and clears with the clamp still off");
        PUF_REQ = 1'b0;
        cycles = 0;
        recording = 1;
        for (int k = 0; k < MAX_TRACE - 2 && READY !== 1'b1; k++)
            @(posedge CLK);
        repeat (2) @(posedge CLK);
        recording = 0;
        check(clk_falls - clk_before > 150 && gated_falls - gated_before == clk_falls - clk_before - 2,
              $sformatf("rerun: controller clock follows CLK until READY (%0d of %0d falls)",
                        gated_falls - gated_before, clk_falls - clk_before));
        check_sequence("rerun", 16'h0003, cal_cycles);
        edges_before = gated_edges;
        repeat (20) @(posedge CLK);
        check(gated_edges == edges_before, "rerun: controller clock stops again after READY");
        check(CAL_CODE === 3'd6 && CAL_FAIL === 1'b0, "rerun: calibration starts again from code 0");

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
        check(VCLAMP === 1'b0 && HDR_N === 1'b1 && RAMP_EN === 1'b0 && CLR === 1'b1 && !outputs_unknown(),
              "mid-ramp reset: feeder off and clearing at once, outputs known");
        set_code = 4'd1;
        reset_code = 4'd1;
        seed = 16'h0004;
        repeat (2) @(posedge CLK);
        #3 RST_N = 1'b1;
        record_until_ready();
        check_sequence("after mid-ramp reset", 16'h0004, cal_cycles);
        check(CAL_CODE === 3'd2, "after mid-ramp reset: code 2");

        check(x_seen == 0, $sformatf("no unknown output after reset (%0d seen)", x_seen));

        $display("%0d passed, %0d failed", passed, failed);
        $finish_and_return(failed != 0);
    end

    // bound the whole run
    initial begin
        #2ms;
        $display("FAIL time limit");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish_and_return(1);
    end

endmodule
