// Logic bench: tupnbl_ctrl and tupnbl_cal around the real-number model, with model/tupnbl_tt.txt
`timescale 1ns / 1ps

module logic_bench;

    `include "ctrl_harness.svh"
    `include "model_core.svh"

    `include "ctrl_checks.svh"

    // Reset test. From the first assertion of RST_N every output bit is sampled 2 ns after each CLK
    // edge, Q while PUF_VALID is high or after a memory-mode read, and each bit ever unknown counts once.
    logic [36:0] x_control = '0;
    logic [15:0] x_q = '0;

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

    // accesses and PUF_REQ pulses that must be ignored in start-up
    task automatic soc_busy(input int cycle);
        CEN = 1'b0;
        WEN = cycle[0];
        A = cycle[3:0];
        D = 16'ha5a5 ^ 16'(cycle);
        PUF_REQ = request_cycle(cycle);
    endtask

    // the model's power-up, as the shared checks expect it
    function automatic logic [15:0] expected_word(input int row);
        return core.powerup_word(row);
    endfunction

    function automatic logic replica_powerup_state();
        return core.powerup_bit(256);
    endfunction

    // Reset with the replica's needs set, and record a whole start-up
    task automatic startup(input int need_one, input int need_zero, input bit with_requests);
        assert_reset();
        core.replica_need[1] = need_one;
        core.replica_need[0] = need_zero;
        release_and_record(with_requests);
    endtask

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

        #0.1 supply = core.vdd_run;

        // power-on reset
        #5 RST_N = 1'b0;
        #1 xcheck = 1;
        PUF_REQ = 1'b0;
        check((^controls()) !== 1'bx, "reset: every control output known at once");
        check(reset_state(), "reset: header, clamp and feeder off, clearing, not ready");

        // start-up with the replica as the parameter file has it
        model_need = core.replica_need[1];
        startup(model_need, model_need, 0);
        check_sequence("start-up", cal_cycles);
        check(CAL_CODE === 3'(model_need + 1 > 7 ? 7 : model_need + 1) && CAL_FAIL === 1'b0,
              $sformatf("start-up: code %0d for the model's replica need %0d", CAL_CODE, model_need));
        check(core.writes == 0, "start-up: no array write");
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
        writes_before = core.writes;
        startup(3, 3, 1);
        check_sequence("busy", cal_cycles);
        check(core.writes == writes_before, "busy: no SoC write reached the array in start-up");
        check(CAL_CODE === 3'd4 && CAL_FAIL === 1'b0, "busy: code 4 for a need of 3, nothing lost");

        // memory mode
        startup(model_need, model_need, 0);
        check_sequence("memory", cal_cycles);
        write_and_read_rows();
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
        reset_in_ramp();
        check(VCLAMP === 1'b0 && HDR_N === 1'b1 && RAMP_EN === 1'b0 && CLR === 1'b1,
              "mid-ramp reset: feeder off and clearing at once");
        repeat (2) @(posedge CLK);
        #3 RST_N = 1'b1;
        @(posedge dut.rst_n);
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
