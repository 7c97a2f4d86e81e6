* startup: pump current after enable, bias cell and pump started from rest

.include $ROOT/spice/sikor.sp

* SUPPLIES AND ENABLE
* The run starts from the operating point with en low, as a chip does, with no initial condition.
Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}
Ven en 0 PWL(0 0 1n {vdd})

* BIAS AS IN THE CORE
Xbias en ib_vco ib_buf ib_div ib_ret ib_cp vmid vlo vhi vbvar vdd 0 bias
Vsink_vco ib_vco 0 0.6
Vsink_buf ib_buf 0 0.6
Vsink_div ib_div 0 0.6
Vsink_ret ib_ret 0 0.6
Vib ib_cp ib 0

* PUMP WITH UP ON, OUTPUT HELD
Xcp up upb dn dnb gate off_en t0 t1 t2 t3 plo pmid phi vlo vmid vhi out ib vcc vdd 0 cp
Vout out 0 0.6
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vgate gate 0 0

* CODES THROUGH THE LOGIC DRIVERS
* Trim code 8, offset off, presets open. The drivers take the bridges' complements.
Xd_t3 0 t3 vdd 0 logic_drive
Xd_t2 vdd t2 vdd 0 logic_drive
Xd_t1 vdd t1 vdd 0 logic_drive
Xd_t0 vdd t0 vdd 0 logic_drive
Xd_off vdd off_en vdd 0 logic_drive
Xd_plo vdd plo vdd 0 logic_drive
Xd_pmid vdd pmid vdd 0 logic_drive
Xd_phi vdd phi vdd 0 logic_drive

* WIRE LOADS
Xcw_ibcp ib 0 cparasitic C=10f
Xcw_vmid vmid 0 cparasitic C=10f
Xcw_vlo vlo 0 cparasitic C=10f
Xcw_vhi vhi 0 cparasitic C=10f
Xcw_t3 t3 0 cparasitic C=10f
Xcw_t2 t2 0 cparasitic C=10f
Xcw_t1 t1 0 cparasitic C=10f
Xcw_t0 t0 0 cparasitic C=10f
Xcw_off off_en 0 cparasitic C=10f

.control
set noaskquit
let high = @vdd[dc]

* FINAL CURRENT
* The operating point with en high, where the solver lands on the bias's on state.
alter @ven[pwl] = [ 0 $&high 1n $&high ]
op
let final = i(vout)
if final < 10u
  echo "pump current with en high is below 10 uA"
  quit 1
end
set final = "$&final"
alter @ven[pwl] = [ 0 0 1n $&high ]

* ENABLE STEP
* A run over the enable step's window first. A pump still off at its end gets a second run
* of 2 ms, long enough for the leakage to wake the bias at the slow and cold crossing.
tran 1n 2u
let half = $final / 2
set half = "$&half"
meas tran late find i(vout) at=2u
if late < $half
  echo "pump below half its current 2 us after en, running to 2 ms"
  tran 20n 2m
end
meas tran rise when i(vout)=$half rise=last
let startup_ns = rise * 1e9
let current_ua = $final * 1e6
echo "startup_ns = $&startup_ns"
echo "pump_current_ua = $&current_ua"
.endc
.end
