# BIAS: outputs 8-13% high without a tracked NMOS cascode

**Seen.** With an uncascoded NMOS mirror (MN1) feeding the PMOS reference branch, the four outputs read 10.8 uA at
tt and 11.3 uA at ff_hot; with a cascode biased from one diode, 9.1-9.6 uA at ss_cold (hand runs: BIAS into four OTA
IBN diodes through 0 V ammeters).

**Cause.** MN0 (the IBIAS diode) sits at Vds = Vgs = 0.33-0.44 V while MN1's drain, the wide-swing node E, sits at
0.5-0.9 V; the NMOS Early voltage of a few volts turns that into 8-13%. A cascode gate from a single diode does not
track Vgs(MN0) over corners.

**Fix.** MN1C's gate VBNC comes from a stacked replica (MNBB = MN0, MNBT = MN1C, both at half current from MPB2), so
Vds(MN1) = Vgs(MN0) at every corner. Hand run with the final netlists, each output into an OTA IBN pin:
10.01 uA (tt), 9.87 uA (ss_cold), 9.90 uA (ss_hot), 10.12 uA (ff_hot). The IBIAS pin stays at one Vgs (0.33-0.44 V).
