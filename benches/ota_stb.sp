Baciq ota_stb: differential and common-mode loop gains of OTA1 and OTA2 in their Phi1 and Phi2 networks
*
* What it prints (schematic; corner, supply and temperature from signoff):
*   pm_deg     x4  differential loop phase margin: OTA1 Phi1, OTA1 Phi2, OTA2 Phi1, OTA2 Phi2
*   cm_pm_deg  x4  common-mode loop phase margin, same order: the lower of the OTA's two CM loops
*                  (output CMFB on the M7 sinks; stage-1 CMFB on the M8 sinks), each also printed:
*                  cm_out_pm_deg x4 and cm_x_pm_deg x4
*   fc_mhz     x4  differential loop crossover;  ota1_gbw_mhz, ota2_gbw_mhz: gain-bandwidth with the Phi2 load
*   ota1_idd_ua, ota2_idd_ua, bias_idd_ua: supply currents;  ota1_a0_db, ota2_a0_db: DC gain at the output
*   window's edge (OUTP = 0.36 V, OUTN = 0.14 V)
*
* How the loops are measured (Tian's method: a series voltage injection and a shunt current injection at one
* cut, T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(return side)/v(forward side), Ti = i(return side)/i(forward side);
* exact for a single cut, bilateral paths included):
* - Differential loop: the cut is the OTA output pin. VZ* sit between each OUTP/OUTN pin and its network, IZ*
*   inject at the pin; the two sides are driven in antiphase (differential half circuit).
* - Common-mode loops: the loop runs inside the OTA (output -> CMFB capacitors -> VC -> M7 -> output; and
*   X -> CC1/CS1 -> VC1 -> M8 -> X), where the bench cannot insert a source. Every branch of these loops passes
*   through the 55 mOhm series resistor that the kit's cap_cmim model carries at its top plate (R1, read below from
*   the device), and the top plates face VC (VC1). A current I across R1 is the Norton form of a series source
*   v = I R1 in that branch, so equal currents across the R1 of CC (and of CS where the CS switches close the loop,
*   Phi1) make one voltage injection at VC; a current into VC is the shunt injection. The CS branch is cut behind its
*   0.5u switch: that switch's junctions are the only elements between the two cut points. Checked once at tt against
*   an ideal cut (a 0 V source between VC and the M7 gates, VC1 and the M8 gates, in a copy of the OTA1 netlist):
*   the four common-mode margins of OTA1 agreed within 0.05 deg.
* - Operating point: the SC CMFBs hold VC and VC1 by charge alone, so a plain .op has no solution for them. DC-only
*   servos reproduce the clocked steady state instead: CC and CS both carry VB7 - VCMO, so VC = VB7 + VCM(out) - VCMO;
*   likewise VC1 = XR + VCM(X) - VXR; the summing nodes sit at VCMX with zero output DM (or the DM set by vodt).
*   Each servo reaches its node through 1 MOhm / 1 uF and then 10 MOhm: at DC it holds its node (junction leakage
*   shifts the summing nodes by up to 9 mV at ff_hot), from 1 MHz up it is a 10 MOhm shunt to AC ground, under 1% of
*   the node admittance at the crossovers.
* - The switches are baciq_tg cells held at the phase's levels; P1/P2 of each OTA are held likewise.
* - Six AC sweeps, one for each injection, each injecting into all four networks at once: every network has its own
*   reference sources, so the four loops share only the bias block and the switch-control supply. ngspice solves
*   the operating point again before every sweep, and that dominated the run when each network had its own six
*   sweeps (docs/notes/ota-stb-run-time.md); the margins agreed within 0.001 deg at tt and ss_cold.
* - rshunt (1e11 Ohm on every node) is a convergence aid for the .op of the four high-gain OTAs with their servos;
*   it shifts no node by more than 0.1 mV.
* A sanity check on the .op (summing nodes, output CM and DM, stage-1 CM) must pass before anything is printed.
*
.param vdd=1.2
.include ../build/xschem/baciq_tg.spice
.include ../build/xschem/baciq_bias.spice
.include ../build/xschem/baciq_ota1.spice
.include ../build/xschem/baciq_ota2.spice
.option rshunt=1e11

* ---- supplies and references (bench sources through small source resistances)
VSUP vsup 0 {vdd}
RSUP vsup vdd 0.5
V11 vs11 0 {vdd}
R11 vs11 vdd11 0.5
V12 vs12 0 {vdd}
R12 vs12 vdd12 0.5
V21 vs21 0 {vdd}
R21 vs21 vdd21 0.5
V22 vs22 0 {vdd}
R22 vs22 vdd22 0.5
VBS vsb 0 {vdd}
RBS vsb vddb 0.5
* the networks' reference sources, the networks and the DC servos (stb_refs, stb_net1, stb_net2, stb_servo)
.include ../benches/stb_nets.inc
XR11 vcmx11 vcmo11 vcmi11 vrefp11 vrefn11 stb_refs
XR12 vcmx12 vcmo12 vcmi12 vrefp12 vrefn12 stb_refs
XR21 vcmx21 vcmo21 vcmi21 vrefp21 vrefn21 stb_refs
XR22 vcmx22 vcmo22 vcmi22 vrefp22 vrefn22 stb_refs
IBIAS vsup ibias 10u
* target output DM of the DC servo (0 for the loop runs, 0.22 V for the gain at the window's edge)
VODT vodt 0 0

* ---- bias: each output feeds one OTA
XB vddb 0 ibias ibn1a ibn1b ibn2a ibn2b baciq_bias

* ---- the OTAs: X11 OTA1 in Phi1 (P1 high), X12 OTA1 in Phi2, X21 OTA2 in Phi1, X22 OTA2 in Phi2
X11 vdd11 0 s11p s11n o11p o11n vcmo11 ibn1a vdd 0 baciq_ota1
X12 vdd12 0 s12p s12n o12p o12n vcmo12 ibn1b 0 vdd baciq_ota1
X21 vdd21 0 s21p s21n o21p o21n vcmo21 ibn2a vdd 0 baciq_ota2
X22 vdd22 0 s22p s22n o22p o22n vcmo22 ibn2b 0 vdd baciq_ota2

* ---- differential cut at the output pins: n = network side (forward), o = OTA side (return)
VZP11 n11p o11p dc 0 ac 0
VZN11 n11n o11n dc 0 ac 0
IZP11 0 o11p dc 0 ac 0
IZN11 0 o11n dc 0 ac 0
VZP12 n12p o12p dc 0 ac 0
VZN12 n12n o12n dc 0 ac 0
IZP12 0 o12p dc 0 ac 0
IZN12 0 o12n dc 0 ac 0
VZP21 n21p o21p dc 0 ac 0
VZN21 n21n o21n dc 0 ac 0
IZP21 0 o21p dc 0 ac 0
IZN21 0 o21n dc 0 ac 0
VZP22 n22p o22p dc 0 ac 0
VZN22 n22n o22n dc 0 ac 0
IZP22 0 o22p dc 0 ac 0
IZN22 0 o22n dc 0 ac 0

* ---- common-mode cuts: Norton sources across the R1 of the CMFB capacitors, shunt injection at VC / VC1
IQA11 x11.vc x11.xcca.1 dc 0 ac 0
IQB11 x11.vc x11.xccb.1 dc 0 ac 0
IQSA11 x11.ta x11.xcsa.1 dc 0 ac 0
IQSB11 x11.tb x11.xcsb.1 dc 0 ac 0
IQI11 0 x11.vc dc 0 ac 0
IXA11 x11.vc1 x11.xcc1a.1 dc 0 ac 0
IXB11 x11.vc1 x11.xcc1b.1 dc 0 ac 0
IXSA11 x11.ua x11.xcs1a.1 dc 0 ac 0
IXSB11 x11.ub x11.xcs1b.1 dc 0 ac 0
IXI11 0 x11.vc1 dc 0 ac 0
IQA12 x12.vc x12.xcca.1 dc 0 ac 0
IQB12 x12.vc x12.xccb.1 dc 0 ac 0
IQI12 0 x12.vc dc 0 ac 0
IXA12 x12.vc1 x12.xcc1a.1 dc 0 ac 0
IXB12 x12.vc1 x12.xcc1b.1 dc 0 ac 0
IXI12 0 x12.vc1 dc 0 ac 0
IQA21 x21.vc x21.xcca.1 dc 0 ac 0
IQB21 x21.vc x21.xccb.1 dc 0 ac 0
IQSA21 x21.ta x21.xcsa.1 dc 0 ac 0
IQSB21 x21.tb x21.xcsb.1 dc 0 ac 0
IQI21 0 x21.vc dc 0 ac 0
IXA21 x21.vc1 x21.xcc1a.1 dc 0 ac 0
IXB21 x21.vc1 x21.xcc1b.1 dc 0 ac 0
IXSA21 x21.ua x21.xcs1a.1 dc 0 ac 0
IXSB21 x21.ub x21.xcs1b.1 dc 0 ac 0
IXI21 0 x21.vc1 dc 0 ac 0
IQA22 x22.vc x22.xcca.1 dc 0 ac 0
IQB22 x22.vc x22.xccb.1 dc 0 ac 0
IQI22 0 x22.vc dc 0 ac 0
IXA22 x22.vc1 x22.xcc1a.1 dc 0 ac 0
IXB22 x22.vc1 x22.xcc1b.1 dc 0 ac 0
IXI22 0 x22.vc1 dc 0 ac 0

* ---- the networks (ports: out P, out N, summing node fed from out P (= INN), from out N (= INP), phase enables)
XN11 n11p n11n s11n s11p 0 vdd vdd 0 vdd vcmx11 vcmo11 vcmi11 vrefp11 vrefn11 stb_net1
XN12 n12p n12n s12n s12p vdd 0 0 vdd vdd vcmx12 vcmo12 vcmi12 vrefp12 vrefn12 stb_net1
XN21 n21p n21n s21n s21p 0 vdd vdd 0 vdd vcmx21 vcmo21 vcmi21 vrefp21 vrefn21 stb_net2
XN22 n22p n22n s22n s22p vdd 0 0 vdd vdd vcmx22 vcmo22 vcmi22 vrefp22 vrefn22 stb_net2

XS11 s11p s11n o11p o11n vcmx11 vodt vcmo11 x11.vc x11.vb7 x11.vc1 x11.xr x11.xa x11.xb x11.vxr stb_servo
XS12 s12p s12n o12p o12n vcmx12 vodt vcmo12 x12.vc x12.vb7 x12.vc1 x12.xr x12.xa x12.xb x12.vxr stb_servo
XS21 s21p s21n o21p o21n vcmx21 vodt vcmo21 x21.vc x21.vb7 x21.vc1 x21.xr x21.xa x21.xb x21.vxr stb_servo
XS22 s22p s22n o22p o22n vcmx22 vodt vcmo22 x22.vc x22.vb7 x22.vc1 x22.xr x22.xa x22.xb x22.vxr stb_servo

* ---- initial guesses for the .op
.nodeset v(o11p)=0.25 v(o11n)=0.25 v(s11p)=0.8 v(s11n)=0.8 v(x11.vc)=0.4 v(x11.vc1)=0.4 v(x11.xa)={vdd-0.56} v(x11.xb)={vdd-0.56}
.nodeset v(x11.vxr)={vdd-0.56} v(x11.fa)={vdd-0.15} v(x11.fb)={vdd-0.15} v(x11.s)=0.37 v(x11.t)=0.2 v(x11.ga)=0.2 v(x11.gb)=0.2
.nodeset v(x11.vbp)={vdd-0.52} v(x11.vbpc)={vdd-0.72} v(x11.vbnc)=0.63 v(x11.vb7)=0.42 v(x11.xr)=0.38 v(n11p)=0.25 v(n11n)=0.25
.nodeset v(o12p)=0.25 v(o12n)=0.25 v(s12p)=0.8 v(s12n)=0.8 v(x12.vc)=0.4 v(x12.vc1)=0.4 v(x12.xa)={vdd-0.56} v(x12.xb)={vdd-0.56}
.nodeset v(x12.vxr)={vdd-0.56} v(x12.fa)={vdd-0.15} v(x12.fb)={vdd-0.15} v(x12.s)=0.37 v(x12.t)=0.2 v(x12.ga)=0.2 v(x12.gb)=0.2
.nodeset v(x12.vbp)={vdd-0.52} v(x12.vbpc)={vdd-0.72} v(x12.vbnc)=0.63 v(x12.vb7)=0.42 v(x12.xr)=0.38 v(n12p)=0.25 v(n12n)=0.25
.nodeset v(o21p)=0.25 v(o21n)=0.25 v(s21p)=0.8 v(s21n)=0.8 v(x21.vc)=0.4 v(x21.vc1)=0.4 v(x21.xa)={vdd-0.56} v(x21.xb)={vdd-0.56}
.nodeset v(x21.vxr)={vdd-0.56} v(x21.fa)={vdd-0.15} v(x21.fb)={vdd-0.15} v(x21.s)=0.37 v(x21.t)=0.2 v(x21.ga)=0.2 v(x21.gb)=0.2
.nodeset v(x21.vbp)={vdd-0.52} v(x21.vbpc)={vdd-0.72} v(x21.vbnc)=0.63 v(x21.vb7)=0.42 v(x21.xr)=0.38 v(n21p)=0.25 v(n21n)=0.25
.nodeset v(o22p)=0.25 v(o22n)=0.25 v(s22p)=0.8 v(s22n)=0.8 v(x22.vc)=0.4 v(x22.vc1)=0.4 v(x22.xa)={vdd-0.56} v(x22.xb)={vdd-0.56}
.nodeset v(x22.vxr)={vdd-0.56} v(x22.fa)={vdd-0.15} v(x22.fb)={vdd-0.15} v(x22.s)=0.37 v(x22.t)=0.2 v(x22.ga)=0.2 v(x22.gb)=0.2
.nodeset v(x22.vbp)={vdd-0.52} v(x22.vbpc)={vdd-0.72} v(x22.vbnc)=0.63 v(x22.vb7)=0.42 v(x22.xr)=0.38 v(n22p)=0.25 v(n22n)=0.25

.control
set num_threads=1
* ---------------- operating point and its sanity check (nothing is printed from a wrong one)
op
let ok = 1
foreach k 11 12 21 22
  let vs = (v(s{$k}p) + v(s{$k}n))/2 - v(vcmx{$k})
  let vo = (v(o{$k}p) + v(o{$k}n))/2 - v(vcmo{$k})
  let vd = v(o{$k}p) - v(o{$k}n)
  let vx = (v(x{$k}.xa) + v(x{$k}.xb))/2 - v(x{$k}.vxr)
  echo "ota_stb: OTA $k summing-node CM error $&vs V, output CM error $&vo V, output DM $&vd V, stage-1 CM error $&vx V"
  if abs(vs) gt 0.02
    let ok = 0
  end
  if abs(vo) gt 0.05
    let ok = 0
  end
  if abs(vd) gt 0.02
    let ok = 0
  end
  if abs(vx) gt 0.05
    let ok = 0
  end
end
* the series resistor of cap_cmim that the common-mode cut uses (55 mOhm in the kit's model)
let rm = @r.x11.xcca.r1[resistance]
set rms = "$&rm"
if abs(rm - 0.055) gt 0.001
  echo "ota_stb: cap_cmim series resistor is $&rm Ohm; the common-mode cut expects 0.055 Ohm"
  let ok = 0
end
let idd1 = -i(v12)*1e6
let idd2 = -i(v22)*1e6
let iddb = -i(vbs)*1e6
set idd1s = "$&idd1"
set idd2s = "$&idd2"
set iddbs = "$&iddb"
if ok eq 0
  echo "ota_stb: the operating point failed its check; no figure is printed"
end

if ok eq 1
* ======== six sweeps, each injecting the same way into all four networks at once (they share no reference node;
* every ac solves the operating point again, so one sweep per injection and not one per network)
* -- 1. differential loop: voltage injection at the pins
foreach k 11 12 21 22
  alter vzp{$k} ac = 0.5
  alter vzn{$k} ac = -0.5
end
ac dec 25 1meg 5g
foreach k 11 12 21 22
  alter vzp{$k} ac = 0
  alter vzn{$k} ac = 0
end
set pdv = "$curplot"
foreach k 11 12 21 22
  let tv{$k} = -(v(o{$k}p) - v(o{$k}n))/(v(n{$k}p) - v(n{$k}n))
* OTA gain with its network as load, v(out)/v(in) at the pins; its gain-bandwidth is read at 10 MHz (point 25),
* where the gain falls at 20 dB/decade and the output impedance term of this ratio is still negligible
  let am = mag((v(o{$k}p) - v(o{$k}n))/(v(s{$k}p) - v(s{$k}n)))
  let gbw{$k} = am[25]*real(frequency[25])/1e6
end
* -- 2. differential loop: current injection at the pins
foreach k 11 12 21 22
  alter izp{$k} ac = 0.5
  alter izn{$k} ac = -0.5
end
ac dec 25 1meg 5g
foreach k 11 12 21 22
  alter izp{$k} ac = 0
  alter izn{$k} ac = 0
end
set pdi = "$curplot"
foreach k 11 12 21 22
  let ix = -(i(vzp{$k}) - i(vzn{$k}))
  let ti{$k} = (1 - ix)/ix
end
* -- 3. output CMFB loop: Norton voltage injection across R1 of CC (and CS where its switches close the loop, Phi1)
foreach k 11 12 21 22
  alter iqa{$k} ac = 1
  alter iqb{$k} ac = 1
end
foreach k 11 21
  alter iqsa{$k} ac = 1
  alter iqsb{$k} ac = 1
end
ac dec 25 1meg 5g
foreach k 11 12 21 22
  alter iqa{$k} ac = 0
  alter iqb{$k} ac = 0
end
foreach k 11 21
  alter iqsa{$k} ac = 0
  alter iqsb{$k} ac = 0
end
set pov = "$curplot"
foreach k 11 12 21 22
  let tv{$k} = -(v(x{$k}.vc) + $rms)/v(x{$k}.vc)
end
* -- 4. output CMFB loop: current injection into VC
foreach k 11 12 21 22
  alter iqi{$k} ac = 1
end
ac dec 25 1meg 5g
foreach k 11 12 21 22
  alter iqi{$k} ac = 0
end
set poi = "$curplot"
foreach k 11 12 21 22
  let iy{$k} = (2*v(x{$k}.vc) - v(x{$k}.xcca.1) - v(x{$k}.xccb.1))/$rms
end
foreach k 11 21
  let iy{$k} = iy{$k} + (v(x{$k}.ta) - v(x{$k}.xcsa.1) + v(x{$k}.tb) - v(x{$k}.xcsb.1))/$rms
end
foreach k 11 12 21 22
  let ti{$k} = iy{$k}/(1 - iy{$k})
end
* -- 5. stage-1 CMFB loop: Norton voltage injection across R1 of CC1 (and CS1 in Phi1)
foreach k 11 12 21 22
  alter ixa{$k} ac = 1
  alter ixb{$k} ac = 1
end
foreach k 11 21
  alter ixsa{$k} ac = 1
  alter ixsb{$k} ac = 1
end
ac dec 25 1meg 5g
foreach k 11 12 21 22
  alter ixa{$k} ac = 0
  alter ixb{$k} ac = 0
end
foreach k 11 21
  alter ixsa{$k} ac = 0
  alter ixsb{$k} ac = 0
end
set pxv = "$curplot"
foreach k 11 12 21 22
  let tv{$k} = -(v(x{$k}.vc1) + $rms)/v(x{$k}.vc1)
end
* -- 6. stage-1 CMFB loop: current injection into VC1
foreach k 11 12 21 22
  alter ixi{$k} ac = 1
end
ac dec 25 1meg 5g
foreach k 11 12 21 22
  alter ixi{$k} ac = 0
end
set pxi = "$curplot"
foreach k 11 12 21 22
  let iy{$k} = (2*v(x{$k}.vc1) - v(x{$k}.xcc1a.1) - v(x{$k}.xcc1b.1))/$rms
end
foreach k 11 21
  let iy{$k} = iy{$k} + (v(x{$k}.ua) - v(x{$k}.xcs1a.1) + v(x{$k}.ub) - v(x{$k}.xcs1b.1))/$rms
end
foreach k 11 12 21 22
  let ti{$k} = iy{$k}/(1 - iy{$k})
end

* ======== the loop gains T = (Tv Ti - 1)/(Tv + Ti + 2) and their margins, network by network
foreach k 11 12 21 22
  set ph = 2
  if $k eq 11
    set ph = 1
  end
  if $k eq 21
    set ph = 1
  end
* -- differential loop; margin: every downward crossing of |T| = 1, the lowest margin; 1000 when none (then
*    nothing is printed)
  setplot $pdi
  let tt = ({$pdv}.tv{$k}*ti{$k} - 1)/({$pdv}.tv{$k} + ti{$k} + 2)
  let tm = mag(tt)
  let tp = cph(tt)*180/pi
  let pm = 1000
  let fcm = 0
  let ii = 0
  while ii lt length(tm) - 1
    let i1 = ii + 1
    if tm[ii] ge 1
      if tm[i1] lt 1
        let fr = log10(tm[ii])/(log10(tm[ii]) - log10(tm[i1]))
        let pc = tp[ii] + fr*(tp[i1] - tp[ii])
        if 180 + pc lt pm
          let pm = 180 + pc
          let fcm = 10^(log10(real(frequency[ii])) + fr*(log10(real(frequency[i1])) - log10(real(frequency[ii]))))/1e6
        end
      end
    end
    let ii = ii + 1
  end
  let t0 = tm[0]
  let p0 = tp[0]
  echo "ota_stb: OTA $k Phi$ph differential loop: |T| = $&t0 at 1 MHz, phase $&p0 deg"
  if abs(p0) gt 90
    let pm = 1000
  end
  set pmdm = "$&pm"
  set fcdm = "$&fcm"
  let gbw = {$pdv}.gbw{$k}
  set fus = "$&gbw"
* -- output CMFB loop
  setplot $poi
  let tt = ({$pov}.tv{$k}*ti{$k} - 1)/({$pov}.tv{$k} + ti{$k} + 2)
  let tm = mag(tt)
  let tp = cph(tt)*180/pi
  let pm = 1000
  let ii = 0
  while ii lt length(tm) - 1
    let i1 = ii + 1
    if tm[ii] ge 1
      if tm[i1] lt 1
        let fr = log10(tm[ii])/(log10(tm[ii]) - log10(tm[i1]))
        let pc = tp[ii] + fr*(tp[i1] - tp[ii])
        if 180 + pc lt pm
          let pm = 180 + pc
        end
      end
    end
    let ii = ii + 1
  end
  let t0 = tm[0]
  let p0 = tp[0]
  echo "ota_stb: OTA $k Phi$ph output CMFB loop: |T| = $&t0 at 1 MHz, phase $&p0 deg"
  if abs(p0) gt 90
    let pm = 1000
  end
  set pmco = "$&pm"
* -- stage-1 CMFB loop
  setplot $pxi
  let tt = ({$pxv}.tv{$k}*ti{$k} - 1)/({$pxv}.tv{$k} + ti{$k} + 2)
  let tm = mag(tt)
  let tp = cph(tt)*180/pi
  let pm = 1000
  let ii = 0
  while ii lt length(tm) - 1
    let i1 = ii + 1
    if tm[ii] ge 1
      if tm[i1] lt 1
        let fr = log10(tm[ii])/(log10(tm[ii]) - log10(tm[i1]))
        let pc = tp[ii] + fr*(tp[i1] - tp[ii])
        if 180 + pc lt pm
          let pm = 180 + pc
        end
      end
    end
    let ii = ii + 1
  end
  let t0 = tm[0]
  let p0 = tp[0]
  echo "ota_stb: OTA $k Phi$ph stage-1 CMFB loop: |T| = $&t0 at 1 MHz, phase $&p0 deg"
  if abs(p0) gt 90
    let pm = 1000
  end
  set pmcx = "$&pm"
* ======== figures of this network
  let pmd = $pmdm
  let pmo = $pmco
  let pmx = $pmcx
  let pmc = pmo
  if pmx lt pmc
    let pmc = pmx
  end
  if pmd lt 999
    echo "pm_deg = $pmdm"
    echo "fc_mhz = $fcdm"
  end
  if pmc lt 999
    echo "cm_pm_deg = $&pmc"
  end
  if pmo lt 999
    echo "cm_out_pm_deg = $pmco"
  end
  if pmx lt 999
    echo "cm_x_pm_deg = $pmcx"
  end
  if $k eq 12
    echo "ota1_gbw_mhz = $fus"
  end
  if $k eq 22
    echo "ota2_gbw_mhz = $fus"
  end
end
echo "ota1_idd_ua = $idd1s"
echo "ota2_idd_ua = $idd2s"
echo "bias_idd_ua = $iddbs"

* ---------------- DC gain at the window's edge: the servo holds OUTP - OUTN = 0.22 V (0.36 V and 0.14 V)
alter vodt dc = 0.22
op
let ved1 = v(o12p) - v(o12n)
let ved2 = v(o22p) - v(o22n)
set ved1s = "$&ved1"
set ved2s = "$&ved2"
echo "ota_stb: output DM in the gain run $&ved1 V (OTA1), $&ved2 V (OTA2)"
alter vzp12 ac = 0.5
alter vzn12 ac = -0.5
alter vzp22 ac = 0.5
alter vzn22 ac = -0.5
ac dec 2 1k 10k
let a1 = mag((v(o12p) - v(o12n))/(v(s12p) - v(s12n)))
let a2 = mag((v(o22p) - v(o22n))/(v(s22p) - v(s22n)))
let a1db = 20*log10(a1[0])
let a2db = 20*log10(a2[0])
if abs($ved1s - 0.22) lt 0.01
  echo "ota1_a0_db = $&a1db"
end
if abs($ved2s - 0.22) lt 0.01
  echo "ota2_a0_db = $&a2db"
end
end
.endc
.end
