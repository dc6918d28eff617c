Baciq otaos: OTA1 input-referred offset under the kit's mismatch models (DC, Phi2 state, unity feedback)
*
* OTA1 (xschem/baciq_ota1 as built: every matched device its own instance, m=1, fingers by ng, which the kit's
* mismatch model does not scale by: its Vth and mobility spread go with the total W L) fed by the bias block
* (xschem/baciq_bias, its own mismatch drawn too) from the 10 uA bench current, supply through 0.5 Ohm. P1 low
* and P2 high, the Phi2 state. At DC the Phi2 network is capacitors alone, so the bench closes the loop at DC as the
* ota_stb bench does: a servo sets the inputs to VCMX -+ half the output difference (unity feedback of the
* differential output onto the inputs, at the summing nodes' 0.8 V), and the SC CMFBs' charge state is reproduced
* by the servos of ota_stb (VC = VB7 + VCM(out) - VCMO, VC1 = XR + VCM(X) - VXR). The servos are bench fixtures
* that stand for the capacitor network's DC state, not parts of the signal path; each reaches its node through
* 1 kOhm. The CMFB capacitors' own mismatch is therefore not seen (it moves the common modes, not the offset).
* Output at VCMO (0.25 V) common mode, DM about -offset (a few mV), inside the output window.
* The input-referred offset is the input difference V(INP) - V(INN) that the loop settles to (the output
* difference is -offset, so the residue is offset/A, under 0.05% with A over 72 dB).
* Prints (schematic; corner, supply, temperature and mismatch seed from signoff):
*   offset_mv      OTA1's input-referred offset, V(INP) - V(INN) for zero output difference, mV (for the model)
* A sanity check of the operating point (summing-node and output common modes) must pass before it is printed.

.param vdd=1.2
.include ../build/xschem/baciq_bias.spice
.include ../build/xschem/baciq_ota1.spice
.option rshunt=1e11

VSUP vsup 0 {vdd}
RSUP vsup vdd 0.5
VCMX vcmxs 0 0.8
RCMX vcmxs vcmx 10
VCMO vcmos 0 0.25
RCMO vcmos vcmo 10
IBIAS vsup ibias 10u
XB vdd 0 ibias ibn1a ibn1b ibn2a ibn2b baciq_bias
* the other bias outputs into their OTAs' mirror inputs are replaced by diode-connected loads of the same device
* (OTA1's MB0, 6u/1u): only ibn1a feeds the OTA under test
XL1 ibn1b ibn1b 0 0 sg13_lv_nmos w=6u l=1u ng=3 m=1
XL2 ibn2a ibn2a 0 0 sg13_lv_nmos w=6u l=1u ng=3 m=1
XL3 ibn2b ibn2b 0 0 sg13_lv_nmos w=6u l=1u ng=3 m=1

* OTA1 in its Phi2 state (P1 = 0, P2 = VDD)
XOTA vdd 0 inp inn outp outn vcmo ibn1a 0 vdd baciq_ota1
* output loads at DC: none carry current (capacitors); the junctions of the network's switches are left out

* DC servos (bench fixtures): unity feedback of the differential output at VCMX, and the SC CMFB charge states
ESP esp 0 vol='V(vcmx) - 0.5*(V(outp)-V(outn))'
RSP esp inp 1k
ESN esn 0 vol='V(vcmx) + 0.5*(V(outp)-V(outn))'
RSN esn inn 1k
ESC esc 0 vol='V(xota.vb7) + 0.5*(V(outp)+V(outn)) - V(vcmo)'
RSC esc xota.vc 1k
ES1 es1 0 vol='V(xota.xr) + 0.5*(V(xota.xa)+V(xota.xb)) - V(xota.vxr)'
RS1 es1 xota.vc1 1k

.nodeset v(outp)=0.25 v(outn)=0.25 v(inp)=0.8 v(inn)=0.8 v(xota.vc)=0.4 v(xota.vc1)=0.4 v(xota.xa)={vdd-0.56}
.nodeset v(xota.xb)={vdd-0.56} v(xota.vxr)={vdd-0.56} v(xota.fa)={vdd-0.15} v(xota.fb)={vdd-0.15} v(xota.s)=0.37
.nodeset v(xota.t)=0.2 v(xota.ga)=0.2 v(xota.gb)=0.2 v(xota.vbp)={vdd-0.52} v(xota.vbpc)={vdd-0.72}
.nodeset v(xota.vbnc)=0.63 v(xota.vb7)=0.42 v(xota.xr)=0.38

.control
set num_threads=1
op
let vs = (v(inp) + v(inn))/2 - v(vcmx)
let vo = (v(outp) + v(outn))/2 - v(vcmo)
let vd = v(outp) - v(outn)
echo "otaos: summing-node CM error $&vs V, output CM error $&vo V, output DM $&vd V"
let ok = (abs(vs) lt 0.02) * (abs(vo) lt 0.05) * (abs(vd) lt 0.1)
if ok gt 0.5
  let offset_mv = 1e3*(v(inp) - v(inn))
  print offset_mv
else
  echo "otaos: the operating point failed its check; no figure is printed"
end
.endc
.end
