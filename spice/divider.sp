* SIKOR feedback divider, ratio 16 + P[3:0]

.subckt divider CKP CKN P0 P1 P2 P3 DIV IB_DIV IB_RET VDD VSS

* TIMING AT THE PORTS
* P written after DIV edge k sets the length of the cycle from edge k + 1 to edge k + 2.
* P may change from 0.1 ns to 2.0 ns after DIV rises. Every cell closes its P latch when its own
* modulus signal rises (the first cell on MOD1), and the first of them closes at least 3.0 ns after
* DIV rises at every corner and temperature of the divider bench (3.1 ns at ff_cold, ratio 21 at
* 2.52 GHz). The bench writes P 0.1 ns after DIV at 2.40 GHz and 2.0 ns after it at 2.52 GHz.
* DIV rises 0.29 ns (ff_cold) to 0.36 ns (ss_hot) after the rising clock edge at which the retiming
* flip-flop takes the first cell's modulus pulse. That edge is the last clock edge of the cycle, because
* the delay stays under one period. The divider bench prints the delay as div_delay_ps.

* FIRST CELL AT THE OSCILLATOR RATE
xfirst CKP CKN P0 MOD1 OUT0P OUT0N MOD0P MOD0N IB_DIV VDD VSS div23_cml

* Inputs swapped on purpose: the TSPC chain counts on the falling edge of the first cell's state.
xclock1 OUT0N OUT0P CK1 VDD VSS cml2cmos

* TSPC CELLS
xcell1 CK1 P1 MOD2 CK2 MOD1 VDD VSS div23_tspc
xcell2 CK2 P2 MOD3 CK3 MOD2 VDD VSS div23_tspc
xcell3 CK3 P3 VDD CK4 MOD3 VDD VSS div23_tspc

* RETIMING OF THE FIRST CELL'S MODULUS OUTPUT
xretime CKP CKN MOD0P MOD0N RETP RETN IB_RET VDD VSS retime_cml
xoutput RETP RETN DIV VDD VSS cml2cmos

* WIRE LOADS
xcw_out0p OUT0P VSS cparasitic C=3f
xcw_out0n OUT0N VSS cparasitic C=3f
xcw_mod0p MOD0P VSS cparasitic C=4f
xcw_mod0n MOD0N VSS cparasitic C=4f
xcw_retp RETP VSS cparasitic C=2f
xcw_retn RETN VSS cparasitic C=2f
xcw_ck1 CK1 VSS cparasitic C=3f
xcw_ck2 CK2 VSS cparasitic C=2f
xcw_ck3 CK3 VSS cparasitic C=2f
xcw_ck4 CK4 VSS cparasitic C=1f
xcw_mod1 MOD1 VSS cparasitic C=3f
xcw_mod2 MOD2 VSS cparasitic C=2f
xcw_mod3 MOD3 VSS cparasitic C=2f
.ends divider
