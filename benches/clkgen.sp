* baciq_clkgen bench: phases, retimed selects and switch drivers with their modulator loads
* The clock generator runs from a 16 MHz bench clock (150 ps edges, 100 Ohm source). The sequencer's selects come
* from kit flip-flops on the same clock (D patterns from the bench). The run starts in a Phi2 (CLK low for 10 ns, all
* nodes at 0 V: the exchange select E2 starts at 0, and that Phi2 hands the feedback capacitor to C2, E1 = 0), then
* samples 0..3 (CLK rising at 10 ns + k 62.5 ns), analysed from the middle of Phi1 of sample 0; the run stops 1 ns
* before sample 4. Every case is there once:
*   SEL 1 0 1 0 toggles every sample (both directions), SIGA = SEL, SIGB = !SEL;
*   EXC 1 1 0 0 after E1 = 0: the feedback capacitor is handed over in both directions (samples 0 and 2) and kept at
*   both values (samples 1 and 3, E1 = E2), each with both signs G of each half;
*   SHORT 1 1 0 0: TEST = 11 entered (SH set in Phi2 of sample 0: SMP off in samples 1 and 2) and left (SH cleared in
*   Phi2 of sample 2: SMP on again in sample 3);
*   QA 1 1 0 0, QB 0 1 1 0 (from bench sources that change 1.5 ns after CLK rises, 1 kOhm, about the SR latch's
*   output): samples 0..3 give every value of (G, Q) in both halves, so DS and DX each turn on with both G.
* Every output drives baciq_tg units of the modulator's count, channels at the level that they switch, plus 20 fF
* of estimated wiring on each of NAME and NAMEB; P1 and P2 also the OTAs' CMFB switches; CKC the two comparators.
* A switch counts as on while NAME > VDD/2 or NAMEB < VDD/2.
* Prints:
*   gap_ns          select_gap row: smallest time between a retimed select's change and an edge of the phases that
*                   it gates (S, G, Q and the halves' decoded sign gx against P2; E2 against P2 and P1E falling;
*                   SH against P1, P1E and the internal P1EE). E1 (E2 of the sample before) is held by the H gates
*                   themselves, not by a latch: its timing is in break_ns and the exchange gaps
*   nonoverlap_ns   smallest gap between the switches of the two phases: P1-gated and P2-gated groups, P1/P2,
*                   O/X, SS/SX, DS/DX, I2A/I2B, SMP/ICM (p1p2_gap_ns: P1/P2 alone)
*   exchange_gap_ns smallest gap in the exchange pairs H/V, RX/O, RX/H of each capacitor and H1/H2
*   overlaps        turn-ons of both switches of any pair above at once (0 expected)
*   p1ee_lead_ns    P1EE-gated switches (RX1, RX2) off before P1E off, the smallest over the run
*   break_ns        H1/H2 at the Phi1-Phi2 boundary: the holder's H off to the new feedback capacitor's H on, the
*                   smallest over the run (break before make: > 0)
*   float_ns        the longest time that H1 and H2 are both off (the longest break)
*   float_count     time points after the first Phi2 at which H1 and H2 are both off, or O1A and O2A, or O1B and
*                   O2B, outside the Phi1-Phi2 window (from P1 turning off to P2 turning on; 0 expected): a
*                   capacitor holds through the Phi2-Phi1 gap and the rise of P1, and the new feedback capacitor
*                   is on before the switches of Phi2
*   hold_min_v      over the same time outside the same windows, the least of max(on_H1, on_H2),
*                   max(on_O1A, on_O2A), max(on_O1B, on_O2B), with on_X = max(v(X) - VDD/2, VDD/2 - v(XB)):
*                   VDD/2 when one of each pair is fully on throughout (no glitch of the holder)
*   p1e_lead_ns, p1_width_ns, p2_width_ns, ckc_lead_ns, edge_ns (slowest 10-90% edge of every output and its
*   complement, every edge), clkgen_current_ua, logic_errors (outputs against their equations in the middle of
*   every phase, 0 expected)
* Counts of crossings are sums of 0/1 vectors (mean times length), rounded with floor(x + 0.5): unrounded, a count of
* 2.9999 ran a loop twice and left a measured time unset (docs/notes/clkgen-bench-run-time.md).
* Cells: baciq_clkgen (with its baciq_g_* sub-blocks), baciq_cmp and baciq_tg come from signoff, and the kit's
* sg13g2_dfrbp_1 and sg13g2_inv_1 too. A hand run includes build/xschem/baciq_clkgen.spice, baciq_cmp.spice,
* baciq_tg.spice and the kit's sg13g2_stdcell.spice, with the models, ahead of this deck.
* Run time: 259 ns with a 1 ns maximum step (the truncation-error control shortens it at every edge;
* docs/notes/clkgen-bench-run-time.md).
.include clkgen_loads.sp

.param tper=62.5n tck=10n
* sample k (k = 0, 1, ...) starts at CLK's rising edge at tck + k*tper; D patterns change just before CLK falls
.param tdk=40n

vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
vddl vddl 0 {vdd}

vck ckr 0 pulse(0 {vdd} {tck} 150p 150p {tper/2-150p} {tper})
rck ckr clk 100

vrst rstn 0 pwl(0 0 4n 0 4.2n {vdd})
* SEL D pattern, samples 0..3: 1 0 1 0 (toggles every sample)
vseld seld 0 pwl(0 {vdd} {tdk} {vdd} {tdk+0.2n} 0 {tdk+tper} 0 {tdk+tper+0.2n} {vdd} {tdk+2*tper} {vdd}
+ {tdk+2*tper+0.2n} 0)
* EXC D pattern, samples 0..3: 1 1 0 0 (after E1 = 0: handed over in samples 0 and 2, kept at 1 in 1 and at 0 in 3)
vexcd excd 0 pwl(0 {vdd} {tdk+tper} {vdd} {tdk+tper+0.2n} 0)
* SHORT D pattern, samples 0..3: 1 1 0 0
vshd shd 0 pwl(0 {vdd} {tdk+tper} {vdd} {tdk+tper+0.2n} 0)
xfs sel seln clk seld rstn vdds 0 sg13g2_dfrbp_1
xfe exc excn clk excd rstn vdds 0 sg13g2_dfrbp_1
xfh short shortn clk shd rstn vdds 0 sg13g2_dfrbp_1
xis sigb sel vdds 0 sg13g2_inv_1

* QA per sample 0..3: 1 1 0 0; QB: 0 1 1 0 (with G_A = 1 0 1 0 and G_B = 0 1 0 1, every value of (G, Q) in both halves)
.param tq={tck+1.5n}
vqa qar 0 pwl(0 0 {tq} 0 {tq+0.15n} {vdd} {tq+2*tper} {vdd} {tq+2*tper+0.15n} 0)
vqb qbr 0 pwl(0 0 {tq+tper} 0 {tq+tper+0.15n} {vdd} {tq+3*tper} {vdd} {tq+3*tper+0.15n} 0)
rqa qar qa 1k
rqb qbr qb 1k

xdut vdd 0 clk sel sel sigb exc short qa qb
+ P1 P1B P1E P1EB P2 P2B SMP SMPB ICM ICMB I2A I2AB I2B I2BB H1 H1B H2 H2B V1 V1B V2 V2B RX1 RX1B RX2 RX2B
+ O1A O1AB X1A X1AB O2A O2AB X2A X2AB SSA SSAB SXA SXAB DSA DSAB DXA DXAB
+ O1B O1BB X1B X1BB O2B O2BB X2B X2BB SSB SSBB SXB SXBB DSB DSBB DXB DXBB CKC baciq_clkgen

* loads (clkgen_loads.sp): lo = inputs, OTA outputs and VCMO (0.25 V), hi = summing nodes and VCMX (0.8 V)
vlo lo 0 0.25
vhi hi 0 0.8
xld vddl lo hi
+ P1 P1B P1E P1EB P2 P2B SMP SMPB ICM ICMB I2A I2AB I2B I2BB H1 H1B H2 H2B V1 V1B V2 V2B RX1 RX1B RX2 RX2B
+ O1A O1AB X1A X1AB O2A O2AB X2A X2AB SSA SSAB SXA SXAB DSA DSAB DXA DXAB
+ O1B O1BB X1B X1BB O2B O2BB X2B X2BB SSB SSBB SXB SXBB DSB DSBB DXB DXBB clkgen_loads
* the two comparators on CKC (inputs at the OTA output common mode), 10 fF on each of their outputs
vci ci 0 0.25
xca vddl 0 ci ci CKC cqa cqab baciq_cmp
xcb vddl 0 ci ci CKC cqb cqbb baciq_cmp
cqa cqa 0 10f
cqab cqab 0 10f
cqb cqb 0 10f
cqbb cqbb 0 10f
* estimated wiring of CKC
cwk CKC 0 20f

.control
set num_threads=1
save vdd clk CKC i(vdd)
+ P1 P1B P1E P1EB P2 P2B SMP SMPB ICM ICMB I2A I2AB I2B I2BB H1 H1B H2 H2B V1 V1B V2 V2B RX1 RX1B RX2 RX2B
+ O1A O1AB X1A X1AB O2A O2AB X2A X2AB SSA SSAB SXA SXAB DSA DSAB DXA DXAB
+ O1B O1BB X1B X1BB O2B O2BB X2B X2BB SSB SSBB SXB SXBB DSB DSBB DXB DXBB
+ xdut.p1een xdut.s xdut.sn xdut.e2 xdut.e2n xdut.sh xdut.shn
+ xdut.xha.g xdut.xha.gn xdut.xha.q xdut.xha.qn xdut.xha.gx xdut.xha.gxn
+ xdut.xhb.g xdut.xhb.gn xdut.xhb.q xdut.xhb.qn xdut.xhb.gx xdut.xhb.gxn
tran 100p 259n 0 1n uic

let vh = v(vdd)[0]/2
let vlo10 = v(vdd)[0]*0.1
let vhi90 = v(vdd)[0]*0.9
* analysis window: from the middle of Phi1 of sample 0 to the end (samples 0..3); float_count from 8 ns on, once the
* first Phi2 has set H2
let tw = 26e-9
let tf0 = 8e-9
let msk = time gt tw
let np = length(time)
let mk = msk[1,np-1]

* on_X = max(v(X) - VDD/2, VDD/2 - v(XB)) > 0 while the switch is on
set outs = ( p1 p1e p2 smp icm i2a i2b h1 h2 v1 v2 rx1 rx2 o1a x1a o2a x2a ssa sxa dsa dxa o1b x1b o2b x2b ssb sxb dsb dxb )
foreach s $outs
  let on_$s = (v($s) - v({$s}b) + abs(v($s) + v({$s}b) - 2*vh))/2
end
* the outputs gated by Phi1 alone and by Phi2 alone, as two groups (on while any member is on); H, V, O and ICM
* span both phases by design
let on_g1 = on_p1
foreach s p1e smp rx1 rx2
  let on_g1 = (on_g1 + on_$s + abs(on_g1 - on_$s))/2
end
let on_g2 = on_p2
foreach s i2a i2b x1a x2a ssa sxa dsa dxa x1b x2b ssb sxb dsb dxb
  let on_g2 = (on_g2 + on_$s + abs(on_g2 - on_$s))/2
end
let on_ckc = v(ckc) - vh

* on and off times of every output after tw: r_X (turns on), f_X (turns off)
foreach s $outs g1 g2 ckc
  let w = on_$s
  let pos = w gt 0
  let dd = pos[1,np-1] - pos[0,np-2]
  let nr_$s = floor(mean((dd gt 0.5)*mk)*(np-1) + 0.5)
  let nf_$s = floor(mean((dd lt -0.5)*mk)*(np-1) + 0.5)
  let r_$s = vector(nr_$s + 1)
  let f_$s = vector(nf_$s + 1)
  let k = 1
  while k le nr_$s
    meas tran tx when on_$s=0 rise=$&k td=$&tw > /dev/null
    let r_{$s}[k-1] = tx
    let k = k + 1
  end
  let k = 1
  while k le nf_$s
    meas tran tx when on_$s=0 fall=$&k td=$&tw > /dev/null
    let f_{$s}[k-1] = tx
    let k = k + 1
  end
end

* pairs that must never be on together: 1-12 the two phases, 13-21 the exchange (the reset and transfer controls
* of a capacitor against its hold controls, and the two hold controls); for each, overlaps and the smallest gap in
* both directions. O1 and O2 of a half are no pair: both are on in Phi2 when the capacitor that held makes the
* straight transfer (G = 0) on its own summing node beside the new feedback capacitor.
set pa = ( g1 p1 o1a o2a ssa dsa o1b o2b ssb dsb i2a smp h1 h2 rx1 rx1 rx2 rx2 rx1 rx2 h1 )
set pb = ( g2 p2 x1a x2a sxa dxa x1b x2b sxb dxb i2b icm v1 v2 o1a o1b o2a o2b h1 h2 h2 )
let overlaps = 0
let nonoverlap = 1
let xgap = 1
let p1p2gap = 1
let hbreak = 1
let ip = 1
repeat 21
  let ov = (on_$pa[$&ip] + on_$pb[$&ip] - abs(on_$pa[$&ip] - on_$pb[$&ip]))/2
  let pos = ov gt 0
  let dd = pos[1,np-1] - pos[0,np-2]
  let overlaps = overlaps + floor(mean((dd gt 0.5)*mk)*(np-1) + 0.5)
  let pairmin = 1
  foreach dir 1 2
    if $dir eq 1
      let ra = r_$pb[$&ip]
      let nra = nr_$pb[$&ip]
      let fb = f_$pa[$&ip]
      let nfb = nf_$pa[$&ip]
    else
      let ra = r_$pa[$&ip]
      let nra = nr_$pa[$&ip]
      let fb = f_$pb[$&ip]
      let nfb = nf_$pb[$&ip]
    end
    * every turn-on of one switch against the latest turn-off of the other before it
    let i = 0
    while i lt nra
      let tlast = -1
      let j = 0
      while j lt nfb
        if fb[j] lt ra[i]
          let tlast = fb[j]
        end
        let j = j + 1
      end
      if tlast gt 0
        let g = ra[i] - tlast
        if g lt pairmin
          let pairmin = g
        end
      end
      let i = i + 1
    end
  end
  if ip le 12
    if pairmin lt nonoverlap
      let nonoverlap = pairmin
    end
  else
    if pairmin lt xgap
      let xgap = pairmin
    end
  end
  if ip eq 2
    let p1p2gap = pairmin
  end
  if ip eq 21
    let hbreak = pairmin
  end
  let ip = ip + 1
end

* P1EE-gated switches off before P1E off: every P1E turn-off against every RX1, RX2 turn-off within 5 ns (signed,
* so that one after P1E would show)
let p1eelead = 1
foreach s rx1 rx2
  let i = 0
  while i lt nf_p1e
    let j = 0
    while j lt nf_$s
      let d = f_p1e[i] - f_{$s}[j]
      if abs(d) lt 5e-9
        if d lt p1eelead
          let p1eelead = d
        end
      end
      let j = j + 1
    end
    let i = i + 1
  end
end

* the Phi1-Phi2 windows: P1 and P2 both off while CLK is low (in the Phi2-Phi1 gap CLK is high)
let inwin = (on_p1 le 0)*(on_p2 le 0)*(v(clk) lt vh)
let msk0 = (time gt tf0)*(1 - inwin)
* time points outside them at which both capacitors of a pair are off
let fl_h = floor(mean((on_h1 le 0)*(on_h2 le 0)*msk0)*np + 0.5)
let fl_a = floor(mean((on_o1a le 0)*(on_o2a le 0)*msk0)*np + 0.5)
let fl_b = floor(mean((on_o1b le 0)*(on_o2b le 0)*msk0)*np + 0.5)
* and how far on the better of each pair stays there (VDD/2 when one of them is fully on at every instant)
let bh = (on_h1 + on_h2 + abs(on_h1 - on_h2))/2
let ba = (on_o1a + on_o2a + abs(on_o1a - on_o2a))/2
let bb = (on_o1b + on_o2b + abs(on_o1b - on_o2b))/2
let bw = (bh + ba - abs(bh - ba))/2
let bw = (bw + bb - abs(bw - bb))/2
let bw = bw*msk0 + vh*(1 - msk0)
let hmin = vecmin(bw)
* the longest time that H1 and H2 are both off: every fall of max(on_H1, on_H2) through 0 after tf0 to the next rise
let pos = bh gt 0
let dd = pos[1,np-1] - pos[0,np-2]
let mk0 = (time gt tf0)
let mk0 = mk0[1,np-1]
let nbf = floor(mean((dd lt -0.5)*mk0)*(np-1) + 0.5)
let nbr = floor(mean((dd gt 0.5)*mk0)*(np-1) + 0.5)
let bfa = vector(nbf + 1)
let bri = vector(nbr + 1)
let k = 1
while k le nbf
  meas tran tx when bh=0 fall=$&k td=$&tf0 > /dev/null
  let bfa[k-1] = tx
  let k = k + 1
end
let k = 1
while k le nbr
  meas tran tx when bh=0 rise=$&k td=$&tf0 > /dev/null
  let bri[k-1] = tx
  let k = k + 1
end
let hfloat = 0
let i = 0
while i lt nbf
  let tnext = 1
  let j = 0
  while j lt nbr
    if bri[j] gt bfa[i]
      if bri[j] lt tnext
        let tnext = bri[j]
      end
    end
    let j = j + 1
  end
  if tnext lt 1
    if tnext - bfa[i] gt hfloat
      let hfloat = tnext - bfa[i]
    end
  end
  let i = i + 1
end

* P1E turns off before P1; phase widths; CKC rises before P2 turns off
let p1elead = 1
let i = 0
while i lt nf_p1
  let j = 0
  while j lt nf_p1e
    let d = f_p1[i] - f_p1e[j]
    if abs(d) lt 5e-9
      if d lt p1elead
        let p1elead = d
      end
    end
    let j = j + 1
  end
  let i = i + 1
end
foreach s p1 p2
  let wmin = 1
  let i = 0
  while i lt nr_$s
    let j = 0
    while j lt nf_$s
      let d = f_{$s}[j] - r_{$s}[i]
      if d gt 0
        if d lt wmin
          let wmin = d
        end
      end
      let j = j + 1
    end
    let i = i + 1
  end
  let w_$s = wmin
end
let ckclead = 1
let i = 0
while i lt nf_p2
  let j = 0
  while j lt nr_ckc
    let d = f_p2[i] - r_ckc[j]
    if d gt 0
      if d lt 5e-9
        if d lt ckclead
          let ckclead = d
        end
      end
    end
    let j = j + 1
  end
  let i = i + 1
end

* retimed selects: each change against every edge of the phases that it gates. Edge lists: P2 on and off (ep2);
* P1E off (ep1e); P1 on and off, P1E on and off and the internal P1EE (p1een) crossing VDD/2 (ep1)
let pos = v(xdut.p1een) gt vh
let dd = pos[1,np-1] - pos[0,np-2]
let nee = floor(mean((abs(dd) gt 0.5)*mk)*(np-1) + 0.5)
let ee = vector(nee + 1)
let k = 1
while k le nee
  meas tran tx when v(xdut.p1een)=$&vh cross=$&k td=$&tw > /dev/null
  let ee[k-1] = tx
  let k = k + 1
end
let nep2 = nr_p2 + nf_p2
let ep2 = vector(nep2)
let nep1 = nr_p1 + nf_p1 + nr_p1e + nf_p1e + nee
let ep1 = vector(nep1)
let i = 0
while i lt nr_p2
  let ep2[i] = r_p2[i]
  let i = i + 1
end
let i = 0
while i lt nf_p2
  let ep2[nr_p2 + i] = f_p2[i]
  let i = i + 1
end
let m = 0
foreach s r_p1 f_p1 r_p1e f_p1e
  let src = $s
  let n = n$s
  let i = 0
  while i lt n
    let ep1[m] = src[i]
    let m = m + 1
    let i = i + 1
  end
end
let i = 0
while i lt nee
  let ep1[m] = ee[i]
  let m = m + 1
  let i = i + 1
end
set sela = ( xdut.s xdut.sn xdut.e2 xdut.e2n xdut.xha.g xdut.xha.gn xdut.xha.q xdut.xha.qn xdut.xha.gx xdut.xha.gxn xdut.xhb.g xdut.xhb.gn xdut.xhb.q xdut.xhb.qn xdut.xhb.gx xdut.xhb.gxn )
set selb = ( xdut.e2 xdut.e2n )
set selc = ( xdut.sh xdut.shn )
let gap = 1
let nsel = 0
foreach grp 1 2 3
  if $grp eq 1
    let pe = ep2
    let npe = nep2
    set sels = ( $sela )
  end
  if $grp eq 2
    let pe = f_p1e
    let npe = nf_p1e
    set sels = ( $selb )
  end
  if $grp eq 3
    let pe = ep1
    let npe = nep1
    set sels = ( $selc )
  end
  foreach s $sels
    let pos = v($s) gt vh
    let dd = pos[1,np-1] - pos[0,np-2]
    let nc = floor(mean((abs(dd) gt 0.5)*mk)*(np-1) + 0.5)
    if $grp ne 2
      let nsel = nsel + nc
    end
    let k = 1
    while k le nc
      meas tran tx when v($s)=$&vh cross=$&k td=$&tw > /dev/null
      let j = 0
      while j lt npe
        let d = abs(tx - pe[j])
        if d lt gap
          let gap = d
        end
        let j = j + 1
      end
      let k = k + 1
    end
  end
end

* slowest 10-90% edge over all outputs and their complements, every edge after tw
let edge = 0
set nodes = ( p1 p1b p1e p1eb p2 p2b smp smpb icm icmb i2a i2ab i2b i2bb h1 h1b h2 h2b v1 v1b v2 v2b rx1 rx1b rx2 rx2b
+ o1a o1ab x1a x1ab o2a o2ab x2a x2ab ssa ssab sxa sxab dsa dsab dxa dxab
+ o1b o1bb x1b x1bb o2b o2bb x2b x2bb ssb ssbb sxb sxbb dsb dsbb dxb dxbb ckc )
foreach n $nodes
  let pos = v($n) gt vh
  let dd = pos[1,np-1] - pos[0,np-2]
  let nrn = floor(mean((dd gt 0.5)*mk)*(np-1) + 0.5)
  let nfn = floor(mean((dd lt -0.5)*mk)*(np-1) + 0.5)
  let k = 1
  while k le nrn
    meas tran tr trig v($n) val=$&vlo10 rise=$&k td=$&tw targ v($n) val=$&vhi90 rise=$&k td=$&tw > /dev/null
    if tr gt edge
      let edge = tr
    end
    let k = k + 1
  end
  let k = 1
  while k le nfn
    meas tran tf trig v($n) val=$&vhi90 fall=$&k td=$&tw targ v($n) val=$&vlo10 fall=$&k td=$&tw > /dev/null
    if tf gt edge
      let edge = tf
    end
    let k = k + 1
  end
end

* function: in the middle of every phase of samples 0..3, each output against its equation, from the retimed selects
* (a switch counts as on when NAME > VDD/2 or NAMEB < VDD/2); f1, f2: the phase; and (a*b),
* or (a+b-a*b), not (1-a), xor (a+b-2*a*b). (No vector here may take a node's name, such as p1: it would hide that
* node's voltage.)
let logic_errors = 0
let k = 0
while k le 3
  foreach ph 1 2
    let tm = 10e-9 + k*62.5e-9 + 16e-9 + ($ph - 1)*31.25e-9
    meas tran lv find v(xdut.s) at=$&tm > /dev/null
    let ss = lv gt vh
    * E1 (the holder in Phi1) is E2 of the Phi2 before: the H gates hold it, no node carries it
    let te1 = tm - (2 - $ph)*31.25e-9
    if te1 lt 5e-9
      let te1 = 5e-9
    end
    meas tran lv find v(xdut.e2) at=$&te1 > /dev/null
    let ee1 = lv gt vh
    meas tran lv find v(xdut.e2) at=$&tm > /dev/null
    let ee2 = lv gt vh
    meas tran lv find v(xdut.sh) at=$&tm > /dev/null
    let sh = lv gt vh
    meas tran lv find v(xdut.xha.g) at=$&tm > /dev/null
    let g_a = lv gt vh
    meas tran lv find v(xdut.xha.q) at=$&tm > /dev/null
    let q_a = lv gt vh
    meas tran lv find v(xdut.xhb.g) at=$&tm > /dev/null
    let g_b = lv gt vh
    meas tran lv find v(xdut.xhb.q) at=$&tm > /dev/null
    let q_b = lv gt vh
    foreach s $outs
      meas tran lv find v($s) at=$&tm > /dev/null
      meas tran lvb find v({$s}b) at=$&tm > /dev/null
      let a1 = lv gt vh
      let a2 = lvb lt vh
      let o_$s = a1 + a2 - a1*a2
    end
    let f1 = 2 - $ph
    let f2 = $ph - 1
    let x_p1 = f1
    let x_p1e = f1
    let x_p2 = f2
    let x_smp = f1*(1 - sh)
    let x_icm = f2 + f1*sh - f2*f1*sh
    let x_i2a = f2*(1 - ss)
    let x_i2b = f2*ss
    * H1 = P1 E1 + P2 E2 + E1 E2 (three terms, or-ed pairwise)
    let ta = f1*ee1
    let tb = f2*ee2
    let tc = ee1*ee2
    let tab = ta + tb - ta*tb
    let x_h1 = tab + tc - tab*tc
    let ta = f1*(1 - ee1)
    let tb = f2*(1 - ee2)
    let tc = (1 - ee1)*(1 - ee2)
    let tab = ta + tb - ta*tb
    let x_h2 = tab + tc - tab*tc
    let ta = f2*(1 - ee2)
    let tb = f1*(1 - ee1)
    let x_v1 = ta + tb - ta*tb
    let ta = f2*ee2
    let tb = f1*ee1
    let x_v2 = ta + tb - ta*tb
    let x_rx1 = f1*(1 - ee1)
    let x_rx2 = f1*ee1
    foreach h a b
      let gg = g_$h
      let qq = q_$h
      let gq = gg + qq - 2*gg*qq
      let ta = f2*(1 - ee2)*(1 - gg)
      let x_o1$h = x_h1 + ta - x_h1*ta
      let x_x1$h = f2*(1 - ee2)*gg
      let ta = f2*ee2*(1 - gg)
      let x_o2$h = x_h2 + ta - x_h2*ta
      let x_x2$h = f2*ee2*gg
      let x_ss$h = f2*(1 - gg)
      let x_sx$h = f2*gg
      let x_ds$h = f2*(1 - gq)
      let x_dx$h = f2*gq
    end
    foreach s $outs
      let logic_errors = logic_errors + abs(o_$s - x_$s)
    end
  end
  let k = k + 1
end

* supply current of the clock generator alone over three periods, 71 ns to 258.5 ns (samples 1..3: its own source
* vdd; SEL toggles in each, EXC once)
meas tran iavg avg i(vdd) from=71n to=258.5n > /dev/null

let gap_ns = gap*1e9
let nonoverlap_ns = nonoverlap*1e9
let p1p2_gap_ns = p1p2gap*1e9
let exchange_gap_ns = xgap*1e9
let p1ee_lead_ns = p1eelead*1e9
let break_ns = hbreak*1e9
let float_ns = hfloat*1e9
let float_count = fl_h + fl_a + fl_b
let hold_min_v = hmin
let p1e_lead_ns = p1elead*1e9
let p1_width_ns = w_p1*1e9
let p2_width_ns = w_p2*1e9
let ckc_lead_ns = ckclead*1e9
let edge_ns = edge*1e9
let clkgen_current_ua = -iavg*1e6
let select_changes = nsel
print select_changes
print gap_ns
print nonoverlap_ns
print p1p2_gap_ns
print exchange_gap_ns
print overlaps
print p1ee_lead_ns
print break_ns
print float_ns
print float_count
print hold_min_v
print p1e_lead_ns
print p1_width_ns
print p2_width_ns
print ckc_lead_ns
print edge_ns
print clkgen_current_ua
print logic_errors
.endc
.end
