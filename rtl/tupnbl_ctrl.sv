// Start-up sequencer and memory-mode mux for tupnbl. After reset, or a PUF_REQ
// once READY is high, it clears every row at once with the array supply cut,
// ramps the array supply, turns on the main header, reads the 16 power-up words
// and runs the boost calibrator, driving the core itself and launching on CLK
// fall. Once READY is high the SoC's CEN, WEN, A and D pass straight through,
// and the flops' clock stops until the next PUF_REQ.

module tupnbl_ctrl (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        CEN,
    input  logic        WEN,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic        PUF_REQ,
    output logic        READY,
    output logic        PUF_VALID,
    output logic        CAL_FAIL,
    output logic [2:0]  CAL_CODE,

    output logic [3:0]  CORE_A,
    output logic        RD,
    output logic        WR,
    output logic        CLR,
    output logic        RWR,
    output logic        RDATA,
    output logic [2:0]  CODE,
    output logic [15:0] DIN,
    output logic        RAMP_EN,
    output logic        HDR_N,
    output logic        VCLAMP,
    input  logic        RQ
);

    localparam logic [2:0] CLEAR  = 3'd1;
    localparam logic [2:0] RAMP   = 3'd2;
    localparam logic [2:0] MAIN   = 3'd3;
    localparam logic [2:0] READ   = 3'd4;
    localparam logic [2:0] CAL    = 3'd5;
    localparam logic [2:0] MEMORY = 3'd6;

    logic [1:0] reset_sync;
    logic       rst_n;
    logic [2:0] phase;
    logic [2:0] phase_next;
    logic [6:0] count;
    logic [3:0] row;
    logic       last;
    logic       active;
    logic       cal_rdata;
    logic       cal_finish;
    logic       gated_clk;

    // Clock gate. The clock runs through start-up, while the synchronised reset
    // is low and on a PUF_REQ, so in memory mode the flops draw only leakage.
    // The reset synchroniser holds rst_n low until two edges after RST_N rises,
    // which keeps the clock on for its own release.
    assign active = (phase != MEMORY) || PUF_REQ || !rst_n;

    tupnbl_clock_gate clock_gate (
        .CLK    (CLK),
        .ENABLE (active),
        .GCLK   (gated_clk)
    );

    // reset, asserted at once and released on a falling edge
    always_ff @(negedge gated_clk or negedge RST_N) begin
        if (!RST_N)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end
    assign rst_n = reset_sync[1];

    // phase lengths
    always_comb begin
        case (phase)
            CLEAR:   last = (count == 7'd5);
            RAMP:    last = (count == 7'd127);
            MAIN:    last = (count == 7'd3);
            READ:    last = (count == 7'd15);
            default: last = 1'b0;
        endcase
    end

    always_comb begin
        case (phase)
            CLEAR:   phase_next = last ? RAMP : CLEAR;
            RAMP:    phase_next = last ? MAIN : RAMP;
            MAIN:    phase_next = last ? READ : MAIN;
            READ:    phase_next = last ? CAL : READ;
            CAL:     phase_next = cal_finish ? MEMORY : CAL;
            MEMORY:  phase_next = PUF_REQ ? CLEAR : MEMORY;
            default: phase_next = CLEAR;
        endcase
    end

    // Sequencer. The first clear access runs with the clamp still off, so the
    // cells drain VDDA into the grounded bit-lines before the clamp takes the
    // rest; reset and a PUF_REQ both enter that state.
    always_ff @(negedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            phase     <= CLEAR;
            count     <= 7'd0;
            READY     <= 1'b0;
            PUF_VALID <= 1'b0;
            HDR_N     <= 1'b1;
            VCLAMP    <= 1'b0;
            RAMP_EN   <= 1'b0;
        end else begin
            phase     <= phase_next;
            count     <= (phase_next != phase || phase >= CAL) ? 7'd0 : count + 7'd1;
            READY     <= (phase_next == MEMORY);
            PUF_VALID <= (phase == READ);
            HDR_N     <= (phase_next == CLEAR || phase_next == RAMP);
            VCLAMP    <= (phase_next == CLEAR && phase == CLEAR);
            RAMP_EN   <= (phase_next == RAMP);
        end
    end

    tupnbl_cal calibrator (
        .CLK    (gated_clk),
        .RST_N  (rst_n),
        .CLEAR  (phase < CAL),
        .START  (phase == READ && last),
        .RUN    (phase == CAL),
        .RQ     (RQ),
        .RDATA  (cal_rdata),
        .CODE   (CAL_CODE),
        .FAIL   (CAL_FAIL),
        .FINISH (cal_finish)
    );

    assign row = count[3:0];

    // Core controls. In start-up they change only on CLK fall, and the core's
    // input latches close on CLK rise.
    always_comb begin
        if (READY) begin
            CORE_A = A;
            RD     = !CEN && WEN;
            WR     = !CEN && !WEN;
            CLR    = 1'b0;
            RWR    = 1'b0;
            RDATA  = 1'b0;
            DIN    = D;
        end else begin
            CORE_A = (phase == READ) ? row :
                     (phase == CAL) ? 4'd15 : 4'd0;
            RD     = (phase == READ);
            WR     = 1'b0;
            CLR    = (phase == CLEAR);
            RWR    = (phase == CAL);
            RDATA  = (phase == CAL) && cal_rdata;
            DIN    = 16'h0000;
        end
    end
    assign CODE = CAL_CODE;

endmodule
