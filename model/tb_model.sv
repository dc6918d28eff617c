// tb_model: runs records of input samples through baciq_model and writes its output streams.
//
//   iverilog -g2012 -o model.vvp model/tb_model.sv model/baciq_model.sv model/baciq_analog.sv rtl/baciq_seq.sv
//   vvp -n model.vvp +in=IN +out=OUT +samples=N [+records=R] [+test=00] [+trim=8] [+seed=1] [+frozen]
//       (+params=FILE | +ideal)
//
// IN: R x N lines "VI VQ" (differential volts, one line a sample, records one after another; '%.17g' keeps the
// doubles exact). Each record starts from a reset: RSTN low for two cycles, then, in the middle of a Phi2, the
// analog states are cleared to zero (as the circuit's run starts from .ic) and RSTN released; the next CLK rising
// edge starts sample 0. The sequencer registers SEL = 1 (TEST 00 and 11; 0 in 01, 1 in 10) and EXC = 1 there, so
// sample 0 runs with SEL(0) = 1, EXC(0) = 1 (loops.controls with sel0 = 1, exc0 = 1). VI/VQ of sample n are
// applied 1 ns after the falling edge of sample n-1 (for sample 0, at the release of the reset), so they stand
// through the whole Phi1 of sample n, and are taken by the analog part at its falling edge.
//
// OUT: comment lines start with '#'; "# record r" opens record r; then N lines "OUTI OUTQ". Alignment: line n of a
// record is OUTI(n), OUTQ(n) of architecture section 1, the decision v(n) on the states x2(n) after n transfers
// from the all-zero start (line 0 decides on x2 = 0), de-swapped with the roles of sample n: the sequencer's
// outputs read 1 ns after the falling edge of sample n. With +frozen (no de-swap) OUTI = CMPB and OUTQ = CMPA,
// read at the same moment. The file ends with "# end R N"; a record file that is short or garbled is a $fatal.
`timescale 1ps / 1ps

module tb_model;
    localparam integer HALF = 31250;             // ps: 16 MHz clock, 62.5 ns

    logic CLK = 1'b0;
    logic RSTN = 1'b0;
    logic [1:0] TEST = 2'b00;
    logic [3:0] TRIM = 4'd8;
    real VI = 0.0, VQ = 0.0;
    logic OUTI, OUTQ, CMPA, CMPB;

    baciq_model u_mod (
        .CLK(CLK), .RSTN(RSTN), .TEST(TEST), .TRIM(TRIM), .VI(VI), .VQ(VQ),
        .OUTI(OUTI), .OUTQ(OUTQ), .CMPA(CMPA), .CMPB(CMPB)
    );

    always #HALF CLK = ~CLK;

    initial begin : run
        reg [8*1024-1:0] fin, fout;
        reg [8*8-1:0] test_s;
        integer samples, records, trim, fi, fo, r, n, rc;
        bit frozen;
        real vi, vq;
        logic oi, oq;

        if (!$value$plusargs("in=%s", fin)) $fatal(1, "tb_model: give +in=FILE");
        if (!$value$plusargs("out=%s", fout)) $fatal(1, "tb_model: give +out=FILE");
        if (!$value$plusargs("samples=%d", samples) || samples < 1) $fatal(1, "tb_model: give +samples=N, N >= 1");
        if (!$value$plusargs("records=%d", records)) records = 1;
        if (records < 1) $fatal(1, "tb_model: +records=%0d", records);
        if (!$value$plusargs("test=%s", test_s)) test_s = "00";
        case (test_s)
            "00": TEST = 2'b00;
            "01": TEST = 2'b01;
            "10": TEST = 2'b10;
            "11": TEST = 2'b11;
            default: $fatal(1, "tb_model: +test=%0s is not one of 00 01 10 11", test_s);
        endcase
        if (!$value$plusargs("trim=%d", trim)) trim = 8;
        if (trim < 0 || trim > 15) $fatal(1, "tb_model: +trim=%0d is not a code 0-15", trim);
        TRIM = trim;
        frozen = $test$plusargs("frozen");

        fi = $fopen(fin, "r");
        if (fi == 0) $fatal(1, "tb_model: cannot open %0s", fin);
        fo = $fopen(fout, "w");
        if (fo == 0) $fatal(1, "tb_model: cannot write %0s", fout);
        $fdisplay(fo, "# baciq model: OUTI OUTQ, one line a sample; line n of a record is OUTI(n) OUTQ(n), the");
        $fdisplay(fo, "# decision on x2(n) after n transfers from the all-zero start, de-swapped with the roles of");
        $fdisplay(fo, "# sample n%0s. TEST %0s, trim %0d, %0d records of %0d samples.",
                  frozen ? " (frozen loop: OUTI = CMPB, OUTQ = CMPA)" : "", test_s, trim, records, samples);

        for (r = 0; r < records; r = r + 1) begin
            RSTN = 1'b0;
            repeat (2) @(posedge CLK);
            @(negedge CLK);
            #(HALF / 2);
            u_mod.u_ana.clear_states;
            RSTN = 1'b1;
            $fdisplay(fo, "# record %0d", r);
            for (n = 0; n < samples; n = n + 1) begin
                rc = $fscanf(fi, "%f %f\n", vi, vq);
                if (rc != 2) $fatal(1, "tb_model: %0s: record %0d sample %0d is missing or garbled", fin, r, n);
                VI = vi;                                 // sample n's input, before its Phi1 starts
                VQ = vq;
                @(negedge CLK);                          // end of Phi1 of sample n: taken
                #1000;
                oi = frozen ? CMPB : OUTI;
                oq = frozen ? CMPA : OUTQ;
                if ((oi !== 1'b0 && oi !== 1'b1) || (oq !== 1'b0 && oq !== 1'b1))
                    $fatal(1, "tb_model: unknown output at record %0d sample %0d", r, n);
                $fdisplay(fo, "%0d %0d", oi, oq);
            end
        end
        $fdisplay(fo, "# end %0d %0d", records, samples);
        $fclose(fo);
        $fclose(fi);
        $finish;
    end
endmodule
