// Quick tests of tupnbl_ctrl and tupnbl_cal around core_stub
`timescale 1ns / 1ps

module tb_ctrl;

    `include "ctrl_harness.svh"

    logic [3:0]  set_code, reset_code;
    logic        replica_powerup;
    logic [15:0] seed;

    core_stub core (
        .CLK(CLK), .A(CORE_A), .RD(RD), .WR(WR), .CLR(CLR), .RWR(RWR), .RDATA(RDATA),
        .CODE(CODE), .DIN(DIN), .RAMP_EN(RAMP_EN), .HDR_N(HDR_N), .VCLAMP(VCLAMP),
        .Q(Q), .RQ(RQ), .set_code(set_code), .reset_code(reset_code),
        .replica_powerup(replica_powerup), .seed(seed)
    );

    `include "ctrl_checks.svh"

    // unknown outputs, sampled on both clock edges once reset has been applied
    int x_seen = 0;

    function automatic bit outputs_unknown();
        return (^controls()) === 1'bx;
    endfunction

    always @(CLK) begin
        #2;
        if (xcheck && outputs_unknown())
            x_seen++;
    end

    int memory_code_mismatch = 0;

    always @(posedge CLK)
        if (READY === 1'b1 && CODE !== CAL_CODE)
            memory_code_mismatch++;

    // requests that must be ignored in start-up
    task automatic soc_busy(input int cycle);
        CEN = 1'b0;
        WEN = 1'b0;
        A = 4'd5;
        D = 16'ha5a5;
        PUF_REQ = request_cycle(cycle);
    endtask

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

    // the stand-in's power-up, as the shared checks expect it
    function automatic logic [15:0] expected_word(input int row);
        return core.powerup_word(seed, row);
    endfunction

    function automatic logic replica_powerup_state();
        return replica_powerup;
    endfunction

    // Reset, run a whole start-up and record it, until READY has been seen
    // for two cycles.
    task automatic startup(input logic [3:0] set_need, input logic [3:0] reset_need,
                           input logic replica, input logic [15:0] pattern, input bit with_noise);
        assert_reset();
        set_code = set_need;
        reset_code = reset_need;
        replica_powerup = replica;
        seed = pattern;
        release_and_record(with_noise);
    endtask

    // the shared checks and the clamp's release after 6 cycles
    task automatic check_startup(input string name, output int cal_cycles);
        check_sequence(name, cal_cycles);
        check(trace_supply[6] != SUPPLY_CLAMP, {name, ": clamp released after 6 cycles"});
    endtask

    task automatic calibration_case(input string name, input logic [3:0] set_need,
                                    input logic [3:0] reset_need, input logic replica,
                                    input logic [2:0] code_expected, input logic fail_expected);
        startup(set_need, reset_need, replica, 16'h3c5a ^ {12'h0, set_need}, 0);
        check_startup(name, cal_cycles);
        check(CAL_CODE === code_expected, $sformatf("%s: code %0d, expected %0d", name, CAL_CODE, code_expected));
        check(CAL_FAIL === fail_expected, $sformatf("%s: CAL_FAIL %b, expected %b", name, CAL_FAIL, fail_expected));
    endtask

    initial begin
        int writes_before;
        int edges_before, gated_before, clk_before;
        logic [2:0] phase_held;
        logic [6:0] count_held;

        RST_N = 1'b1;
        PUF_REQ = 1'b0;

        // reset and a plain start-up
        assert_reset();
        check(!outputs_unknown(), "reset: outputs known at once");
        check(reset_state(), "reset: header, clamp and feeder off, clearing, not ready");
        startup(4'd0, 4'd0, 1'b0, 16'h0001, 0);
        check_startup("plain", cal_cycles);
        check(CAL_CODE === 3'd1 && CAL_FAIL === 1'b0, "plain: replica writes at code 0, ends at 1");
        check(cal_cycles == 2, $sformatf("plain: one calibration step takes 2 cycles (%0d)", cal_cycles));
        check(core.writes == 0, "plain: no array write in start-up");

        // requests during start-up
        writes_before = core.writes;
        startup(4'd3, 4'd3, 1'b1, 16'h0002, 1);
        check_startup("noisy", cal_cycles);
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
        check_startup("memory", cal_cycles);
        check(CAL_CODE === 3'd3, "memory: calibrated to code 3");
        phase_held = dut.phase;
        count_held = dut.count;
        edges_before = gated_edges;
        repeat (20) @(posedge CLK);
        check(gated_edges == edges_before,
              $sformatf("memory: controller clock still while idle (%0d edges)", gated_edges - edges_before));
        edges_before = gated_edges;
        write_and_read_rows();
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
        check_startup("rerun", cal_cycles);
        edges_before = gated_edges;
        repeat (20) @(posedge CLK);
        check(gated_edges == edges_before, "rerun: controller clock stops again after READY");
        check(CAL_CODE === 3'd6 && CAL_FAIL === 1'b0, "rerun: calibration starts again from code 0");

        // reset in the middle of the ramp
        reset_in_ramp();
        check(VCLAMP === 1'b0 && HDR_N === 1'b1 && RAMP_EN === 1'b0 && CLR === 1'b1 && !outputs_unknown(),
              "mid-ramp reset: feeder off and clearing at once, outputs known");
        set_code = 4'd1;
        reset_code = 4'd1;
        seed = 16'h0004;
        repeat (2) @(posedge CLK);
        #3 RST_N = 1'b1;
        @(posedge dut.rst_n);
        record_until_ready();
        check_startup("after mid-ramp reset", cal_cycles);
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
