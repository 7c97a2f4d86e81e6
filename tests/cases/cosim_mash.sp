SIKOR logic through d_cosim at 100 MHz in manual mode, int25 0 and frac 1365

* SOURCES
* The PFD outputs stay low and stb follows ph0 by 3.25 ns, as from the reference divider.
vhi hi 0 1.2
vlo lo 0 0
ven en 0 pwl(0 0 12n 0 12.05n 1.2)
vdiv div 0 pulse(0 1.2 20n 50p 50p 4.95n 10n)
vph0 ph0 0 pulse(0 1.2 18.75n 50p 50p 4.95n 10n)
vstb stb 0 pulse(0 1.2 22n 50p 50p 0.95n 10n)

* TO DIGITAL
* Both thresholds sit at 0.6 V because an unknown level between them would reach
* the logic as a 0-x-1 clock and count as two rising edges.
abridge [div ph0 stb en hi lo] [d_div d_ph0 d_stb d_en d_hi d_lo] level
.model level adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p

* LOGIC
* Input bits: div, ph0, stb, up, dn, en, stby, frac[11:0], int25, man, man_band[3:0],
* man_trim[3:0]. Output bits: p[3:0], band[3:0], icp_trim[3:0], off_en, preset_lo,
* preset_mid, preset_hi, hold_pfd, phsel[1:0], osc_en, out_en, lock, status[15:0].
* The model path is relative to build/cosim/run, where this deck is run.
alogic [d_div d_ph0 d_stb d_lo d_lo d_en d_lo
+       d_lo d_hi d_lo d_hi d_lo d_hi d_lo d_hi d_lo d_hi d_lo d_hi
+       d_lo d_hi d_lo d_hi d_hi d_hi d_hi d_lo d_lo d_lo]
+      [d_p3 d_p2 d_p1 d_p0 d_band3 d_band2 d_band1 d_band0
+       d_trim3 d_trim2 d_trim1 d_trim0 d_off_en d_preset_lo d_preset_mid d_preset_hi
+       d_hold d_ps1 d_ps0 d_osc_en d_out_en d_lock
+       d_s15 d_s14 d_s13 d_s12 d_s11 d_s10 d_s9 d_s8 d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0]
+      sikor_logic
.model sikor_logic d_cosim simulation="ivlng" sim_args=["../sikor_cosim.vvp"] delay=10p

* TO ANALOG
adac [d_p3 d_p2 d_p1 d_p0 d_hold d_off_en d_out_en d_osc_en d_preset_mid d_band2 d_trim3]
+    [p3 p2 p1 p0 hold off_en out_en osc_en preset_mid band2 trim3] level_out
.model level_out dac_bridge out_low=0 out_high=1.2 out_undef=0.6 input_load=1f
+ t_rise=50p t_fall=50p

.option method=trap
.tran 0.1n 2.03u 0 0.2n

.control
set filetype=binary
run
write cosim_mash.raw v(div) v(ph0) v(en) v(p3) v(p2) v(p1) v(p0) v(hold) v(off_en) v(out_en)
+ v(osc_en) v(preset_mid) v(band2) v(trim3)
.endc

.end
