* agrix_clamp: the idle clamp on the EA's output.
* With no or reversed sense MP0 can't carry the loop's current, and the EA would
* drive G towards VCC. MNQ, a source follower's copy, holds G just below A (a few
* tens of mV) by injecting into D2 through MPQ1/MPQ2, which turns MP3 down; so G
* never rises above A (no p+ on GM forward into the wells on A) and wakes within
* a few tenths of a volt of its working point.
* Ports: VCC VSS A G D2 NBL
*   A    MP0's side of R1 (a gate only);  G  the EA's output (a gate only)
*   D2   the EA's stage-1 output, into which the clamp injects
*   NBL  the bias unit's gate (IBIAS)
.subckt agrix_clamp VCC VSS A G D2 NBL

* Idle clamp. MNF follows A from VCC on 4 uA (4 bias units): VK = A - VGS(MNF).
* MNQ (gate G, source VK, same body as MNF) conducts once G - VK exceeds its own
* VGS: W/L 16 against MNQ's 8 at about half the current puts the clamp a few
* tens of mV below A, whatever the rail (both see the same source-bulk voltage). Its
* current, mirrored 1:1 by MPQ1/MPQ2, flows into D2 and turns MP3 down: a local
* loop that holds G with only the current needed (at most the 4 uA of MNFB).
* D2, not X2: X2 has no path for an injected current once the pair has switched
* to MN1, and the operating point then failed to converge. In operation G sits
* about 0.5 V below the clamp and MNQ is off. Schematic runs (tt, slow_cold, fast_hot, rails 1.6 and 2.5 V):
* G - A about -0.03 V at -5 mV sense and at most +0.07 V at -50 mV.
XMNF VCC A VK VSS sg13_hv_nmos w=16u l=1u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMNFB VK NBL VSS VSS sg13_hv_nmos w=8u l=8u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNQ QD G VK VSS sg13_hv_nmos w=8u l=1u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPQ1 QD QD VCC VCC sg13_hv_pmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* XRq1/XRq2 (1.2 MOhm, rhigh) hold QD at VCC while MNQ is off, so MPQ2 is firmly off
* and QD is no node that only leakage defines: without them the operating point
* failed to converge in some runs (doc/failures.md F8). The clamp then starts to
* inject once MNQ carries about 0.5 uA, which lifts its level by some 40 mV.
XRq1 VCC rqm VSS rhigh w=0.5u l=185u b=0 m=1
XRq2 rqm QD VSS rhigh w=0.5u l=185u b=0 m=1
XMPQ2 D2 QD VCC VCC sg13_hv_pmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends agrix_clamp
