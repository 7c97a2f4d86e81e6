* SIKOR top level: analog blocks and the modulus logic through d_cosim

* The deck that includes this file defines the model sikor_logic, a d_cosim card that loads
* build/cosim/sikor_cosim.vvp by its absolute path, and includes spice/divider.sp.

* LOGIC OUTPUT STAGE
* Two kit inverters after each bridge, so the logic's outputs reach the blocks with the edges
* and drive of a real gate rather than the bridge's ideal ramp.
.subckt logic_drive IN OUT VDD VSS
XMN1 mid IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP1 mid IN VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMN2 OUT mid VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMP2 OUT mid VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XCW mid VSS cparasitic C=1f
.ends logic_drive

.subckt sikor REFIN EN FRAC11 FRAC10 FRAC9 FRAC8 FRAC7 FRAC6 FRAC5 FRAC4 FRAC3 FRAC2 FRAC1 FRAC0
+ INT25 MAN MB3 MB2 MB1 MB0 MT3 MT2 MT1 MT0 CLKOUT VDD VCC VSS

* BIAS
xbias EN ib_vco ib_buf ib_div ib_ret ib_cp vmid vlo vhi vbvar VDD VSS bias

* REFERENCE AND GATING PHASES
* PS1 PS0 = 11 selects ph270. The phase select register comes with the sequencer.
xref REFIN EN VDD VDD ph0 ph90 ph180 ph270 gate VDD VSS refdiv2

* OSCILLATOR
xcoil tp tn VCC VSS coil
xvco vctrl b3 b2 b1 b0 EN ib_vco vbvar tp tn VCC VDD VSS vco
xbuf tp tn ib_buf divp divn outp outn VDD VSS vcobuf

* FEEDBACK DIVIDER
xdiv divp divn p0 p1 p2 p3 div ib_div ib_ret VDD VSS divider

* DETECTOR, PUMP AND FILTER
xpfd ph0 div hold up upb dn dnb VDD VSS pfd
xcp up upb dn dnb gate off_en t0 t1 t2 t3 VSS vmid cpout ib_cp VDD VSS cp
xlpf cpout vctrl VSS lpf

* OUTPUT
xout outp outn EN CLKOUT VDD VSS outbuf

* MODULUS LOGIC
* Input bits: div, ph0, en, frac[11:0], int25, man, man_band[3:0], man_trim[3:0].
* Output bits: p[3:0], band[3:0], icp_trim[3:0], off_en, range_err, hold_pfd.
* Both bridge thresholds sit at vdd/2: a gap between them reaches the logic as a 0-x-1 clock.
aadc [div ph0 EN FRAC11 FRAC10 FRAC9 FRAC8 FRAC7 FRAC6 FRAC5 FRAC4 FRAC3 FRAC2 FRAC1 FRAC0
+     INT25 MAN MB3 MB2 MB1 MB0 MT3 MT2 MT1 MT0]
+    [d_div d_ph0 d_en d_f11 d_f10 d_f9 d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0
+     d_int25 d_man d_mb3 d_mb2 d_mb1 d_mb0 d_mt3 d_mt2 d_mt1 d_mt0] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

alogic [d_div d_ph0 d_en d_f11 d_f10 d_f9 d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0
+       d_int25 d_man d_mb3 d_mb2 d_mb1 d_mb0 d_mt3 d_mt2 d_mt1 d_mt0]
+      [d_p3 d_p2 d_p1 d_p0 d_b3 d_b2 d_b1 d_b0 d_t3 d_t2 d_t1 d_t0 d_off_en d_range_err d_hold]
+      sikor_logic

* Edge-timed outputs (modulus, hold and offset enable) pass through the drive stage. Band and
* trim codes are static during a run and come straight from the bridge.
adac [d_p3 d_p2 d_p1 d_p0 d_off_en d_hold] [l_p3 l_p2 l_p1 l_p0 l_off_en l_hold] logic_out
adac_codes [d_b3 d_b2 d_b1 d_b0 d_t3 d_t2 d_t1 d_t0] [b3 b2 b1 b0 t3 t2 t1 t0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=30p t_fall=30p

xd_p3 l_p3 p3 VDD VSS logic_drive
xd_p2 l_p2 p2 VDD VSS logic_drive
xd_p1 l_p1 p1 VDD VSS logic_drive
xd_p0 l_p0 p0 VDD VSS logic_drive
xd_off l_off_en off_en VDD VSS logic_drive
xd_hold l_hold hold VDD VSS logic_drive

.ends sikor
