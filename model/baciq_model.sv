// baciq_model: the modulator as the model sees it: the analog part's real-number model (model/baciq_analog.sv)
// around the project's sequencer (rtl/baciq_seq.sv), wired as in spice/baciq_mod.spice: the sequencer's selects go
// to the analog part (the clock generator's retiming is the analog part's capture at the end of Phi1), the
// comparator decisions come back to the sequencer's de-swap, which gives OUTI and OUTQ.
//
// CMPA and CMPB are brought out as well: the frozen reference loop (+frozen) needs no de-swap, and there a bench
// takes v_I from CMPB and v_Q from CMPA (see baciq_analog's header).
`timescale 1ps / 1ps

module baciq_model (
    input  logic       CLK,          // 16 MHz; Phi1 = CLK high, Phi2 = CLK low
    input  logic       RSTN,         // the sequencer's reset (active low)
    input  logic [1:0] TEST,         // 00 normal, 01/10 roles frozen (state 1/2), 11 inputs at common mode
    input  logic [3:0] TRIM,         // static trim word (C_inQ)
    input  real        VI, VQ,       // differential input voltages (V)
    output logic       OUTI, OUTQ,   // the de-swapped one-bit streams
    output logic       CMPA, CMPB    // the comparator decisions of half A and half B
);
    logic SEL, SIGA, SIGB, EXC, SHORT;

    baciq_seq u_seq (
        .CLK(CLK), .RSTN(RSTN), .TEST(TEST), .CMPA(CMPA), .CMPB(CMPB),
        .SEL(SEL), .SIGA(SIGA), .SIGB(SIGB), .EXC(EXC), .SHORT(SHORT), .OUTI(OUTI), .OUTQ(OUTQ)
    );

    baciq_analog u_ana (
        .CLK(CLK), .SEL(SEL), .SIGA(SIGA), .SIGB(SIGB), .EXC(EXC), .SHORT(SHORT), .TRIM(TRIM),
        .VI(VI), .VQ(VQ), .CMPA(CMPA), .CMPB(CMPB)
    );
endmodule
