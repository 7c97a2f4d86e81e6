MASH modulator through d_cosim at 100 MHz, int25 0 and frac 1365

* SOURCES
vhi hi 0 1.2
vlo lo 0 0
ven en 0 pwl(0 0 12n 0 12.05n 1.2)
vdiv div 0 pulse(0 1.2 20n 50p 50p 4.95n 10n)
vph0 ph0 0 pulse(0 1.2 18.75n 50p 50p 4.95n 10n)

* TO DIGITAL
* Both thresholds sit at 0.6 V because an unknown level between them would reach
* the logic as a 0-x-1 clock and count as two rising edges.
abridge [div ph0 en hi lo] [d_div d_ph0 d_en d_hi d_lo] level
.model level adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p

* MODULUS LOGIC
* Input bits: div, ph0, en, frac[11:0], int25, man, man_band[3:0], man_trim[3:0].
* Output bits: p[3:0], band[3:0], icp_trim[3:0], off_en, range_err, hold_pfd.
* The model path is relative to build/cosim/run, where this deck is run.
alogic [d_div d_ph0 d_en
+       d_lo d_hi d_lo d_hi d_lo d_hi d_lo d_hi d_lo d_hi d_lo d_hi
+       d_lo d_lo d_lo d_lo d_lo d_lo d_lo d_lo d_lo d_lo]
+      [d_p3 d_p2 d_p1 d_p0 d_band3 d_band2 d_band1 d_band0
+       d_trim3 d_trim2 d_trim1 d_trim0 d_off_en d_range_err d_hold] sikor_logic
.model sikor_logic d_cosim simulation="ivlng" sim_args=["../sikor_cosim.vvp"] delay=10p

* TO ANALOG
adac [d_p3 d_p2 d_p1 d_p0 d_hold] [p3 p2 p1 p0 hold] level_out
.model level_out dac_bridge out_low=0 out_high=1.2 out_undef=0.6 input_load=1f
+ t_rise=50p t_fall=50p

.option method=trap
.tran 0.1n 2.03u 0 0.2n

.control
set filetype=binary
run
write cosim_mash.raw v(div) v(ph0) v(en) v(p3) v(p2) v(p1) v(p0) v(hold)
.endc

.end
