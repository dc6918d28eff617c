// tb_reset: reset test of the Baciq sequencer (rtl/baciq_seq.sv, or its cell netlist build/seq/baciq_seq.v with the
// kit's cell models): no output may be unknown once RSTN has been released.
//
//   iverilog -g2012 -o reset.vvp benches/logic/tb_reset.sv rtl/baciq_seq.sv          (or the netlist and cells)
//   vvp -n reset.vvp
//
// For each TEST code 00 01 10 11, one after another in one run: every input starts at X with RSTN low (the clock
// running: three cycles with TEST, CMPA and CMPB unknown), then TEST is driven with the code while RSTN stays low
// for two more cycles with CMPA and CMPB still X. RSTN rises in the middle of a Phi2 (CLK low); from the next
// rising edge on the comparators drive a known pseudo-random decision at every rising edge (the end of Phi2, as
// the circuit's comparators), and TEST holds its code. The outputs SEL SIGA SIGB EXC SHORT OUTI OUTQ are sampled
// 1 ns before every CLK edge, 2 x SAMPLES times after the release, and each output that is X or Z at a sampling
// point counts one. It prints "reset_points = P" (outputs sampled, 7 x 2 x SAMPLES x 4) and
// "unknown_outputs = N", then "reset_end".
`timescale 1ps / 1ps

module tb_reset;
    localparam integer HALF = 31250;      // ps: 16 MHz
    localparam integer SAMPLES = 32;       // samples checked after each release

    logic CLK = 1'b0;
    logic RSTN = 1'b0;
    logic [1:0] TEST = 2'bxx;
    logic CMPA = 1'bx, CMPB = 1'bx;
    logic SEL, SIGA, SIGB, EXC, SHORT, OUTI, OUTQ;

    baciq_seq dut (
        .CLK(CLK), .RSTN(RSTN), .TEST(TEST), .CMPA(CMPA), .CMPB(CMPB),
        .SEL(SEL), .SIGA(SIGA), .SIGB(SIGB), .EXC(EXC), .SHORT(SHORT), .OUTI(OUTI), .OUTQ(OUTQ)
    );

    always #HALF CLK = ~CLK;

    integer unknown = 0;
    integer points = 0;
    integer seed = 7;

    task automatic sample_outputs(input [1:0] code, input integer n);
        logic [6:0] o;
        integer k;
        o = {SEL, SIGA, SIGB, EXC, SHORT, OUTI, OUTQ};
        for (k = 0; k < 7; k = k + 1) begin
            points = points + 1;
            if (o[k] !== 1'b0 && o[k] !== 1'b1) begin
                unknown = unknown + 1;
                if (unknown <= 20)
                    $display("reset: TEST %b point %0d: output %0d of {SEL SIGA SIGB EXC SHORT OUTI OUTQ} is %b",
                             code, n, 6 - k, o[k]);
            end
        end
    endtask

    initial begin : run
        integer c, n;
        logic [1:0] code;
        for (c = 0; c < 4; c = c + 1) begin
            code = c;
            // all inputs unknown, reset held, clock running
            RSTN = 1'b0;
            TEST = 2'bxx;
            CMPA = 1'bx;
            CMPB = 1'bx;
            repeat (3) @(posedge CLK);
            TEST = code;
            repeat (2) @(posedge CLK);
            @(negedge CLK);
            #(HALF / 2);
            RSTN = 1'b1;
            for (n = 0; n < SAMPLES; n = n + 1) begin
                @(posedge CLK);
                #200;
                CMPA = $random(seed);
                CMPB = $random(seed);
                #(HALF - 200 - 1000);
                sample_outputs(code, 2 * n);             // 1 ns before CLK falls
                @(negedge CLK);
                #(HALF - 1000);
                sample_outputs(code, 2 * n + 1);         // 1 ns before CLK rises
            end
        end
        $display("reset_points = %0d", points);
        $display("unknown_outputs = %0d", unknown);
        $display("reset_end");
        $finish;
    end
endmodule
