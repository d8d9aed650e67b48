// Start-up trace and checks of the controller's checking testbenches, included after ctrl_harness.svh

    // The testbench names its core (the stand-in or the model) core, and defines soc_busy,
    // expected_word and replica_powerup_state for it.

    localparam int MAX_TRACE = 600;

    // operations seen by the core at CLK rise, and its array supply controls
    typedef enum int {OP_NONE, OP_CLR, OP_RD, OP_RWR, OP_WR, OP_MANY} operation;
    typedef enum int {SUPPLY_CLAMP, SUPPLY_RAMP, SUPPLY_MAIN, SUPPLY_BAD, SUPPLY_OFF} supply_state;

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

    // unknown outputs count from the first assertion of RST_N
    bit xcheck = 0;

    function automatic logic [36:0] controls();
        return {READY, PUF_VALID, CAL_FAIL, CAL_CODE, CORE_A, RD, WR, CLR, RWR, RDATA, CODE, DIN, RAMP_EN,
                HDR_N, VCLAMP};
    endfunction

    function automatic bit reset_state();
        return VCLAMP === 1'b0 && HDR_N === 1'b1 && RAMP_EN === 1'b0 && CLR === 1'b1 && READY === 1'b0;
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

    // SoC side during start-up: quiet (unknown inputs) or busy (the testbench's own accesses and
    // PUF_REQ pulses, which must be ignored). Drives change 1 ns after CLK fall, to avoid a race with
    // the controller.
    bit busy = 0;

    function automatic bit request_cycle(input int cycle);
        return cycle == 8 || cycle == 60 || cycle == 153 || cycle == 160 || cycle == 172;
    endfunction

    task automatic soc_unknown();
        {CEN, WEN, A, D, PUF_REQ} = {1'bx, 1'bx, 4'bxxxx, 16'hxxxx, 1'b0};
    endtask

    always @(negedge CLK) begin
        #1;
        if (recording) begin
            if (READY === 1'b1)
                soc_idle();
            else if (busy)
                soc_busy(cycles);
            else
                soc_unknown();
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
        soc_idle();
    endtask

    // Reset is asserted on its own, so that the testbench can set up its core's power-up while it is
    // held, and then released with the trace recorded until READY.
    task automatic assert_reset();
        @(posedge CLK);
        #3 RST_N = 1'b0;
        #1 xcheck = 1;
    endtask

    task automatic release_and_record(input bit with_requests);
        q_known_due = 0;
        busy = with_requests;
        soc_unknown();
        repeat (3) @(posedge CLK);
        #3 RST_N = 1'b1;
        @(posedge dut.rst_n);
        record_until_ready();
    endtask

    // Reset from memory mode, released, then asserted again 50 cycles into the ramp
    task automatic reset_in_ramp();
        assert_reset();
        check(reset_state(), "reset from memory mode: header off and clearing at once");
        repeat (3) @(posedge CLK);
        #3 RST_N = 1'b1;
        for (int k = 0; k < 400 && RAMP_EN !== 1'b1; k++)
            @(posedge CLK);
        repeat (50) @(posedge CLK);
        #3 RST_N = 1'b0;
        #1;
    endtask

    // whether each cycle of a span of the trace has the given supply controls and operation
    function automatic bit span(input int first, input int count, input int supply, input int op);
        bit ok = 1;
        for (int k = first; k < first + count; k++)
            ok &= trace_supply[k] == supply && trace_op[k] == op;
        return ok;
    endfunction

    // The recorded start-up against the sequence; the cycles from the last power-up word to READY
    task automatic check_sequence(input string name, output int cal_cycles);
        int at, read_start, cal_start, last_word, first_ready;
        bit ok;

        check(span(0, 1, SUPPLY_OFF, OP_CLR),
              {name, ": first clear access with the header off and the clamp still off"});
        check(span(1, 5, SUPPLY_CLAMP, OP_CLR), {name, ": 5 more clear accesses, clamped"});
        check(span(6, 128, SUPPLY_RAMP, OP_NONE), {name, ": 128 ramp cycles"});
        check(span(134, 4, SUPPLY_MAIN, OP_NONE), {name, ": 4 main-header cycles before the read"});

        read_start = 138;
        at = read_start;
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
            ok &= words[k] === expected_word(k);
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
        check(trace_rdata[cal_start] === !replica_powerup_state(),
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
        check(core.supply_faults == 0, {name, ": clamp, feeder and header never overlap"});
    endtask

    int cal_cycles;

    // a word in every row, each read back
    task automatic write_and_read_rows();
        int writes_before;
        logic [15:0] word;
        bit ok;

        writes_before = core.writes;
        for (int row = 0; row < 16; row++)
            soc_write(row[3:0], 16'h1111 * row[3:0] ^ 16'h8001);
        check(core.writes == writes_before + 16, "memory: 16 SoC writes reach the array");
        ok = 1;
        for (int row = 0; row < 16; row++) begin
            soc_read(row[3:0], word);
            ok &= word === (16'h1111 * row[3:0] ^ 16'h8001);
        end
        check(ok, "memory: 16 reads return the words written");
    endtask
