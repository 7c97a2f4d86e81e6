* Behavioural oscillator and feedback divider for the settling run of the loop bench

* The oscillator is a phase node read behind a kit rppd and cap_cmim that equal its control port
* at the corner. Its frequency follows the tuning that the vco bench's decks measure on the chosen
* band, as a cubic in the tuning voltage (f in GHz, c0 at vcentre). Nothing here runs at the
* oscillator's rate: the phase is kept in divider periods, and the divider edge is drawn where it
* passes a whole period. The ratio of each divider period is latched at that edge from P, as the
* transistor divider uses the word written one edge earlier.
.subckt osc_standin VCTRL P3B P2B P1B P0B DIV VDD VSS c0=2.4 c1=0.1 c2=0 c3=0 vcentre=0.6
+ tstart=0 delay=300p rport_l=5u cport_w=40u

* MODULUS DRIVERS AND THEIR WIRES, AS AT THE TRANSISTOR DIVIDER
xd_p3 P3B p3 VDD VSS logic_drive
xd_p2 P2B p2 VDD VSS logic_drive
xd_p1 P1B p1 VDD VSS logic_drive
xd_p0 P0B p0 VDD VSS logic_drive
xcw_p3 p3 VSS cparasitic C=15f
xcw_p2 p2 VSS cparasitic C=15f
xcw_p1 p1 VSS cparasitic C=15f
xcw_p0 p0 VSS cparasitic C=15f

* CONTROL PORT
xrport VCTRL vtune VSS rppd w=0.5e-6 l={rport_l} b=0 m=1
xcport vtune VSS cap_cmim w={cport_w} l={cport_w} m=1

* FREQUENCY IN GHZ
bfreq freq VSS v = {c0} + {c1}*(v(vtune)-{vcentre}) + {c2}*(v(vtune)-{vcentre})^2
+ + {c3}*(v(vtune)-{vcentre})^3

* LATCHED RATIO
abits [p3 p2 p1 p0 edge] [d3 d2 d1 d0 dedge] standin_in
.model standin_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
aq3 d3 dedge NULL NULL q3 NULL standin_set
aq2 d2 dedge NULL NULL q2 NULL standin_clear
aq1 d1 dedge NULL NULL q1 NULL standin_clear
aq0 d0 dedge NULL NULL q0 NULL standin_clear
.model standin_set d_dff ic=1 clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
.model standin_clear d_dff ic=0 clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
aratio [q3 q2 q1 q0] [r3 r2 r1 r0] standin_out
.model standin_out dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=1p t_fall=1p
bratio ratio VSS v = 16 + 8*v(r3) + 4*v(r2) + 2*v(r1) + v(r0)

* PHASE
* The phase in divider periods is the charge of cphase. Its equation is linear in its own node,
* so it is solved exactly at every step, and a trapezoid integrates the slowly varying frequency
* without the step-size error that a quadrature pair would have. The phase is frozen until
* tstart, and the source that starts it puts a breakpoint there.
vrun run VSS pwl(0 0 {tstart} 0 {tstart+1e-12} 1)
cphase phase VSS 1n
bphase VSS phase i = 1n*1e9*v(freq)/v(ratio)*v(run)

* DIVIDER EDGE
* Rises where the phase passes a whole period. A behavioural node has no truncation error, so
* the simulator could step over the edge: the RC makes it a state that the step control follows.
bedge edge_source VSS v = {vdd}*(0.5+0.5*tanh(60*sin(6.283185307*v(phase))))
redge edge_source edge 1k
cedge edge VSS 30f

* The output edge is the same edge drawn where the phase has moved on by delay f/N, which is
* the transistor divider's delay. A lossless line gave this delay before, and one settling run
* with it stopped on a step too small at 3.2 us. The ratio latched at the undelayed edge sets N
* while the output is still low, and a kit-gate inverter gives the output edge.
blate late_source VSS v = {vdd}*(0.5-0.5*tanh(60*sin(6.283185307*(v(phase)-{delay}*1e9*v(freq)/v(ratio)))))
rlate late_source late 1k
clate late VSS 30f
xdrive late DIV VDD VSS logic_drive
.ends osc_standin
