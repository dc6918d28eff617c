// tb_logic: self-checking bench of the Baciq sequencer (rtl/baciq_seq.sv, or its cell netlist) closed with the
// real-number model of the analog part (model/baciq_analog.sv, run with +ideal: ideal equal capacitors, no
// non-ideality).
//
//   iverilog -g2012 -o logic.vvp benches/logic/tb_logic.sv rtl/baciq_seq.sv model/baciq_analog.sv
//   vvp -n logic.vvp +ideal +cases=FILE
//
// FILE (written by python3 -m baciq.logic_bench from the Python loops, python/baciq/loops.py): a first line
// "baciq_logic_cases K", then K blocks, each a line "test CODE N" (CODE 00 01 10 11) and N lines "VI VQ OUTI OUTQ":
// the differential inputs of sample n (V) and the streams that the Python loop gives for them.
//
// Each block starts from a reset: RSTN low for two rising edges with TEST = CODE, then in the middle of a Phi2 the
// model's states are cleared (as the circuit's deck starts from .ic) and RSTN rises; the next rising edge starts
// sample 0. VI/VQ of sample n are applied 1 ns after its rising edge (the model takes them at the falling edge).
// Checks, each mismatch (X or Z included) one failure:
//   selects, 1 ns after the rising edge and 1 ns after the falling edge of every sample, against their definitions
//   (architecture section 1, DR4), written here from those and not from the RTL:
//     EXC   toggles every sample in every code; reset leaves 0, so EXC(n) = 1 for even n
//     SEL   TEST 00/11: toggles every sample, SEL(n) = 1 for even n; TEST 01: 0; TEST 10: 1
//     SIGA  = SEL when swapping (00, 11), 0 when frozen (01, 10);  SIGB = !SEL when swapping, 0 when frozen
//     SHORT = 1 in TEST 11 only
//   OUTI, OUTQ, 1 ns after the falling edge of sample n (after the de-swap's capture), against the file's streams
//   for sample n (DR2's alignment: OUTI(n) is the decision on x2(n), with the roles of sample n).
// Prints each of the first 20 failures, then per block "block CODE checks = C failures = F", and at the end
// "logic_checks = C", "logic_failures = F" and "logic_end".
`timescale 1ps / 1ps

module tb_logic;
    localparam integer HALF = 31250;             // ps: 16 MHz, 62.5 ns

    logic CLK = 1'b0;
    logic RSTN = 1'b0;
    logic [1:0] TEST = 2'b00;
    logic [3:0] TRIM = 4'd8;
    real VI = 0.0, VQ = 0.0;
    logic CMPA, CMPB, SEL, SIGA, SIGB, EXC, SHORT, OUTI, OUTQ;

    baciq_seq dut (
        .CLK(CLK), .RSTN(RSTN), .TEST(TEST), .CMPA(CMPA), .CMPB(CMPB),
        .SEL(SEL), .SIGA(SIGA), .SIGB(SIGB), .EXC(EXC), .SHORT(SHORT), .OUTI(OUTI), .OUTQ(OUTQ)
    );

    baciq_analog ana (
        .CLK(CLK), .SEL(SEL), .SIGA(SIGA), .SIGB(SIGB), .EXC(EXC), .SHORT(SHORT), .TRIM(TRIM),
        .VI(VI), .VQ(VQ), .CMPA(CMPA), .CMPB(CMPB)
    );

    always #HALF CLK = ~CLK;

    integer checks = 0, failures = 0;
    integer block_checks, block_failures;

    task automatic expect_bit(input logic got, input logic want, input [1:0] code, input integer n,
                              input reg [8*8-1:0] name, input reg [8*8-1:0] when);
        checks = checks + 1;
        block_checks = block_checks + 1;
        if (got !== want) begin
            failures = failures + 1;
            block_failures = block_failures + 1;
            if (failures <= 20)
                $display("FAIL TEST %b sample %0d %0s %0s: %b, expected %b", code, n, name, when, got, want);
        end
    endtask

    task automatic check_selects(input [1:0] code, input integer n, input reg [8*8-1:0] when);
        logic swapping, sel, exc;
        swapping = (code == 2'b00) || (code == 2'b11);
        exc = (n % 2 == 0);
        sel = swapping ? (n % 2 == 0) : (code == 2'b10);
        expect_bit(SEL, sel, code, n, "SEL", when);
        expect_bit(SIGA, swapping && sel, code, n, "SIGA", when);
        expect_bit(SIGB, swapping && !sel, code, n, "SIGB", when);
        expect_bit(EXC, exc, code, n, "EXC", when);
        expect_bit(SHORT, code == 2'b11, code, n, "SHORT", when);
    endtask

    initial begin : run
        reg [8*1024-1:0] path;
        reg [8*32-1:0] word;
        integer fi, rc, k, blocks, samples, n, ei, eq;
        logic [1:0] code;
        real vi, vq;

        if (!$value$plusargs("cases=%s", path)) $fatal(1, "tb_logic: give +cases=FILE");
        fi = $fopen(path, "r");
        if (fi == 0) $fatal(1, "tb_logic: cannot open %0s", path);
        rc = $fscanf(fi, "%s %d\n", word, blocks);
        if (rc != 2 || word != "baciq_logic_cases" || blocks < 1)
            $fatal(1, "tb_logic: %0s does not start with 'baciq_logic_cases K'", path);

        for (k = 0; k < blocks; k = k + 1) begin
            rc = $fscanf(fi, "%s %b %d\n", word, code, samples);
            if (rc != 3 || word != "test" || samples < 1 || code === 2'bxx)
                $fatal(1, "tb_logic: %0s: block %0d has no line 'test CODE N'", path, k);
            block_checks = 0;
            block_failures = 0;
            TEST = code;
            RSTN = 1'b0;
            repeat (2) @(posedge CLK);
            @(negedge CLK);
            #(HALF / 2);
            ana.clear_states;
            RSTN = 1'b1;
            for (n = 0; n < samples; n = n + 1) begin
                rc = $fscanf(fi, "%f %f %d %d\n", vi, vq, ei, eq);
                if (rc != 4 || (ei != 0 && ei != 1) || (eq != 0 && eq != 1))
                    $fatal(1, "tb_logic: %0s: block %0d sample %0d is missing or garbled", path, k, n);
                @(posedge CLK);
                #1000;
                VI = vi;
                VQ = vq;
                check_selects(code, n, "Phi1");
                @(negedge CLK);
                #1000;
                check_selects(code, n, "Phi2");
                expect_bit(OUTI, ei[0], code, n, "OUTI", "Phi2");
                expect_bit(OUTQ, eq[0], code, n, "OUTQ", "Phi2");
            end
            $display("block %b checks = %0d failures = %0d", code, block_checks, block_failures);
        end
        rc = $fscanf(fi, "%s\n", word);
        if (rc != 1 || word != "end") $fatal(1, "tb_logic: %0s does not end with 'end' after %0d blocks", path, blocks);
        $fclose(fi);
        $display("logic_checks = %0d", checks);
        $display("logic_failures = %0d", failures);
        $display("logic_end");
        $finish;
    end
endmodule
