// The core's real-number model on the controller's core pins, after ctrl_harness.svh

    real supply = 0.0;

    tupnbl_model core (
        .VDD(supply), .VSS(0.0), .CLK(CLK), .A(CORE_A), .RD(RD), .WR(WR), .CLR(CLR), .RWR(RWR),
        .RDATA(RDATA), .CODE(CODE), .DIN(DIN), .Q(Q), .RQ(RQ), .RAMP_EN(RAMP_EN), .HDR_N(HDR_N),
        .VCLAMP(VCLAMP)
    );
