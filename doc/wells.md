# The n-wells on signal nets

Every PMOS of Agrix sits in an n-well. Where that well is on VCC it only loads the
supply; where it is on a signal net its junction to the substrate loads that net and
leaks from it. The kit's MOS models hold no well-to-substrate junction, and the kit's
Magic extraction leaves n-well capacitance out, so the schematics add it: one
element per well, an isolbox of the kit with its p-well tied to its n-well. Tied so,
its p-well junction carries nothing and what is left is the kit's model of an n-well's
junction to the p-substrate (ddnwpsub in the kit's libs.tech/ngspice/models/diodes.lib:
area 70 aF/um2, edge about 0.47 fF/um at 0 V, with its voltage and temperature laws and
its leakage). The kit's process specification (SG13G2 Process Specification, Rev. 1.2,
section 2.17, Parasitic Capacitances) lists metal capacitances only and gives no
n-well figure, so the diode library is the source.

The sizes are estimates from the devices' active areas, 0.62 um of n-well enclosure
of p+ active in thick oxide (the kit's layout rule NW.c1) and a tap ring, until the
blocks are drawn:

| net | wells | size (um) | in |
|---|---|---|---|
| A | MP0, MPR, MPOFF, MPSS in one well | 27.1 x 12.9 | agrix_fb (XWA) |
| OS, LSS | the limit's followers MFA, MFB | 11.2 x 6.1 each | agrix_ilim |
| T | the limit's pair MPCa, MPCb1 to MPCb4 | 19.2 x 15.2 | agrix_ilim |
| S3 | MP3c | 7.2 x 5.1 | agrix_ea |
| N1 | MPC2 (VCP's replica) | 5.1 x 4.2 | agrix_bias |
| VD1, HY | MPD2, MPX (the lockouts) | 8.1 x 4.2, 14.1 x 4.2 | agrix_pgood |

The well on A, and what the wells leak, from bench/wells.sp (each well alone, A at
the rail, the others at VCC - 1 V as a bound; `signoff sim signoff/agrix.toml wells
--corner C --samples 0`, 2026-12-23, the circuit of this commit):

| corner | well on A at the rail, 1 MHz | its leakage | every well's leakage |
|---|---|---|---|
| tt (27 C, rail 1.8 V) | 41.3 fF | 7.3 pA | 79 pA |
| slow_cold (0 C, rail 2.5 V) | 37.4 fF | 10.1 pA | 76 pA |
| fast_hot (105 C, rail 1.6 V) | 40.6 fF | 77 pA | 401 pA |

The A well's leakage leaves R1's current before MP0, so it is lost from I_S: 77 pA at
105 C is 0.008 % of the 1 uA at 5 mV sense. The other wells leak into bias nodes.
