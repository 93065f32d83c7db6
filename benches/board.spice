* ============================================================================
* board.spice  Board traces, load capacitor and reference source
* ============================================================================
* Every trace is 2 mm at 0.5 nH and 1 mOhm per mm. The sense trace leaves the
* capacitor pad, so VSNS sees the pad and not the force trace drop.

.subckt ortrip_board SUPPLY VIN VOUT VSNS REFSRC VREF VSS

* supply trace
Lvin     SUPPLY  vin_mid   1n
Rvin     vin_mid VIN       2m

* force trace to the capacitor pad
Lout     VOUT    out_mid   1n
Rout     out_mid pad       2m

* 4 uF with its ESL and ESR
Lesl     pad     cap_esl   400p
Resr     cap_esl cap_top   10m
Cout     cap_top VSS       4u

* Kelvin sense trace from the pad
Lsns     pad     sns_mid   1n
Rsns     sns_mid VSNS      2m

* reference through its series resistor
Rref     REFSRC  VREF      10k

.ends ortrip_board
