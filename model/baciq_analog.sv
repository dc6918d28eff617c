// baciq_analog: real-number model of the swapped modulator's analog part, charge by charge.
//
// What it is: the input capacitors C_inI and C_inQ fixed to I and Q (the Q pair wired crossed at the input
// multiplexer, TRIM selecting C_inQ), the input multiplexer (SEL), halves A and B with two stages each, the
// C_out/C_CP exchange of every stage (EXC), the one-bit DACs chopped by each half's sigma (SIGA, SIGB), the stage-2
// sample of x1 taking sigma, the comparators with their offsets, and SHORT (both input pairs sample VCMI, u = 0).
// It follows architecture section 1 and python/baciq/loops.py `swapped_loop` term by term, so that with ideal
// parts it gives that function's streams bit for bit (the same sums in the same order, in double precision).
//
// Timing (architecture section 4, rtl/baciq_seq.sv): sample n starts at CLK rising. Phi1 = CLK high: the inputs
// are sampled, and taken at its end (CLK falling), together with SEL/SIGA/SIGB/EXC as registered at the sample's
// rising edge (the clock generator's retiming latches) and the decisions held since that edge. Phi2 = CLK low:
// both stages transfer; at its end (the next CLK rising) the states are x(n+1) and the comparators decide on
// x2(n+1) and hold (SR latch) until the next rising edge. The sequencer captures CMPA/CMPB on CLK falling.
//
// Each stage of each half, per sample (x: a stage's differential output in V; Cf the capacitor of the exchange
// pair that becomes the feedback capacitor, Cold the one that held x(n) and now carries it; C_smp the input
// capacitor routed to the half (stage 1) or C_a2 (stage 2); C_d the DAC capacitor; C_s the summing-node parasitic;
// s = -1 where SIGx = 1, else +1; q the half's held decision):
//
//   ideal charge over Cf (loops.pair: a step dV on a far plate changes x by -(C/Cf) dV on INN, +(C/Cf) dV on INP):
//     t = s (Cold/Cf) x(n) + (C_smp/Cf) u_routed + (-s)(2q - 1) (2 Vref C_d / Cf)
//     with u_routed = +u_I on the half playing I (straight), -u_Q on the half playing Q (the crossed Q pair), and
//     in stage 2 u_routed = s x1(n), the stage-2 sample of x1 taking sigma (DR1).
//   finite gain A0, OTA1 offset Vos (the summing nodes settle at V(SN) - V(SP) = d = -x/A0 - Vos; the new feedback
//     capacitor comes from its reset at VCMX/VCMO, and the carry capacitor's summing plate held d(n) on its own
//     node, so it brings s d(n); the parasitic C_s held d(n)):
//     x_t (Cf + (Cf + Cold + C_smp + C_d + C_s)/A0) = Cf t - Vos (Cf + Cold + C_smp + C_d + C_s)
//                                                      - d(n) (m Cold + C_s),     d(n) = -x(n)/A0 - Vos
//     m = s in the swapped circuit; m = 0 in the frozen loop (its C_CP samples the other OTA at VCMX).
//   incomplete settling: a fraction eps of the step is left at the end of Phi2:  x' = x_t + eps (x(n) - x_t)
//   output range:        x(n+1) = min(max(x', -clip), +clip)
//   input (stage 1):     u = VI or VQ (0 with SHORT); u_eff = u + a3_1 u^3 + noise_v g, g ~ N(0, 1) per sample
//                        and path ($dist_normal, fixed seed +seed=N, 1 if not given): an estimate of kT/C and OTA
//                        noise referred to the input.
//   comparator:          q = 1 where x2 >= its offset.
// OTA2's offset is not modelled (stage 1's gain suppresses it); with A0 = inf, Vos = eps = a3 = noise = 0 and
// clip = inf the stage reduces to x(n+1) = t exactly.
//
// Parameters: +params=FILE, a plain text file of "name value" lines (SI units; '#' starts a comment line; a0_* and
// clip_* may be "inf"). A missing file, a missing, unknown, repeated or garbled name, or a value out of range is a
// $fatal. +ideal instead takes ideal equal capacitors from python/baciq/coefficients.toml [point] (typed in below:
// a1 = 0.18, b1 = 0.232258, a2 = 0.705, b2 = 0.327484; C_in = 0.5 pF, Cf1 = C_in/a1, Cd1 = b1 Cf1/2, Cf2 = 0.5 pF,
// Ca2 = a2 Cf2, Cd2 = b2 Cf2/2, as loops.Circuit.ideal) and no non-ideality.
//
// +frozen: the conventional cross-coupled reference loop of architecture section 1 built from the same capacitors
// in their state-1 roles, no swapping. Half A's capacitors take the I path's charges (C_inI, its C_CP carrying x_I,
// its DAC on v_I) into A's OTA, which holds x_Q(n+1) = +[x_I + ...]; half B's take the Q path's (C_inQ crossed, its
// C_CP crossed carrying x_Q, its DAC on v_Q) into B's OTA, which holds x_I(n+1) = -[x_Q + ...]. Each exchange pair
// keeps fixed roles: C_out = c*_0 (the feedback capacitor), C_CP = c*_1, as the pair listing "C_out/C_CP" names them
// and as EXC = 1 sets them in the swapped circuit (the first sample after the sequencer's reset). So CMPB decides
// v_I and CMPA v_Q; SEL, SIGA, SIGB and EXC are ignored, SHORT and TRIM are not. Each C_CP samples the other OTA's
// output with its summing plate at VCMX (m = 0 above); each OTA's feedback capacitor is reset in Phi1 as in the
// swapped circuit, and settles from its own x(n). The same non-idealities act, so that swapped and frozen compare
// under the same capacitor mismatches (the stretch row).
`timescale 1ps / 1ps

module baciq_analog (
    input  logic       CLK,     // Phi1 = CLK high (inputs sampled), Phi2 = CLK low (transfer)
    input  logic       SEL, SIGA, SIGB, EXC, SHORT,   // the sequencer's selects, as rtl/baciq_seq.sv drives them
    input  logic [3:0] TRIM,    // static trim word
    input  real        VI, VQ,  // differential input voltages (V), I and Q
    output logic       CMPA, CMPB   // comparator decisions: 1 where x2 >= the comparator's offset
);
    localparam int NP = 46;                      // number of parameter names
    localparam real INF = 1.0e308 * 10.0;

    // ---- parameters (index 0 = half A, 1 = half B; exchange pairs [half*2 + k])
    real cin_i;
    real cin_q [0:15];
    real c1 [0:3];
    real c2 [0:3];
    real cd1 [0:1];
    real ca2 [0:1];
    real cd2 [0:1];
    real cs1, cs2;
    real inv_a1, inv_a2;                         // 1/A0 (0 for an infinite gain)
    real clip1, clip2;
    real eps1, eps2;
    real os_ota1 [0:1];
    real os_cmp [0:1];
    real noise_v, a3_1, vref;
    bit  frozen;

    // ---- state
    real x1 [0:1];
    real x2 [0:1];
    bit  q [0:1];                                // held decisions
    real u_i, u_q;                               // inputs taken at the end of Phi1
    bit  sel_c, exc_c;
    bit  sig_c [0:1];
    bit  pending;                                // a Phi1 was taken since the last clear: Phi2 transfers
    integer seed;

    // ---- parameter file
    reg [8*16-1:0] pname [0:NP-1];
    real pval [0:NP-1];
    bit  pseen [0:NP-1];

    function automatic integer pindex(input reg [8*64-1:0] name);
        integer i;
        pindex = -1;
        for (i = 0; i < NP; i = i + 1)
            if (name == {384'b0, pname[i]}) pindex = i;
    endfunction

    function automatic real pget(input reg [8*16-1:0] name);
        integer i;
        i = pindex({384'b0, name});
        if (i < 0) $fatal(1, "baciq_analog: internal: no parameter %0s", name);
        pget = pval[i];
    endfunction

    task automatic name_table;
        integer k;
        reg [8*16-1:0] nm;
        pname[0] = "cin_i";
        for (k = 0; k < 16; k = k + 1) begin
            $sformat(nm, "cin_q_%0d", k);
            pname[1 + k] = nm;
        end
        pname[17] = "c1a_0";  pname[18] = "c1a_1";  pname[19] = "c1b_0";  pname[20] = "c1b_1";
        pname[21] = "cd1a";   pname[22] = "cd1b";
        pname[23] = "c2a_0";  pname[24] = "c2a_1";  pname[25] = "c2b_0";  pname[26] = "c2b_1";
        pname[27] = "ca2a";   pname[28] = "ca2b";   pname[29] = "cd2a";   pname[30] = "cd2b";
        pname[31] = "cs1";    pname[32] = "cs2";    pname[33] = "a0_1";   pname[34] = "a0_2";
        pname[35] = "clip_1"; pname[36] = "clip_2"; pname[37] = "eps_1";  pname[38] = "eps_2";
        pname[39] = "os_ota1a"; pname[40] = "os_ota1b"; pname[41] = "os_cmpa"; pname[42] = "os_cmpb";
        pname[43] = "noise_v"; pname[44] = "a3_1";  pname[45] = "vref";
        for (k = 0; k < NP; k = k + 1) pseen[k] = 0;
    endtask

    task automatic read_params(input reg [8*1024-1:0] path);
        integer fd, rc, lineno, i;
        reg [8*1024-1:0] line;
        reg [8*64-1:0] name, val, extra, rest;
        real r;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "baciq_analog: cannot open the parameter file %0s", path);
        lineno = 0;
        while (!$feof(fd)) begin
            line = 0;
            rc = $fgets(line, fd);
            if (rc <= 0) break;
            lineno = lineno + 1;
            name = 0; val = 0; extra = 0;
            rc = $sscanf(line, "%s %s %s", name, val, extra);
            if (rc <= 0 || name == 0) continue;                       // blank line
            if (first_char(name) == "#") continue;                        // comment line
            if (rc != 2) $fatal(1, "baciq_analog: %0s line %0d: expected \"name value\": %0s", path, lineno, line);
            i = pindex(name);
            if (i < 0) $fatal(1, "baciq_analog: %0s line %0d: unknown parameter %0s", path, lineno, name);
            if (pseen[i]) $fatal(1, "baciq_analog: %0s line %0d: parameter %0s given twice", path, lineno, name);
            if (val == "inf" && (i == 33 || i == 34 || i == 35 || i == 36)) begin
                r = INF;
            end else begin
                rest = 0;
                rc = $sscanf(val, "%f%s", r, rest);
                if (rc != 1 || rest != 0)
                    $fatal(1, "baciq_analog: %0s line %0d: %0s: garbled value %0s", path, lineno, name, val);
                if (!(r == r) || r > 1.0e300 || r < -1.0e300)
                    $fatal(1, "baciq_analog: %0s line %0d: %0s: value %0s is not finite", path, lineno, name, val);
            end
            pval[i] = r;
            pseen[i] = 1;
        end
        $fclose(fd);
        for (i = 0; i < NP; i = i + 1)
            if (!pseen[i]) $fatal(1, "baciq_analog: %0s: parameter %0s is missing", path, pname[i]);
    endtask

    function automatic reg [7:0] first_char(input reg [8*64-1:0] s);
        integer k;
        first_char = 0;
        for (k = 63; k >= 0; k = k - 1)
            if (first_char == 0 && s[8*k +: 8] != 0) first_char = s[8*k +: 8];
    endfunction

    task automatic check(input bit ok, input reg [8*16-1:0] name, input reg [8*48-1:0] rule);
        if (!ok) $fatal(1, "baciq_analog: parameter %0s = %g out of range: %0s", name, pget(name), rule);
    endtask

    task automatic unpack;
        integer k;
        cin_i = pget("cin_i");
        for (k = 0; k < 16; k = k + 1) cin_q[k] = pval[1 + k];
        c1[0] = pget("c1a_0"); c1[1] = pget("c1a_1"); c1[2] = pget("c1b_0"); c1[3] = pget("c1b_1");
        c2[0] = pget("c2a_0"); c2[1] = pget("c2a_1"); c2[2] = pget("c2b_0"); c2[3] = pget("c2b_1");
        cd1[0] = pget("cd1a"); cd1[1] = pget("cd1b");
        ca2[0] = pget("ca2a"); ca2[1] = pget("ca2b");
        cd2[0] = pget("cd2a"); cd2[1] = pget("cd2b");
        cs1 = pget("cs1"); cs2 = pget("cs2");
        inv_a1 = 1.0 / pget("a0_1"); inv_a2 = 1.0 / pget("a0_2");
        clip1 = pget("clip_1"); clip2 = pget("clip_2");
        eps1 = pget("eps_1"); eps2 = pget("eps_2");
        os_ota1[0] = pget("os_ota1a"); os_ota1[1] = pget("os_ota1b");
        os_cmp[0] = pget("os_cmpa"); os_cmp[1] = pget("os_cmpb");
        noise_v = pget("noise_v"); a3_1 = pget("a3_1"); vref = pget("vref");
        for (k = 0; k < NP; k = k + 1) begin
            if (k < 17 || (k >= 17 && k <= 20) || (k >= 23 && k <= 26))
                check(pval[k] > 0.0, pname[k], "a capacitor > 0");
            else if (k <= 32)
                check(pval[k] >= 0.0, pname[k], "a capacitor >= 0");
        end
        check(pget("a0_1") > 0.0, "a0_1", "> 0");
        check(pget("a0_2") > 0.0, "a0_2", "> 0");
        check(clip1 > 0.0, "clip_1", "> 0");
        check(clip2 > 0.0, "clip_2", "> 0");
        check(eps1 >= 0.0 && eps1 < 1.0, "eps_1", "0 <= eps < 1");
        check(eps2 >= 0.0 && eps2 < 1.0, "eps_2", "0 <= eps < 1");
        check(noise_v >= 0.0, "noise_v", ">= 0");
        check(vref > 0.0, "vref", "> 0");
    endtask

    // The ideal circuit: loops.Circuit.ideal at the point of python/baciq/coefficients.toml.
    task automatic ideal;
        real a1, b1, a2, b2, cin, cf1, cf2;
        integer k;
        a1 = 0.18; b1 = 0.232258; a2 = 0.705; b2 = 0.327484;
        cin = 0.5e-12; cf2 = 0.5e-12;
        cf1 = cin / a1;
        cin_i = cin;
        for (k = 0; k < 16; k = k + 1) cin_q[k] = cin;
        for (k = 0; k < 4; k = k + 1) begin c1[k] = cf1; c2[k] = cf2; end
        for (k = 0; k < 2; k = k + 1) begin
            cd1[k] = b1 * cf1 / 2;
            ca2[k] = a2 * cf2;
            cd2[k] = b2 * cf2 / 2;
            os_ota1[k] = 0.0;
            os_cmp[k] = 0.0;
        end
        cs1 = 0.0; cs2 = 0.0; inv_a1 = 0.0; inv_a2 = 0.0; clip1 = INF; clip2 = INF; eps1 = 0.0; eps2 = 0.0;
        noise_v = 0.0; a3_1 = 0.0; vref = 0.4;
    endtask

    // ---- the charge arithmetic (loops.pair): a capacitor pair whose far plates step by -dV/2 (P capacitor) and
    // +dV/2 (N capacitor) changes x by +(C/Cf) dV straight (P capacitor on INN, N on INP) and by -(C/Cf) dV crossed.
    // Halving and doubling are exact in double precision, so (C/Cf) dV/2 + (C/Cf) dV/2 is the one product (C/Cf) dV,
    // bit for bit as loops.pair sums it; the ratios C/Cf are taken once per half and EXC state (index 2 h + e, e the
    // capacitor of the pair that holds x(n)), and again whenever TRIM changes:
    //   r1c = Cold/Cf1, r1i = C_inI/Cf1, r1q = C_inQ(TRIM)/Cf1, r1d = (C_D1/Cf1) 2 Vref (the DAC plates step by
    //   VREFN - VREFP and VREFP - VREFN); r2c = Cold/Cf2, r2a = C_a2/Cf2, r2d = (C_D2/Cf2) 2 Vref.
    real r1c [0:3];
    real r1i [0:3];
    real r1q [0:3];
    real r1d [0:3];
    real r2c [0:3];
    real r2a [0:3];
    real r2d [0:3];
    bit  exact;                                  // +ideal: no non-ideality, the stage is t itself

    task ratios;
        integer h, e;
        real cf;
        for (h = 0; h < 2; h = h + 1)
            for (e = 0; e < 2; e = e + 1) begin
                cf = c1[2 * h + 1 - e];
                r1c[2 * h + e] = c1[2 * h + e] / cf;
                r1i[2 * h + e] = cin_i / cf;
                r1q[2 * h + e] = cin_q[TRIM] / cf;
                r1d[2 * h + e] = 2.0 * ((cd1[h] / cf) * vref);
                cf = c2[2 * h + 1 - e];
                r2c[2 * h + e] = c2[2 * h + e] / cf;
                r2a[2 * h + e] = ca2[h] / cf;
                r2d[2 * h + e] = 2.0 * ((cd2[h] / cf) * vref);
            end
    endtask

    // The stage's errors (the header's equations), folded into three factors taken once per half, EXC state, routed
    // input (role: 0 I, 1 Q) and carry class (mc: 0 for m = +1, 1 for m = -1, 2 for m = 0), j = ((2 h + e) 2 + role) 3
    // + mc:   x(n+1) = clip( (t + kx x(n) + k0) G + eps x(n) ),   with S = Cf + Cold + C_smp + C_d + C_s,
    //   g = Cf / (Cf + S/A0),  kd = (m Cold + C_s) / Cf,  kx = kd / A0,  k0 = Vos (kd - S / Cf),  G = g (1 - eps):
    // the same as x_t = (t - Vos S/Cf - d(n) kd) g, x' = x_t + eps (x(n) - x_t). With A0 = inf and Vos = eps = 0,
    // kx = k0 = 0 and G = 1, so x(n+1) = t exactly. Stage 2 (no offset): index (2 h + e) 3 + mc, C_smp = C_a2.
    real gg1 [0:23];
    real kx1 [0:23];
    real k01 [0:23];
    real gg2 [0:11];
    real kx2 [0:11];

    task errors;
        integer h, e, role, mc, j;
        real cf, cold, csmp, m, sum_c, kd;
        for (h = 0; h < 2; h = h + 1)
            for (e = 0; e < 2; e = e + 1)
                for (mc = 0; mc < 3; mc = mc + 1) begin
                    m = (mc == 0) ? 1.0 : (mc == 1) ? -1.0 : 0.0;
                    cf = c1[2 * h + 1 - e];
                    cold = c1[2 * h + e];
                    for (role = 0; role < 2; role = role + 1) begin
                        csmp = (role != 0) ? cin_q[TRIM] : cin_i;
                        sum_c = cf + cold + csmp + cd1[h] + cs1;
                        kd = (m * cold + cs1) / cf;
                        j = ((2 * h + e) * 2 + role) * 3 + mc;
                        gg1[j] = cf / (cf + sum_c * inv_a1) * (1.0 - eps1);
                        kx1[j] = kd * inv_a1;
                        k01[j] = os_ota1[h] * (kd - sum_c / cf);
                    end
                    cf = c2[2 * h + 1 - e];
                    cold = c2[2 * h + e];
                    sum_c = cf + cold + ca2[h] + cd2[h] + cs2;
                    kd = (m * cold + cs2) / cf;
                    j = (2 * h + e) * 3 + mc;
                    gg2[j] = cf / (cf + sum_c * inv_a2) * (1.0 - eps2);
                    kx2[j] = kd * inv_a2;
                end
    endtask

    // The input as the capacitor sees it (at the end of Phi1): cubic error of the first stage, then the sampled
    // noise estimate, u_eff = u + a3_1 u^3 + noise_v g.

    // Start of a run: states zero, decisions on x2 = 0, no transfer until a Phi1 has been taken. Called at time 0
    // and by a bench between records (the circuit's deck starts its nodes from .ic in the same way).
    task clear_states;
        x1[0] = 0.0; x1[1] = 0.0; x2[0] = 0.0; x2[1] = 0.0;
        pending = 0;
        decide;
    endtask

    task decide;
        q[0] = (x2[0] >= os_cmp[0]);
        q[1] = (x2[1] >= os_cmp[1]);
        CMPA = q[0];
        CMPB = q[1];
    endtask

    initial begin : setup
        reg [8*1024-1:0] path;
        name_table;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        frozen = $test$plusargs("frozen");
        if ($test$plusargs("ideal")) begin
            if ($value$plusargs("params=%s", path))
                $fatal(1, "baciq_analog: +ideal and +params=%0s both given", path);
            ideal;
            exact = 1;
        end else begin
            if (!$value$plusargs("params=%s", path))
                $fatal(1, "baciq_analog: no parameter file: give +params=FILE (or +ideal)");
            read_params(path);
            unpack;
            exact = 0;
        end
        ratios;
        errors;
        clear_states;
    end

    // ---- end of Phi1: take the inputs, the retimed selects and the held decisions
    always @(negedge CLK) begin : take
        integer gi, gq;
        real ui, uq;
        gi = 0;
        gq = 0;
        if (noise_v != 0.0) begin
            gi = $dist_normal(seed, 0, 1000000);
            gq = $dist_normal(seed, 0, 1000000);
        end
        ui = SHORT ? 0.0 : VI;
        uq = SHORT ? 0.0 : VQ;
        u_i = ui + a3_1 * ui * ui * ui + noise_v * (gi / 1.0e6);
        u_q = uq + a3_1 * uq * uq * uq + noise_v * (gq / 1.0e6);
        sel_c = SEL;
        exc_c = EXC;
        sig_c[0] = SIGA;
        sig_c[1] = SIGB;
        pending = 1;
    end

    // ---- end of Phi2: both stages of both halves transfer, then the comparators decide on x2(n+1)
    always @(posedge CLK) begin : transfer
        real n1 [0:1];
        real n2 [0:1];
        real t, xo1, xo2, x;
        integer h, o, k, mc, j;
        bit cr, crin, crd;
        if (pending) begin
            for (h = 0; h < 2; h = h + 1) begin
                if (!frozen) begin
                    // swapped: the half's own states and decision, the input routed by SEL, sigma on every charge
                    o = h;
                    cr = sig_c[h];
                    k = 2 * h + exc_c;
                    crin = ((h == 0) != (sel_c == 0));          // this half plays Q: the crossed C_inQ
                    crd = cr ^ q[h];
                    mc = cr ? 1 : 0;
                end else begin
                    // frozen reference loop: A takes the I path's charges from B's states (x_I) straight, B the
                    // Q path's from A's (x_Q) crossed; C_out = c*_0, C_CP = c*_1 (the roles of EXC = 1)
                    o = 1 - h;
                    cr = (h == 1);
                    k = 2 * h + 1;
                    crin = (h == 1);
                    crd = cr ^ q[o];
                    mc = 2;
                end
                xo1 = x1[o];
                xo2 = x2[o];
                // stage 1: carry, input, DAC1 (in loops.swapped_loop's order)
                t = (cr ? -(r1c[k] * xo1) : r1c[k] * xo1)
                    + (crin ? -(r1q[k] * u_q) : r1i[k] * u_i)
                    + (crd ? -r1d[k] : r1d[k]);
                if (exact) n1[h] = t;
                else begin
                    j = (2 * k + crin) * 3 + mc;
                    x = (t + kx1[j] * x1[h] + k01[j]) * gg1[j] + eps1 * x1[h];
                    n1[h] = (x > clip1) ? clip1 : (x < -clip1) ? -clip1 : x;
                end
                // stage 2: carry, the sample of x1 (with sigma), DAC2
                t = (cr ? -(r2c[k] * xo2) : r2c[k] * xo2)
                    + (cr ? -(r2a[k] * xo1) : r2a[k] * xo1)
                    + (crd ? -r2d[k] : r2d[k]);
                if (exact) n2[h] = t;
                else begin
                    j = k * 3 + mc;
                    x = (t + kx2[j] * x2[h]) * gg2[j] + eps2 * x2[h];
                    n2[h] = (x > clip2) ? clip2 : (x < -clip2) ? -clip2 : x;
                end
            end
            x1[0] = n1[0]; x1[1] = n1[1];
            x2[0] = n2[0]; x2[1] = n2[1];
        end
        decide;
    end

    always @(TRIM) begin
        ratios;
        errors;
    end
endmodule
