* ============================================================================
* board.spice  Board traces, load capacitor and reference source
* ============================================================================
* Every trace is 2 mm at 0.5 nH and 1 mOhm per mm. The sense trace leaves the
* capacitor pad, so VSNS sees the pad and not the force trace drop.

* The output capacitor and the length of the force and sense traces are
* parameters, so that a bench can try other boards.
.param board_cout = 4u board_esr = 10m board_esl = 400p board_trace_mm = 2

.subckt ortrip_board SUPPLY VIN VOUT VSNS REFSRC VREF VSS

* supply trace
Lvin     SUPPLY  vin_mid   1n
Rvin     vin_mid VIN       2m

* force trace to the capacitor pad
Lout     VOUT    out_mid   {0.5n * board_trace_mm}
Rout     out_mid pad       {1m * board_trace_mm}

* 4 uF with its ESL and ESR
Lesl     pad     cap_esl   {board_esl}
Resr     cap_esl cap_top   {board_esr}
Cout     cap_top VSS       {board_cout}

* Kelvin sense trace from the pad
Lsns     pad     sns_mid   {0.5n * board_trace_mm}
Rsns     sns_mid VSNS      {1m * board_trace_mm}

* reference through its series resistor
Rref     REFSRC  VREF      10k

.ends ortrip_board
