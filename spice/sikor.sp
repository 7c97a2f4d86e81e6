* SIKOR top level: the analog blocks and the logic through d_cosim

* The deck that includes this file defines the model sikor_logic, a d_cosim card that loads
* sikor_cosim.vvp, and includes spice/divider.sp. ngspice lower-cases every parameter of a .model
* card, the library path too, so decks copy the library into their run folder and name it there.

* LOGIC OUTPUT STAGE
* A kit inverter after each bridge, so every code and control reaches the blocks with the edge
* and drive of a real gate rather than the bridge's ideal ramp. The bridges give the complement
* (their low level is vdd), and the inverter restores the logic's polarity.
.subckt logic_drive INB OUT VDD VSS
XMN OUT INB VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMP OUT INB VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
.ends logic_drive

* CORE
* Everything but the oscillator, its buffer, the feedback divider and the output buffer. The
* settling run of the loop bench puts its behavioural oscillator and divider around this cell.
* The codes for the blocks outside it leave as bridge levels (complements, names ending in B),
* and their drivers sit beside the blocks that they drive.
.subckt sikor_core REFIN EN STBY FRAC11 FRAC10 FRAC9 FRAC8 FRAC7 FRAC6 FRAC5 FRAC4 FRAC3 FRAC2
+ FRAC1 FRAC0 INT25 MAN MB3 MB2 MB1 MB0 MT3 MT2 MT1 MT0 DIV VCTRL P3B P2B P1B P0B B3B B2B B1B B0B
+ OSC_ENB OUT_ENB LOCK S15 S14 S13 S12 S11 S10 S9 S8 S7 S6 S5 S4 S3 S2 S1 S0
+ IB_VCO IB_BUF IB_DIV IB_RET VBVAR VDD VCC VSS

* BIAS
xbias EN IB_VCO IB_BUF IB_DIV IB_RET ib_cp vmid vlo vhi VBVAR VDD VSS bias

* REFERENCE, GATING PHASES AND LOCK STROBE
xref REFIN EN ps0 ps1 ph0 ph90 ph180 ph270 gate stb VDD VSS refdiv2

* DETECTOR, PUMP AND FILTER
xpfd ph0 DIV hold up upb dn dnb VDD VSS pfd
xcp up upb dn dnb gate off_en t0 t1 t2 t3 plo pmid phi vlo vmid vhi cpout ib_cp VCC VDD VSS cp
xlpf cpout VCTRL VSS lpf

* LOGIC
* Input bits: div, ph0, stb, up, dn, en, stby, frac[11:0], int25, man, man_band[3:0], man_trim[3:0].
* Output bits: p[3:0], band[3:0], icp_trim[3:0], off_en, preset_lo, preset_mid, preset_hi,
* hold_pfd, phsel[1:0], osc_en, out_en, lock, status[15:0].
* Both bridge thresholds sit at vdd/2: a gap between them reaches the logic as a 0-x-1 clock.
aadc [DIV ph0 stb up dn EN STBY FRAC11 FRAC10 FRAC9 FRAC8 FRAC7 FRAC6 FRAC5 FRAC4 FRAC3 FRAC2
+     FRAC1 FRAC0 INT25 MAN MB3 MB2 MB1 MB0 MT3 MT2 MT1 MT0]
+    [d_div d_ph0 d_stb d_up d_dn d_en d_stby d_f11 d_f10 d_f9 d_f8 d_f7 d_f6 d_f5 d_f4 d_f3
+     d_f2 d_f1 d_f0 d_int25 d_man d_mb3 d_mb2 d_mb1 d_mb0 d_mt3 d_mt2 d_mt1 d_mt0] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

alogic [d_div d_ph0 d_stb d_up d_dn d_en d_stby d_f11 d_f10 d_f9 d_f8 d_f7 d_f6 d_f5 d_f4 d_f3
+       d_f2 d_f1 d_f0 d_int25 d_man d_mb3 d_mb2 d_mb1 d_mb0 d_mt3 d_mt2 d_mt1 d_mt0]
+      [d_p3 d_p2 d_p1 d_p0 d_b3 d_b2 d_b1 d_b0 d_t3 d_t2 d_t1 d_t0 d_off d_plo d_pmid d_phi
+       d_hold d_ps1 d_ps0 d_osc d_out d_lock d_s15 d_s14 d_s13 d_s12 d_s11 d_s10 d_s9 d_s8
+       d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0] sikor_logic

* An unknown output before the first reset reaches the blocks as a low level.
adac [d_p3 d_p2 d_p1 d_p0 d_b3 d_b2 d_b1 d_b0 d_t3 d_t2 d_t1 d_t0 d_off d_plo d_pmid d_phi
+     d_hold d_ps1 d_ps0 d_osc d_out]
+    [P3B P2B P1B P0B B3B B2B B1B B0B l_t3 l_t2 l_t1 l_t0 l_off l_plo l_pmid l_phi
+     l_hold l_ps1 l_ps0 OSC_ENB OUT_ENB] logic_complement
.model logic_complement dac_bridge out_low={vdd} out_high=0 out_undef={vdd} input_load=1f
+ t_rise=30p t_fall=30p
adac_status [d_lock d_s15 d_s14 d_s13 d_s12 d_s11 d_s10 d_s9 d_s8 d_s7 d_s6 d_s5 d_s4 d_s3
+            d_s2 d_s1 d_s0]
+           [LOCK S15 S14 S13 S12 S11 S10 S9 S8 S7 S6 S5 S4 S3 S2 S1 S0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef=0 input_load=1f
+ t_rise=30p t_fall=30p

xd_t3 l_t3 t3 VDD VSS logic_drive
xd_t2 l_t2 t2 VDD VSS logic_drive
xd_t1 l_t1 t1 VDD VSS logic_drive
xd_t0 l_t0 t0 VDD VSS logic_drive
xd_off l_off off_en VDD VSS logic_drive
xd_plo l_plo plo VDD VSS logic_drive
xd_pmid l_pmid pmid VDD VSS logic_drive
xd_phi l_phi phi VDD VSS logic_drive
xd_hold l_hold hold VDD VSS logic_drive
xd_ps1 l_ps1 ps1 VDD VSS logic_drive
xd_ps0 l_ps0 ps0 VDD VSS logic_drive

* WIRE LOADS
* Estimates by route length: the filter and the pump sit beside the oscillator, the reference
* divider and detector on the far side of the logic.
xcw_vctrl VCTRL VSS cparasitic C=15f
xcw_cpout cpout VSS cparasitic C=5f
xcw_div DIV VSS cparasitic C=20f
xcw_ph0 ph0 VSS cparasitic C=10f
xcw_gate gate VSS cparasitic C=20f
xcw_stb stb VSS cparasitic C=10f
xcw_up up VSS cparasitic C=5f
xcw_dn dn VSS cparasitic C=5f
xcw_hold hold VSS cparasitic C=10f
xcw_off off_en VSS cparasitic C=10f
xcw_vmid vmid VSS cparasitic C=10f
xcw_vlo vlo VSS cparasitic C=10f
xcw_vhi vhi VSS cparasitic C=10f
xcw_ibcp ib_cp VSS cparasitic C=10f
xcw_t3 t3 VSS cparasitic C=10f
xcw_t2 t2 VSS cparasitic C=10f
xcw_t1 t1 VSS cparasitic C=10f
xcw_t0 t0 VSS cparasitic C=10f
.ends sikor_core

* SYNTHESIZER
.subckt sikor REFIN EN STBY FRAC11 FRAC10 FRAC9 FRAC8 FRAC7 FRAC6 FRAC5 FRAC4 FRAC3 FRAC2
+ FRAC1 FRAC0 INT25 MAN MB3 MB2 MB1 MB0 MT3 MT2 MT1 MT0 CLKOUT LOCK
+ S15 S14 S13 S12 S11 S10 S9 S8 S7 S6 S5 S4 S3 S2 S1 S0 VDD VCC VSS

xcore REFIN EN STBY FRAC11 FRAC10 FRAC9 FRAC8 FRAC7 FRAC6 FRAC5 FRAC4 FRAC3 FRAC2 FRAC1 FRAC0
+ INT25 MAN MB3 MB2 MB1 MB0 MT3 MT2 MT1 MT0 div vctrl p3b p2b p1b p0b b3b b2b b1b b0b osc_enb
+ out_enb LOCK S15 S14 S13 S12 S11 S10 S9 S8 S7 S6 S5 S4 S3 S2 S1 S0 ib_vco ib_buf ib_div ib_ret
+ vbvar VDD VCC VSS sikor_core

* CODE DRIVERS
xd_p3 p3b p3 VDD VSS logic_drive
xd_p2 p2b p2 VDD VSS logic_drive
xd_p1 p1b p1 VDD VSS logic_drive
xd_p0 p0b p0 VDD VSS logic_drive
xd_b3 b3b b3 VDD VSS logic_drive
xd_b2 b2b b2 VDD VSS logic_drive
xd_b1 b1b b1 VDD VSS logic_drive
xd_b0 b0b b0 VDD VSS logic_drive
xd_osc osc_enb osc_en VDD VSS logic_drive
xd_out out_enb out_en VDD VSS logic_drive

* OSCILLATOR
xcoil tp tn VCC VSS coil
xvco vctrl b3 b2 b1 b0 osc_en ib_vco vbvar tp tn VCC VDD VSS vco
xbuf tp tn ib_buf divp divn outp outn VDD VSS vcobuf

* FEEDBACK DIVIDER
xdiv divp divn p0 p1 p2 p3 div ib_div ib_ret VDD VSS divider

* OUTPUT
xout outp outn out_en CLKOUT VDD VSS outbuf

* WIRE LOADS
xcw_p3 p3 VSS cparasitic C=15f
xcw_p2 p2 VSS cparasitic C=15f
xcw_p1 p1 VSS cparasitic C=15f
xcw_p0 p0 VSS cparasitic C=15f
xcw_b3 b3 VSS cparasitic C=15f
xcw_b2 b2 VSS cparasitic C=15f
xcw_b1 b1 VSS cparasitic C=15f
xcw_b0 b0 VSS cparasitic C=15f
xcw_osc osc_en VSS cparasitic C=15f
xcw_out out_en VSS cparasitic C=15f
xcw_divp divp VSS cparasitic C=10f
xcw_divn divn VSS cparasitic C=10f
xcw_outp outp VSS cparasitic C=20f
xcw_outn outn VSS cparasitic C=20f
xcw_ibvco ib_vco VSS cparasitic C=10f
xcw_ibbuf ib_buf VSS cparasitic C=10f
xcw_ibdiv ib_div VSS cparasitic C=10f
xcw_ibret ib_ret VSS cparasitic C=10f
xcw_vbvar vbvar VSS cparasitic C=10f
.ends sikor
