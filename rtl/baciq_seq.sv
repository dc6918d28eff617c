// Baciq swap and chop sequencer with its test decode and the de-swap of the comparator decisions.
//
// Sample n starts at CLK's rising edge: Phi1 (CLK high) samples, Phi2 (CLK low) transfers. The clock generator
// retimes every select that this block drives (SEL, SIGA, SIGB, EXC, SHORT) through latches, so that a select
// reaches only switches that are open while it changes. SEL and EXC are registered on the rising edge; SIGA, SIGB
// and SHORT are decoded from SEL and the static TEST word without registers of their own (each changes only with SEL,
// at most one input at a time, so no glitch reaches the latches): four flip-flops in all, since every transistor of
// this block is simulated in the whole modulator run.
//
//   SEL   0: half A plays I and half B plays Q; 1: the reverse. Toggles every sample when swapping.
//   SIGA  1: half A applies sigma = -1 in this sample (its charges enter crossed); 0: sigma = +1.
//   SIGB  the same for half B. When swapping, the half that plays I has sigma = +1: SIGA = SEL, SIGB = !SEL.
//   EXC   which capacitor of each stage's C_out/C_CP pair is the feedback capacitor; toggles every sample in
//         every TEST code, so that the state is never reset in a frozen mode.
//   SHORT both input pairs sample VCMI (idle channel).
//
//   TEST  00 normal swapping; 01 roles frozen in state 1 (A = I) and 10 in state 2 (A = Q), both halves at
//         sigma = +1 (each half becomes the low-pass prototype of the loop, a DC production test); 11 swapping
//         on with the inputs shorted to common mode.
//
// De-swap: the comparators fire at the end of Phi2 of sample n-1 on the states x2(n), so their decisions are
// v(n) and belong to sample n. They are captured at CLK's falling edge inside sample n, when SEL already holds
// the roles of sample n: OUTI(n) is half A's decision if A plays I in sample n, else half B's.
module baciq_seq (
    input  logic       CLK,
    input  logic       RSTN,
    input  logic [1:0] TEST,
    input  logic       CMPA,
    input  logic       CMPB,
    output logic       SEL,
    output logic       SIGA,
    output logic       SIGB,
    output logic       EXC,
    output logic       SHORT,
    output logic       OUTI,
    output logic       OUTQ
);
    logic swapping;
    logic sel_next;

    assign swapping = (TEST == 2'b00) || (TEST == 2'b11);
    assign sel_next = swapping ? !SEL : TEST[1];
    assign SIGA     = swapping && SEL;
    assign SIGB     = swapping && !SEL;
    assign SHORT    = (TEST == 2'b11);

    always_ff @(posedge CLK or negedge RSTN) begin
        if (!RSTN) begin
            SEL <= 1'b0;
            EXC <= 1'b0;
        end else begin
            SEL <= sel_next;
            EXC <= !EXC;
        end
    end

    always_ff @(negedge CLK or negedge RSTN) begin
        if (!RSTN) begin
            OUTI <= 1'b0;
            OUTQ <= 1'b0;
        end else begin
            OUTI <= SEL ? CMPB : CMPA;
            OUTQ <= SEL ? CMPA : CMPB;
        end
    end
endmodule
