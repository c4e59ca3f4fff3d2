# The wells on signal nets

Every PMOS of Agrix sits in an n-well. Where that well is on VCC it only loads the
supply; where it is on a signal net its junction to the substrate loads that net and
leaks from it. The compensation buffers MNCB and MNCB1 sit in isolated p-wells, whose
n-well is on RSN. The kit's MOS models hold no well junction, and the kit's Magic
extraction leaves n-well capacitance out, so the schematics add them: one junction
diode per n-well with a local `.model` in each block, and a capacitor per isolated
p-well.

- dnwell, an n-well's junction to the p-substrate: the figures of the kit's ddnwpsub
  (libs.tech/ngspice/models/diodes.lib): saturation current 4.05e-18 A/um2 and
  1.73e-17 A/um of edge, capacitance 70 aF/um2 and 0.47 fF/um of edge at 0 V, with
  their voltage and temperature laws.
- an isolated p-well's junction to its n-well: a linear capacitor, 103 fF, the
  kit's dpwdnw law (the inner junction of its isolbox: 0.97 fF/um2 and 0.44 fF/um of
  edge at 0 V) at 0.75 V reverse, where MNCB's VGS holds it in every state; it never
  conducts.

dnwell leaves out the kit's recombination term (isr, nr), its high-injection knee
(ik), its series resistance and its reverse-leakage fits: with them, and with the
p-well junction as a diode, ngspice's operating point and transients stalled
(doc/failures.md F14, F16). The capacitance is
the kit's; the circuit's leakage reads low, so bench/wells.sp prints the leakage with
the kit's full n-well figures (isr included). The kit's process specification
(SG13G2 Process Specification, Rev. 1.2, section 2.17, Parasitic Capacitances) lists
metal capacitances only and gives no well figure, so the diode library is the source.

The sizes are estimates from the devices' active areas, 0.62 um of n-well enclosure
of p+ active in thick oxide (the kit's layout rule NW.c1) and a tap ring, until the
blocks are drawn:

| net | wells | size (um) | in |
|---|---|---|---|
| A | MP0, MPR, MPOFF, MPSS in one n-well | 27.1 x 12.9 | agrix_fb (DWA) |
| OS, LSS | the limit's followers MFA, MFB | 11.2 x 6.1 each | agrix_ilim |
| T | the limit's pair MPCa, MPCb1 to MPCb4 | 19.2 x 15.2 | agrix_ilim |
| VD1, HY | MPD2, MPX (the lockouts) | 8.1 x 4.2, 14.1 x 4.2 | agrix_pgood |
| RSN | the n-wells of MNCB's and MNCB1's isolated p-wells | 14 x 12 each | agrix_ea (DNW1, DNW2) |
| XC, XC1 | those p-wells (MNCB's, MNCB1's bodies), to the n-well | 11.9 x 9.9 each | agrix_ea (CPW1, CPW2) |

MP3c (agrix_ea) and its replica MPC2 (agrix_bias) have their wells on VCC.

The well on A, and what the wells leak, from bench/wells.sp (each well alone, A and
RSN at the rail, the p-wells 0.7 V below it, the other wells at VCC - 1 V as a bound;
`signoff sim signoff/agrix.toml wells --corner C --samples 0`, 2026-12-23, commit
dbd60f0):

| corner | well on A at the rail, 1 MHz | its leakage | every well's leakage |
|---|---|---|---|
| tt (27 C, rail 1.8 V) | 37.7 fF | 1.8 pA | 18 pA |
| slow_cold (0 C, rail 2.5 V) | 34.1 fF | 2.5 pA | 19 pA |
| fast_hot (105 C, rail 1.6 V) | 36.9 fF | 32 pA | 146 pA |

The A well's leakage leaves R1's current before MP0, so it is lost from I_S: 32 pA at
105 C is 0.003 % of the 1 uA at 5 mV sense. The wells on RSN draw from the shunt's
load-side pin, an input current that does not pass R1. The others leak into bias
nodes. The kit's isolbox element, used for the n-wells before, gave 41.3 fF on A and
77 pA from A at fast_hot (its own reverse-leakage fits).
