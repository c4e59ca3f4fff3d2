* agrix_en: the shutdown. EN (VDD levels) high runs Agrix; EN low, or VDD absent,
* shuts it down.
* MNE, gate on EN, pulls NX low against a long PMOS (MPW, about 0.2 uA): NX low is
* RUN high. No latch: NX is low only while EN is actively high, so with VDD absent
* or dipping (EN then at 0 V, whatever the logic's state) NX rises to VCC and Agrix
* shuts down; only while running does MPW draw its 0.2 uA.
* Shut down (SD high), MNSD takes the bias source's current into the wide diode
* MNCL: IBIAS, the gate of every NMOS mirror, falls to about 0.6 V and every current
* of the IP to about 1/200 of its value; PGOOD
* falls as when the bias is late, so agrix_fb holds MP0 off and agrix_pgood OUT at
* 0 V, and RUN low opens agrix_pgood's VCC divider. EN high wakes Agrix through
* the same power-order path: the bias returns, PGOOD rises and the soft start lets
* MP0 in.
* RUN also puts the level shifters (agrix_ls) to sleep, every tap closed; SD holds
* agrix_pgood's soft-start hold at its reset level.
* Ports: VCC VSS EN IBIAS RUN SD
*   EN  VDD levels;  IBIAS  the bias pin;  RUN  VCC or 0 V, high while running;
*   SD  not RUN
.subckt agrix_en VCC VSS EN IBIAS RUN SD
* MNE: W/L 2 passes about 20 uA at EN = 1.08 V (ss, 0 C), a hundred times MPW.
XMNE NX EN VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* MPW: W/L 0.5/200 (two 100 um halves in series), about 0.2 uA at VCC 3.3 V.
XMPWa NX VSS NXW VCC sg13_hv_pmos w=0.5u l=100u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPWb NXW VSS VCC VCC sg13_hv_pmos w=0.5u l=100u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Two inverters on VCC: RUN = not NX, SD = not RUN.
XMPR1 RUN NX VCC VCC sg13_hv_pmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNR1 RUN NX VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPS1 SD RUN VCC VCC sg13_hv_pmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNS1 SD RUN VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* MNSD: the bias source's 1 uA, while shut down, into MNCL (W/L 1); L 2 um keeps
* its leakage, stolen from the bias while running, to pA.
* MNCL: a diode of the bias units' own kind at 800 times their W/L (200/1 against
* 2/8), so shut down IBIAS rests at about 0.6 V, where every mirror carries about
* 1/200 of its current: 0.14 to 0.15 uA from VCC in all (row iq_off, at most 1 uA).
* From 0 V the source's 1 uA took about 3 us to charge the mirrors' gates (some 3
* pF) at each wake; from 0.6 V it needs about 1 us, and the wake at slow_cold, gain
* 25, rail 2.5 V went from 20.16 to 18.43 us (doc/failures.md F30). At W/L 400/0.5
* the rest was 0.33 uA and the wake 17.56 us; a low-threshold diode rested too low
* at slow_cold (19.2 to 19.7 us) and too high at fast_hot (0.52 uA).
XMNSD IBIAS SD CLD VSS sg13_hv_nmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNCL CLD CLD VSS VSS sg13_hv_nmos w=25u l=1u ng=1 m=8 as=8.5p ad=8.5p ps=50.68u pd=50.68u
.ends agrix_en
