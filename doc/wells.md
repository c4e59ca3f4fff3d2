# The wells on signal nets

Every PMOS of Agrix sits in an n-well. Where that well is on VCC it only loads the
supply; where it is on a signal net its junction to the substrate loads that net and
leaks from it. The compensation buffers MNCB and MNCB1 sit in isolated p-wells, whose
n-well is on RSN. The kit's MOS models hold no well junction, and no extraction
carries one (the kit's Magic extraction leaves well capacitance out), so the
netlists add them:

- dnwell, an n-well's junction to the p-substrate, one diode per n-well on a signal
  net with a local `.model` in each block: the figures of the kit's ddnwpsub
  (libs.tech/ngspice/models/diodes.lib): saturation current 4.05e-18 A/um2 and
  1.73e-17 A/um of edge, capacitance 70 aF/um2 and 0.47 fF/um of edge at 0 V, with
  their voltage and temperature laws.
- the isolated p-wells, 14 x 12 um of nBuLay each as agrix_ea draws them
  (layout/ea.py), on agrix_ea's ports XC, XC1 (the p-wells, MNCB's and MNCB1's bodies
  and sources) and NW (their n-well, 1 kOhm from RSN) in ip/agrix.spice: the p-well's
  junction to its n-well a capacitor, the kit's dpwdnw capacitance (dincaparea:
  0.967 fF/um2 and 0.436 fF/um of edge at 0 V) at 0.75 V reverse, 102 fF; the
  n-well's to the substrate a dnwell. The kit's whole isolbox, its forward diodes
  alone and its capacitance element alone each stopped ngspice's transients
  (doc/failures.md F26; signoff/pending, wells_isolbox); bench/wells.sp reads the
  isolbox's leakage with it.

The p-well's junction sits at MNCB's VGS, 0.6 to 0.8 V reverse, in operation. It was
not reverse in every state: at PGOOD's rise agrix_fb's MNSW joined G (about 0.1 V
while the loop is open) to MP0's gate at A, and Cc carried that 1.45 V step into XC.
With the kit's isolbox in place that lifted XC 0.53 V over NW (powerup, rail first,
fast_hot, rail 1.6 V; doc/failures.md F24). MPXC (agrix_ea: a PMOS from XC to VSS,
gate on XC1, well on NW) holds XC once it rises a VSG over XC1, and agrix_fb's MNPC
now holds G near A while PGOOD is low, so the step is gone (F32); MPSW, the output
switch's PMOS twin, closes slowly near the end of the soft start so as not to bring
it back (F34: closed at once it lifted XC 0.39 V at slow_cold); powerup prints
well_fwd_v, the largest forward bias of any well junction over its five power
orders (the p-wells over NW, NW and the signal n-wells under the substrate), and the
row well_junction_forward holds it below 0.4 V at every corner and rail (the figures
in README.md's table; 0.296 V at fast_hot, rail 1.6 V, bias late, in a run of the
schematic, `signoff sim signoff/agrix.toml powerup --corner fast_hot`, commit
9d1329e, before MNPC; 0.120 V at fast_hot, rail 1.6 V, with it, the same command on
commit e07e227, and 0.214 V at slow_cold in an own run of the same bench on that
circuit before it was committed; with MPSW, 0.146, 0.187 and 0.114 V at tt,
slow_cold and fast_hot, the same command at each corner on the circuit of commit
10c24f4; agrix_core extracted).

dnwell leaves out the kit's recombination term (isr, nr), its high-injection knee
(ik), its series resistance and its reverse-leakage fits: with them, and with the
p-well junction as a diode, ngspice's operating point and transients stalled
(doc/failures.md F14, F16). The capacitance is
the kit's; the circuit's leakage reads low, so bench/wells.sp prints the leakage with
the kit's full n-well figures (isr included). The kit's process specification
(SG13G2 Process Specification, Rev. 1.2, section 2.17, Parasitic Capacitances) lists
metal capacitances only and gives no well figure, so the diode library is the source.

The sizes are estimates from the devices' active areas, 0.62 um of n-well enclosure
of p+ active in thick oxide (the kit's layout rule NW.c1) and a tap ring, for the
blocks not drawn yet; the isolated p-wells are as drawn:

| net | wells | size (um) | in |
|---|---|---|---|
| A | MP0, MPR, MPOFF, MPSS in one n-well | 27.1 x 12.9 | agrix_fb (DWA) |
| OS, LSS | the limit's followers MFA, MFB | 11.2 x 6.1 each | agrix_ilim |
| T | the limit's pair MPCa, MPCb1 to MPCb4 | 19.2 x 15.2 | agrix_ilim |
| VD1, HY | MPD2, MPX (the lockouts) | 8.1 x 4.2, 19.1 x 4.2 | agrix_pgood |
| RSN | the n-wells of MNCB's and MNCB1's isolated p-wells | 14 x 12 each | agrix_ea (DNW1, DNW2) |
| XC, XC1 | those p-wells (MNCB's, MNCB1's bodies), to the n-well | 11.9 x 9.9 each | agrix_ea (CPW1, CPW2) |

MP3c (agrix_ea) and its replica MPC2 (agrix_bias) have their wells on VCC.

The well on A, and what the wells leak, from bench/wells.sp (each well alone, A and
RSN at the rail, the p-wells 0.7 V below it, the other wells at VCC - 1 V as a bound;
`signoff sim signoff/agrix.toml wells --corner tt,slow_cold,fast_hot --samples 0`,
2026-12-24, the circuit of commit 875c491, the deck with MPX's well as agrix_pgood sizes it; the isolated p-wells as the kit's whole isolbox, its
leakage fits included):

| corner | well on A at the rail, 1 MHz | its leakage | every well's leakage |
|---|---|---|---|
| tt (27 C, rail 1.8 V) | 38.7 fF | 1.8 pA | 36 pA |
| slow_cold (0 C, rail 2.5 V) | 35.1 fF | 2.5 pA | 41 pA |
| fast_hot (105 C, rail 1.6 V) | 37.9 fF | 32 pA | 213 pA |

The A well's leakage leaves R1's current before MP0, so it is lost from I_S: 32 pA at
105 C is 0.003 % of the 1 uA at 5 mV sense. The wells on RSN draw from the shunt's
load-side pin, an input current that does not pass R1. The others leak into bias
nodes. The kit's isolbox element, used for the n-wells before, gave 41.3 fF on A and
77 pA from A at fast_hot (its own reverse-leakage fits).
