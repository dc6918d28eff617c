* clkgen bench loads: the modulator's switches on every clock generator output, in baciq_tg units (NMOS 1u/0.13u
* on NAME, PMOS 2u/0.13u on NAMEB), channels tied to the level that they switch (LO: inputs, OTA outputs and VCMO,
* 0.2-0.25 V; HI: summing nodes and VCMX, 0.8 V), plus 20 fF of estimated wiring on each of NAME and NAMEB.
* P1 and P2 also carry the four OTAs' CMFB switches: 8 NMOS gates of 0.5u/0.13u and four inverters of 0.5u/1u each.
.subckt clkgen_tgload N NB L VDDL n=1
xt L L N NB VDDL 0 baciq_tg m={n}
cw1 N 0 20f
cw2 NB 0 20f
.ends
.subckt clkgen_cmfbload P VDDL LO
xsw LO P LO 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=8
xin pb P 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=4
xip pb P VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 m=4
* the four inverters' outputs: each a few gate inputs and its wiring
cpb pb 0 12f
.ends
.subckt clkgen_loads VDDL LO HI
+ P1 P1B P1E P1EB P2 P2B SMP SMPB ICM ICMB I2A I2AB I2B I2BB H1 H1B H2 H2B V1 V1B V2 V2B RX1 RX1B RX2 RX2B
+ O1A O1AB X1A X1AB O2A O2AB X2A X2AB SSA SSAB SXA SXAB DSA DSAB DXA DXAB
+ O1B O1BB X1B X1BB O2B O2BB X2B X2BB SSB SSBB SXB SXBB DSB DSBB DXB DXBB
xp1 P1 P1B LO VDDL clkgen_tgload n=28
xp2 P2 P2B LO VDDL clkgen_tgload n=28
xcm1 P1 VDDL LO clkgen_cmfbload
xcm2 P2 VDDL LO clkgen_cmfbload
xp1e P1E P1EB HI VDDL clkgen_tgload n=72
xsmp SMP SMPB LO VDDL clkgen_tgload n=16
xicm ICM ICMB LO VDDL clkgen_tgload n=16
xi2a I2A I2AB HI VDDL clkgen_tgload n=32
xi2b I2B I2BB HI VDDL clkgen_tgload n=32
xh1 H1 H1B LO VDDL clkgen_tgload n=72
xh2 H2 H2B LO VDDL clkgen_tgload n=72
xv1 V1 V1B LO VDDL clkgen_tgload n=72
xv2 V2 V2B LO VDDL clkgen_tgload n=72
xrx1 RX1 RX1B HI VDDL clkgen_tgload n=24
xrx2 RX2 RX2B HI VDDL clkgen_tgload n=24
xo1a O1A O1AB HI VDDL clkgen_tgload n=48
xx1a X1A X1AB HI VDDL clkgen_tgload n=48
xo2a O2A O2AB HI VDDL clkgen_tgload n=48
xx2a X2A X2AB HI VDDL clkgen_tgload n=48
xssa SSA SSAB HI VDDL clkgen_tgload n=8
xsxa SXA SXAB HI VDDL clkgen_tgload n=8
xdsa DSA DSAB HI VDDL clkgen_tgload n=12
xdxa DXA DXAB HI VDDL clkgen_tgload n=12
xo1b O1B O1BB HI VDDL clkgen_tgload n=48
xx1b X1B X1BB HI VDDL clkgen_tgload n=48
xo2b O2B O2BB HI VDDL clkgen_tgload n=48
xx2b X2B X2BB HI VDDL clkgen_tgload n=48
xssb SSB SSBB HI VDDL clkgen_tgload n=8
xsxb SXB SXBB HI VDDL clkgen_tgload n=8
xdsb DSB DSBB HI VDDL clkgen_tgload n=12
xdxb DXB DXBB HI VDDL clkgen_tgload n=12
.ends
