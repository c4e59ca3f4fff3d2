* fixture: what surrounds Agrix on the die and the board, shared by every deck.
* The deck adds its own sources: Vrail (RAIL), I_LOAD (LOAD to GND), Vsup (VSUP)
* and the 1 uA IBIAS source (VCC to IBIAS); the DUT sits on VCC RSP RSN OUT IBIAS.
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
