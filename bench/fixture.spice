* fixture: what surrounds Agrix on the die and the board, shared by every deck.
* The deck adds its own sources: Vrail (RAIL), I_LOAD (LOAD to ground), Vsup (VSUP)
* and the 1 uA IBIAS source (VCC to IBIAS); the DUT sits on VCC RSP RSN OUT IBIAS
* and, from the control logic, VDD EN SEL25 SEL50 SEL100 (the subcircuit modes).
.subckt fixture RAIL LOAD VSUP VCC RSP RSN OUT IBIAS
* rail source impedance and the 10 mOhm shunt; LOAD is the shunt's load side
Rsrc RAIL RTOP 10m
Rsh RTOP LOAD 10m
* Kelvin traces to the sense pins: 0.5 Ohm and 1 nH each
Rtp RTOP TP 0.5
Ltp TP RSP 1n
Rtn LOAD TN 0.5
Ltn TN RSN 1n
* VCC through 1 Ohm; 100 MOhm across the IBIAS source
Rvcc VSUP VCC 1
Rib VCC IBIAS 100Meg
* the on-die ADC's input: 2 pF
Cadc OUT 0 2p
.ends fixture

* modes: the control logic's side, as agrix_ctrl's outputs hold it in steady state:
* VDD at {vddl} (the corner's logic supply) through 1 Ohm, EN high and the select of
* the deck's {gain} (25, 50 or 100) high, each through 1 kOhm, a standard cell's
* output resistance. A deck that moves EN or the selects drives them itself.
.subckt modes VDD EN SEL25 SEL50 SEL100
Vddl VDDS 0 {vddl}
Rddl VDDS VDD 1
Ven ENS 0 {vddl}
Ren ENS EN 1k
V25 S25S 0 {gain == 25 ? vddl : 0}
R25 S25S SEL25 1k
V50 S50S 0 {gain == 50 ? vddl : 0}
R50 S50S SEL50 1k
V100 S100S 0 {gain == 100 ? vddl : 0}
R100 S100S SEL100 1k
.ends modes
